# ------------------------------------------------------------------------------
# tune.py: ring period and liveness over the Vctrl sweep
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import MapleError, wave
from .taps import codes_per_period, output
from .wave import falling_crossings, rising_crossings, swing

# ------------------------------------------------------------------------------
# Testbench conditions
# ------------------------------------------------------------------------------
STAGES          = 11
TAPS            = 4
VCTRL           = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
VCTRL_NOMINAL   = 0.6
SETTLE_PERIODS  = 3
MEASURE_PERIODS = 8
WINDOW_PERIODS  = 4
MIN_SWING       = 0.2
MAX_DRIFT       = 0.05
MIN_PERIOD      = 0.5e-9
MAX_PERIOD      = 10e-9
TARGET_PERIOD   = 1.98e-9
MAX_PAIR_SKEW   = 1 / (2 * STAGES)      # of the period, one stage delay
MIN_MODE_RATIO  = 20                    # period over stage delay
MAX_MODE_RATIO  = 24
CLOCK_LOW       = 0.2
CLOCK_HIGH      = 0.8
CODES           = codes_per_period(STAGES, TAPS)
NEXT_P          = output(1, "P", STAGES, TAPS)
NEXT_N          = output(1, "N", STAGES, TAPS)
COLUMNS         = ("time", "v(tp0)", "v(tn0)", f"v({NEXT_P.lower()})", f"v({NEXT_N.lower()})",
                   "v(cnt_clk)", "v(vdd)", "i(vsup)")


@dataclass(frozen=True)
class Point:
    live: bool
    reason: str
    period: float = math.nan
    swing: float = math.nan


@dataclass(frozen=True)
class Record:
    time: np.ndarray
    vd: np.ndarray
    supply: np.ndarray
    clock: np.ndarray
    vdd: float
    positive: np.ndarray
    negative: np.ndarray
    next_vd: np.ndarray


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------
def read_point(path):
    """One tune point's file: vd = v(tp0) - v(tn0), supply current, CNT_CLK, the supply voltage,
    the halves TP0 and TN0, and the next stage's output TP4 - TN4."""
    columns = wave.read_wrdata(path, COLUMNS[1:])
    supply = columns["v(vdd)"]
    vdd = float(np.median(supply))
    if vdd <= 0 or np.ptp(supply) > 1e-3 * vdd:
        raise MapleError(f"{path}: v(vdd) is not a steady positive supply")
    positive, negative = columns["v(tp0)"], columns["v(tn0)"]
    next_vd = columns[COLUMNS[3]] - columns[COLUMNS[4]]
    return Record(columns["time"], positive - negative, -columns["i(vsup)"], columns["v(cnt_clk)"], vdd,
                  positive, negative, next_vd)


def read_wrdata(path):
    """Time, vd = v(tp0) - v(tn0) and the supply current of one tune point's file."""
    record = read_point(path)
    return record.time, record.vd, record.supply


# ------------------------------------------------------------------------------
# Liveness
# ------------------------------------------------------------------------------
def measure(time, vd):
    """Period and swing over the measured periods after settling, and whether the ring is live.

    The first and the last WINDOW_PERIODS of the measured periods are compared without overlap,
    so a ring that decays slowly shows as drift, and the last period alone must keep the swing.
    """
    rising = rising_crossings(time, vd)
    needed = SETTLE_PERIODS + MEASURE_PERIODS + 1
    if len(rising) < needed:
        return Point(False, f"{len(rising)} rising crossings, needs {needed}")

    measured = rising[-1 - MEASURE_PERIODS:]
    period = float(measured[-1] - measured[0]) / MEASURE_PERIODS
    overall = swing(time, vd, measured[0], measured[-1])
    last = swing(time, vd, measured[-2], measured[-1])
    first_window = swing(time, vd, measured[0], measured[WINDOW_PERIODS])
    last_window = swing(time, vd, measured[-1 - WINDOW_PERIODS], measured[-1])
    drift = last_window / first_window - 1

    if overall < MIN_SWING:
        reason = f"swing {overall * 1e3:.1f} mV under {MIN_SWING * 1e3:.0f} mV"
    elif last < MIN_SWING:
        reason = f"last-period swing {last * 1e3:.1f} mV under {MIN_SWING * 1e3:.0f} mV"
    elif abs(drift) > MAX_DRIFT:
        reason = f"swing drifts {drift * 100:+.1f} %"
    elif not MIN_PERIOD <= period <= MAX_PERIOD:
        reason = f"period outside {MIN_PERIOD * 1e9:g} to {MAX_PERIOD * 1e9:g} ns"
    else:
        reason = ""
    return Point(not reason, reason, period, last)


def _measured(time, vd):
    """The last MEASURE_PERIODS + 1 rising crossings of vd, or None when there are too few."""
    rising = rising_crossings(time, vd)
    if len(rising) < SETTLE_PERIODS + MEASURE_PERIODS + 1:
        return None
    return rising[-1 - MEASURE_PERIODS:]


def _inside(times, start, end):
    return times[(times >= start) & (times < end)]


def opposition_fault(time, vd, positive, negative, vdd):
    """Why the halves TP0 and TN0 fail to run in opposition over the measured periods, or ''.

    The measured periods are those of measure. Each half is timed where it passes VDD/2, armed
    by the same hysteresis as vd. In every period TP0 must rise and TN0 fall exactly once, and
    TP0 fall and TN0 rise exactly once, with the two crossings of each pair no further apart
    than MAX_PAIR_SKEW of the mean measured period.

    The pairs lie on the period's edges, so the rise pair is counted between the falling
    crossings of vd either side of the period's start, and the fall pair within the period.
    """
    measured = _measured(time, vd)
    if measured is None:
        return f"{len(rising_crossings(time, vd))} rising crossings, too few to judge the halves"
    period = float(measured[-1] - measured[0]) / MEASURE_PERIODS
    limit = MAX_PAIR_SKEW * period

    # crossings of VDD/2
    middle = vdd / 2
    p_rises, p_falls = rising_crossings(time, positive - middle), falling_crossings(time, positive - middle)
    n_rises, n_falls = rising_crossings(time, negative - middle), falling_crossings(time, negative - middle)

    # falling crossings of vd around each measured rising one
    falls = falling_crossings(time, vd)
    first = np.searchsorted(falls, measured[0]) - 1
    around = falls[first:first + MEASURE_PERIODS + 1]

    windows = zip(measured[:-1], measured[1:], around[:-1], around[1:], strict=True)
    for start, end, before, after in windows:
        pairs = (("rise", "fall", _inside(p_rises, before, after), _inside(n_falls, before, after)),
                 ("fall", "rise", _inside(p_falls, start, end), _inside(n_rises, start, end)))
        for p_sense, n_sense, p_times, n_times in pairs:
            if len(p_times) != 1 or len(n_times) != 1:
                return (f"TP0 makes {len(p_times)} {p_sense}s and TN0 {len(n_times)} {n_sense}s through VDD/2 "
                        f"in the period from {start * 1e9:.3f} ns")
            skew = abs(float(p_times[0] - n_times[0]))
            if skew > limit:
                return (f"TP0 {p_sense} and TN0 {n_sense} {skew * 1e12:.1f} ps apart, over period/{2 * STAGES} "
                        f"({limit * 1e12:.1f} ps) in the period from {start * 1e9:.3f} ns")
    return ""


def mode_fault(time, vd, next_vd):
    """Why the ring is not in its fundamental mode over the measured periods, or ''.

    The stage delay is the mean, over every crossing of vd in the measured periods (both
    directions), of the time to the next crossing of the next stage's output next_vd in either
    direction. The mean measured period must lie within MIN_MODE_RATIO and MAX_MODE_RATIO stage
    delays. A mode with three edges in the ring runs at about a third of the fundamental period.
    """
    measured = _measured(time, vd)
    if measured is None:
        return f"{len(rising_crossings(time, vd))} rising crossings, too few to judge the mode"
    period = float(measured[-1] - measured[0]) / MEASURE_PERIODS

    crossings = np.sort(np.concatenate([rising_crossings(time, vd), falling_crossings(time, vd)]))
    here = _inside(crossings, measured[0], measured[-1])
    after = np.sort(np.concatenate([rising_crossings(time, next_vd), falling_crossings(time, next_vd)]))
    index = np.searchsorted(after, here, side="right")
    if index[-1] >= len(after):
        return f"{NEXT_P}-{NEXT_N} does not cross after the TP0-TN0 crossing at {here[-1] * 1e9:.3f} ns"

    ratio = period / float(np.mean(after[index] - here))
    if not MIN_MODE_RATIO <= ratio <= MAX_MODE_RATIO:
        return (f"period {ratio:.2f} times the delay from TP0-TN0 to {NEXT_P}-{NEXT_N}, "
                f"outside {MIN_MODE_RATIO} to {MAX_MODE_RATIO}")
    return ""


def judge(record):
    """Point of one record: measure's rules, then the halves in opposition and the fundamental mode."""
    point = measure(record.time, record.vd)
    if not point.live:
        return point
    reason = (opposition_fault(record.time, record.vd, record.positive, record.negative, record.vdd)
              or mode_fault(record.time, record.vd, record.next_vd))
    return replace(point, live=not reason, reason=reason)


# ------------------------------------------------------------------------------
# Counter clock
# ------------------------------------------------------------------------------
def clock_edges(time, clock, vdd):
    """Times at which CNT_CLK completes a rise (above CLOCK_HIGH of vdd after being under
    CLOCK_LOW) and a fall (the reverse)."""
    level = np.where(clock > CLOCK_HIGH * vdd, 1, np.where(clock < CLOCK_LOW * vdd, -1, 0))
    marked = np.flatnonzero(level)
    states = level[marked]
    turned = np.flatnonzero(states[1:] != states[:-1]) + 1
    done = time[marked[turned]]
    return done[states[turned] == 1], done[states[turned] == -1]


def clock_fault(time, vd, clock, vdd):
    """Why CNT_CLK fails over the measured periods of a live point, or '' when it completes
    exactly one rise and one fall in each of them."""
    rising = rising_crossings(time, vd)
    if len(rising) < MEASURE_PERIODS + 1:
        return f"{len(rising)} rising crossings, too few to judge CNT_CLK"
    measured = rising[-1 - MEASURE_PERIODS:]
    rises, falls = clock_edges(time, clock, vdd)
    for start, end in zip(measured[:-1], measured[1:]):
        up = np.count_nonzero((rises >= start) & (rises < end))
        down = np.count_nonzero((falls >= start) & (falls < end))
        if up != 1 or down != 1:
            return (f"CNT_CLK makes {up} rises and {down} falls through {CLOCK_LOW:.0%} and {CLOCK_HIGH:.0%} "
                    f"of VDD in the period from {start * 1e9:.3f} ns")
    return ""


def mean_supply(time, vd, supply):
    """Supply current averaged over the last WINDOW_PERIODS, or NaN with too few crossings."""
    rising = rising_crossings(time, vd)
    if len(rising) < SETTLE_PERIODS + MEASURE_PERIODS + 1:
        return math.nan
    start, end = rising[-1 - WINDOW_PERIODS], rising[-1]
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


# ------------------------------------------------------------------------------
# Report of one sweep
# ------------------------------------------------------------------------------
def _shown(value, decimals):
    return "-" if math.isnan(value) else f"{value:.{decimals}f}"


def report(folder, vctrls=VCTRL):
    """Point table and figures of the sweep files in folder; every file is read first."""
    points, currents, clocks = [], [], []
    for vctrl in vctrls:
        record = read_point(Path(folder) / f"tune_{vctrl:g}.dat")
        point = judge(record)
        points.append(point)
        currents.append(mean_supply(record.time, record.vd, record.supply) if point.live else math.nan)
        clocks.append(clock_fault(record.time, record.vd, record.clock, record.vdd) if point.live else "")

    # point table
    lines = [f"{'vctrl_v':>8} {'state':>5} {'period_ns':>10} {'swing_mv':>9} {'idd_ma':>7} {'cnt_clk':>7}  note"]
    for vctrl, point, current, clock in zip(vctrls, points, currents, clocks):
        state = "live" if point.live else "dead"
        judged = "-" if not point.live else ("fail" if clock else "ok")
        lines.append(f"{vctrl:8.1f} {state:>5} {_shown(point.period * 1e9, 4):>10} "
                     f"{_shown(point.swing * 1e3, 1):>9} {_shown(current * 1e3, 3):>7} {judged:>7}  "
                     f"{point.reason or clock}".rstrip())

    # figures
    live = {vctrl: point.period for vctrl, point in zip(vctrls, points) if point.live}
    figures = {}
    if live:
        figures["period_min_ns"] = min(live.values()) * 1e9
        figures["period_max_ns"] = max(live.values()) * 1e9
    figures["dead_points"] = len(points) - len(live)
    figures["cnt_clk_fails"] = sum(1 for clock in clocks if clock)
    if VCTRL_NOMINAL in live:
        figures["bin_nom_ps"] = bin_ps(live[VCTRL_NOMINAL])
    vctrl_op = vctrl_at(vctrls, points)
    if vctrl_op is not None:
        figures["vctrl_op_v"] = vctrl_op

        # supply current at the operating point, interpolated between the two live points around it
        current = value_at(vctrls, currents, vctrl_op)
        if current is not None:
            figures["idd_op_ma"] = current * 1e3
    return lines, figures
