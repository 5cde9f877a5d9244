# ------------------------------------------------------------------------------
# tune.py: ring period and liveness over the Vctrl sweep
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MapleError, wave
from .taps import codes_per_period
from .wave import rising_crossings, swing

# ------------------------------------------------------------------------------
# Testbench conditions
# ------------------------------------------------------------------------------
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
CLOCK_LOW       = 0.2
CLOCK_HIGH      = 0.8
CODES           = codes_per_period(11, 4)
COLUMNS         = ("time", "v(tp0)", "v(tn0)", "v(cnt_clk)", "v(vdd)", "i(vsup)")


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


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------
def read_point(path):
    """One tune point's file: vd = v(tp0) - v(tn0), supply current, CNT_CLK and the supply voltage."""
    columns = wave.read_wrdata(path, COLUMNS[1:])
    supply = columns["v(vdd)"]
    vdd = float(np.median(supply))
    if vdd <= 0 or np.ptp(supply) > 1e-3 * vdd:
        raise MapleError(f"{path}: v(vdd) is not a steady positive supply")
    return Record(columns["time"], columns["v(tp0)"] - columns["v(tn0)"], -columns["i(vsup)"],
                  columns["v(cnt_clk)"], vdd)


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
        point = measure(record.time, record.vd)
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
