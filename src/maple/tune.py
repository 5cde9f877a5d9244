# ------------------------------------------------------------------------------
# tune.py: ring period and liveness over the Vctrl sweep
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import wave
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
    columns = wave.read_wrdata(path, COLUMNS[1:])
    return columns["time"], columns["v(tp0)"] - columns["v(tn0)"], -columns["i(vsup)"]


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
    points, currents = [], []
    for vctrl in vctrls:
        time, vd, supply = read_wrdata(Path(folder) / f"tune_{vctrl:g}.dat")
        points.append(measure(time, vd))
        currents.append(mean_supply(time, vd, supply) if points[-1].live else math.nan)

    # point table
    lines = [f"{'vctrl_v':>8} {'state':>5} {'period_ns':>10} {'swing_mv':>9} {'idd_ma':>7}  note"]
    for vctrl, point, current in zip(vctrls, points, currents):
        state = "live" if point.live else "dead"
        lines.append(f"{vctrl:8.1f} {state:>5} {_shown(point.period * 1e9, 4):>10} "
                     f"{_shown(point.swing * 1e3, 1):>9} {_shown(current * 1e3, 3):>7}  {point.reason}".rstrip())

    # figures
    live = {vctrl: point.period for vctrl, point in zip(vctrls, points) if point.live}
    figures = {}
    if live:
        figures["period_min_ns"] = min(live.values()) * 1e9
        figures["period_max_ns"] = max(live.values()) * 1e9
    figures["dead_points"] = len(points) - len(live)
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
