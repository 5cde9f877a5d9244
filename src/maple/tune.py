# ------------------------------------------------------------------------------
# tune.py: ring period and liveness over the Vctrl sweep
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np

from . import MapleError
from .taps import codes_per_period

# ------------------------------------------------------------------------------
# Testbench conditions
# ------------------------------------------------------------------------------
VCTRL           = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
VCTRL_NOMINAL   = 0.6
HYSTERESIS      = 0.05
SETTLE_PERIODS  = 3
MEASURE_PERIODS = 4
MIN_SWING       = 0.2
MAX_DRIFT       = 0.05
MIN_PERIOD      = 0.5e-9
MAX_PERIOD      = 10e-9
TARGET_PERIOD   = 1.98e-9
CODES           = codes_per_period(11, 4)
COLUMNS         = ("time", "v(tp0)", "v(tn0)", "i(vsup)")


@dataclass(frozen=True)
class Point:
    live: bool
    reason: str
    period: float = math.nan
    swing: float = math.nan


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------
def read_wrdata(path):
    """Time, vd = v(tp0) - v(tn0) and the supply current from an ngspice wrdata file with names."""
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
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise MapleError(f"{path}: header lacks {' '.join(missing)}")
    if len(lines) < 2:
        raise MapleError(f"{path}: no data rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MapleError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MapleError(f"{path}:{number}: not a number") from None
    data = np.array(rows)

    if not np.isfinite(data).all():
        raise MapleError(f"{path}: NaN or infinite value")
    time = data[:, names.index("time")]
    if (np.diff(time) <= 0).any():
        raise MapleError(f"{path}: time does not increase")
    vd = data[:, names.index("v(tp0)")] - data[:, names.index("v(tn0)")]
    return time, vd, -data[:, names.index("i(vsup)")]


# ------------------------------------------------------------------------------
# Crossings and liveness
# ------------------------------------------------------------------------------
def rising_crossings(time, vd, hysteresis=HYSTERESIS):
    """Zero-crossing times of vd, each counted once vd has gone from below -h/2 to above +h/2."""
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


def swing(time, vd, start, end):
    """Peak-to-peak of vd over the samples from start to end."""
    window = vd[(time >= start) & (time <= end)]
    return float(window.max() - window.min())


def measure(time, vd):
    """Period and swing over the last measured periods, and whether the ring counts as live."""
    rising = rising_crossings(time, vd)
    needed = SETTLE_PERIODS + MEASURE_PERIODS + 1
    if len(rising) < needed:
        return Point(False, f"{len(rising)} rising crossings, needs {needed}")

    period = float(rising[-1] - rising[-1 - MEASURE_PERIODS]) / MEASURE_PERIODS
    last = swing(time, vd, rising[-1 - MEASURE_PERIODS], rising[-1])
    first = swing(time, vd, rising[0], rising[MEASURE_PERIODS])
    drift = last / first - 1

    if last < MIN_SWING:
        reason = f"swing {last * 1e3:.1f} mV under {MIN_SWING * 1e3:.0f} mV"
    elif abs(drift) > MAX_DRIFT:
        reason = f"swing drifts {drift * 100:+.1f} %"
    elif not MIN_PERIOD <= period <= MAX_PERIOD:
        reason = f"period outside {MIN_PERIOD * 1e9:g} to {MAX_PERIOD * 1e9:g} ns"
    else:
        reason = ""
    return Point(not reason, reason, period, last)


def mean_supply(time, vd, supply):
    """Supply current averaged over the last measured periods, or NaN with too few crossings."""
    rising = rising_crossings(time, vd)
    if len(rising) < SETTLE_PERIODS + MEASURE_PERIODS + 1:
        return math.nan
    start, end = rising[-1 - MEASURE_PERIODS], rising[-1]
    inside = (time >= start) & (time <= end)
    return float(np.trapezoid(supply[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


# ------------------------------------------------------------------------------
# Sweep figures
# ------------------------------------------------------------------------------
def vctrl_at(vctrls, points, target=TARGET_PERIOD):
    """Vctrl where the period meets target, between the lowest pair of adjacent live points."""
    for (low, below), (high, above) in zip(zip(vctrls, points), zip(vctrls[1:], points[1:])):
        if not (below.live and above.live):
            continue
        if min(below.period, above.period) <= target <= max(below.period, above.period):
            if below.period == above.period:
                return low
            return low + (high - low) * (below.period - target) / (below.period - above.period)
    return None


def value_at(vctrls, values, vctrl):
    """A figure at vctrl by linear interpolation between the two sweep points around it."""
    for (low, below), (high, above) in zip(zip(vctrls, values), zip(vctrls[1:], values[1:])):
        if low <= vctrl <= high:
            if math.isnan(below) or math.isnan(above):
                return None
            return below + (above - below) * (vctrl - low) / (high - low)
    return None


def bin_ps(period):
    return period * 1e12 / CODES
