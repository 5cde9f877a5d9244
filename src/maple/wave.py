# ------------------------------------------------------------------------------
# wave.py: ngspice wrdata files and zero crossings
# ------------------------------------------------------------------------------
import numpy as np

from . import MapleError

HYSTERESIS = 0.05


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------
def read_wrdata(path, required=()):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale, keyed by
    lower-case vector name."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MapleError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MapleError(f"{path}: cannot read ({error.__class__.__name__})") from None

    lines = text.splitlines()
    if not lines or not text.endswith("\n"):
        raise MapleError(f"{path}: empty or cut off mid-row")
    names = [name.lower() for name in lines[0].split()]
    missing = [name for name in ("time", *required) if name not in names]
    if missing:
        raise MapleError(f"{path}: header lacks {' '.join(missing)}")
    if len(set(names)) != len(names):
        raise MapleError(f"{path}: a column name appears twice")
    if len(lines) < 2:
        raise MapleError(f"{path}: no data rows")

    # field counts line by line; the numbers in one pass, and the bad line only on failure
    rows = [line.split() for line in lines[1:]]
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(names):
            raise MapleError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        for number, fields in enumerate(rows, start=2):
            try:
                [float(field) for field in fields]
            except ValueError:
                raise MapleError(f"{path}:{number}: not a number") from None
        raise MapleError(f"{path}: not a number") from None

    if not np.isfinite(data).all():
        raise MapleError(f"{path}: NaN or infinite value")

    # ngspice ends some transients with a step below the printed resolution, so the last time is
    # written twice; of rows with equal times the later is kept, and a time that falls still fails
    repeated = np.flatnonzero(data[1:, names.index("time")] == data[:-1, names.index("time")])
    data = np.delete(data, repeated, axis=0)
    columns = {name: data[:, index] for index, name in enumerate(names)}
    if (np.diff(columns["time"]) <= 0).any():
        raise MapleError(f"{path}: time does not increase")
    return columns


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
def rising_crossings(time, vd, hysteresis=HYSTERESIS):
    """Zero-crossing times of vd, each counted once vd has gone from below -h/2 to above +h/2.

    The hysteresis only arms a crossing. Its time is where vd passes zero, interpolated between
    samples, because a time taken at the threshold would move rising and falling crossings apart.
    """
    half = hysteresis / 2
    level = np.where(vd > half, 1, np.where(vd < -half, -1, 0))
    marked = np.flatnonzero(level)
    states = level[marked]

    # samples where vd first passes +h/2 after being below -h/2
    turned = np.flatnonzero((states[1:] == 1) & (states[:-1] == -1)) + 1
    passed = marked[turned]

    # last upward zero crossing before each of those samples
    upward = np.flatnonzero((vd[:-1] <= 0) & (vd[1:] > 0))
    before = upward[np.searchsorted(upward, passed) - 1]
    fraction = -vd[before] / (vd[before + 1] - vd[before])
    return time[before] + fraction * (time[before + 1] - time[before])


def falling_crossings(time, vd, hysteresis=HYSTERESIS):
    return rising_crossings(time, -vd, hysteresis)


def swing(time, vd, start, end):
    """Peak-to-peak of vd over the samples from start to end."""
    window = vd[(time >= start) & (time <= end)]
    if not len(window):
        raise MapleError(f"no samples between {start:.4g} and {end:.4g} s")
    return float(window.max() - window.min())
