# ------------------------------------------------------------------------------
# synthetic.py: ideal ring waveforms with chosen tap crossing times
# ------------------------------------------------------------------------------
import numpy as np

STAGES, TAPS = 11, 4
COUNT = STAGES * TAPS
CODES = 2 * COUNT
LSB = 22.5e-12
STEP = 5e-12


def events(widths):
    """Crossing time, tap pair and sense of every code boundary of one period, from code widths.

    Code k starts at the k-th crossing after TP0-TN0 rises. Stage s inverts, so its tap pairs
    rise in the first half period where s is even and fall where s is odd.
    """
    widths = np.asarray(widths, dtype=float)
    starts = np.concatenate([[0.0], np.cumsum(widths)[:-1]])
    found = []
    for code, start in enumerate(starts):
        tap = code % COUNT
        rising = ((tap // TAPS) % 2 == 0) == (code < COUNT)
        found.append((start, tap, rising))
    return found, float(widths.sum())


def tap_waves(widths, periods=4, amplitude=0.5, offset=0.3e-9, step=STEP, ramp=100e-12):
    """Time and trapezoidal TP(i) - TN(i) of every tap pair, zero exactly at each crossing.

    Each crossing lies in the middle of a straight ramp, so interpolation between samples finds
    it exactly.
    """
    found, period = events(widths)
    time = np.arange(0, periods * period + 2 * offset, step)
    waves = []
    for tap in range(COUNT):
        rise = next(start for start, index, rising in found if index == tap and rising) + offset
        fall = next(start for start, index, rising in found if index == tap and not rising) + offset
        waves.append(trapezoid(time, period, rise, fall, -amplitude, amplitude, ramp))
    return time, waves


def trapezoid(time, period, rise, fall, low, high, ramp=100e-12):
    """Periodic trapezoid from low to high that passes its middle upward at rise and downward at
    fall, plus every whole period.

    Each crossing lies in the middle of a straight ramp of twice ramp, so interpolation between
    samples finds it exactly.
    """
    if fall < rise:
        fall += period
    first = int(np.floor((time[0] - fall) / period)) - 1
    last = int(np.ceil((time[-1] - rise) / period)) + 1
    knots_t, knots_v = [], []
    for cycle in range(first, last + 1):
        base = cycle * period
        knots_t += [base + rise - ramp, base + rise + ramp, base + fall - ramp, base + fall + ramp]
        knots_v += [low, high, high, low]
    return np.interp(time, knots_t, knots_v)


def write_wrdata(path, time, waves, common=0.8, supply=1e-3):
    """A wrdata file with names, as the probe testbench writes it."""
    names = ["time"] + [f"v(t{polarity}{index})" for index in range(COUNT) for polarity in "pn"] + ["i(vsup)"]
    columns = [time]
    for vd in waves:
        columns += [common + vd / 2, common - vd / 2]
    columns.append(np.full_like(time, -supply))
    data = np.column_stack(columns)
    lines = [" ".join(f"{name:>16}" for name in names)]
    lines += [" ".join(f"{value:16.9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
