# ------------------------------------------------------------------------------
# oppoint.py: operating point of the ring by secant search
# ------------------------------------------------------------------------------
import math
import shutil
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MapleError, bench, kit, probe, wave

TARGET    = 1.98e-9
TOLERANCE = 0.002     # of the target period
RUNS      = 6
FIRST     = 0.6
SECOND    = 0.7


@dataclass(frozen=True)
class Point:
    vctrl: float
    period: float
    current: float
    swing: float
    slope: float
    positions: tuple = ()


@dataclass(frozen=True)
class Result:
    points: tuple
    vctrl: float
    current: float
    swing: float
    slope: float
    positions: tuple


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------
class NotReached(MapleError):
    """A search that ends without a period within tolerance of the target, as against a run
    that failed."""


def next_vctrl(points, target):
    """Vctrl of the next run: false position inside a bracket, else a secant through the two
    points nearest the target, both on the logarithm of the period, which falls about
    exponentially as Vctrl rises."""
    below = [point for point in points if point.period <= target]
    above = [point for point in points if point.period > target]
    if below and above:
        fast = max(below, key=lambda point: point.period)
        slow = min(above, key=lambda point: point.period)
    else:
        slow, fast = sorted(points, key=lambda point: abs(point.period - target))[:2]
    if slow.period == fast.period:
        raise NotReached(f"the period is {slow.period * 1e9:.4g} ns at Vctrl {slow.vctrl:g} and {fast.vctrl:g} V alike")
    share = math.log(slow.period / target) / math.log(slow.period / fast.period)
    return slow.vctrl + (fast.vctrl - slow.vctrl) * share


def interpolated(points, target, name):
    """A figure at the target period, between the two points nearest it, or the point's own
    when there is only one."""
    nearest = sorted(points, key=lambda point: abs(point.period - target))[:2]
    if len(nearest) == 1 or nearest[0].period == nearest[1].period:
        return getattr(nearest[0], name)
    first, second = nearest
    share = (target - first.period) / (second.period - first.period)
    return getattr(first, name) + share * (getattr(second, name) - getattr(first, name))


def search(evaluate, low, high, first=FIRST, second=SECOND, target=TARGET, tolerance=TOLERANCE, runs=RUNS,
           slope=None, accept_first=False):
    """Runs evaluate(vctrl), which returns an object with vctrl and period, until a period lies
    within tolerance of the target, and returns every run in order.

    With a slope (d ln(period) / d Vctrl), the second run is the Newton step from the first
    rather than second. With accept_first, a first run within tolerance ends the search.
    """
    if not low < high:
        raise MapleError(f"empty Vctrl range {low:g} to {high:g} V")
    if runs < 2:
        raise MapleError("the search needs at least 2 runs")
    if not low <= first <= high:
        raise MapleError(f"start Vctrl {first:g} V is outside {low:g} to {high:g} V")
    if slope is not None and not slope < 0:
        raise MapleError(f"tuning slope {slope:g} per V must be negative")
    points = [evaluate(first)]
    if accept_first and abs(points[0].period - target) <= tolerance * target:
        return tuple(points)
    if slope is not None:
        second = min(max(first + math.log(target / points[0].period) / slope, low), high)
        if second == first:
            second = first + (0.01 if first < high else -0.01)
    if not low <= second <= high:
        raise MapleError(f"start Vctrl {second:g} V is outside {low:g} to {high:g} V")
    points.append(evaluate(second))
    while abs(points[-1].period - target) > tolerance * target:
        if len(points) >= runs:
            best = min(points, key=lambda point: abs(point.period - target))
            raise NotReached(f"no period within {tolerance:.1%} of {target * 1e9:g} ns after {runs} runs "
                             f"(nearest {best.period * 1e9:.4g} ns at {best.vctrl:.4g} V)")
        vctrl = min(max(next_vctrl(points, target), low), high)
        seen = [point for point in points if point.vctrl == vctrl]
        if seen:
            raise NotReached(f"{target * 1e9:g} ns is not reached in {low:g} to {high:g} V "
                             f"(period {seen[0].period * 1e9:.4g} ns at {vctrl:g} V)")
        points.append(evaluate(vctrl))
    return tuple(points)


def secant(evaluate, low, high, first=FIRST, second=SECOND, target=TARGET, tolerance=TOLERANCE, runs=RUNS,
           slope=None, accept_first=False):
    """The search above with Points; the Vctrl and the current at the target are interpolated
    between the two points nearest it, or are the first point's own when accept_first ends the
    search there."""
    points = search(evaluate, low, high, first, second, target, tolerance, runs, slope, accept_first)
    return Result(points, *(interpolated(points, target, name) for name in ("vctrl", "current", "swing", "slope")),
                  points[-1].positions)


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------
def slope_at_zero(time, vd, hysteresis=wave.HYSTERESIS):
    """Mean magnitude of dvd/dt at the zero crossings, from the samples on either side."""
    slopes = []
    for sense in (1, -1):
        signal = sense * vd
        crossings = wave.rising_crossings(time, signal, hysteresis)
        index = np.clip(np.searchsorted(time, crossings) - 1, 0, len(time) - 2)
        slopes.extend((signal[index + 1] - signal[index]) / (time[index + 1] - time[index]))
    if not slopes:
        raise MapleError("TP0-TN0 never crosses zero")
    return float(np.mean(slopes))


def measure(folder, design, vctrl):
    """Period, current, swing and crossing slope of TP0-TN0, and the bins by tap position."""
    record = probe.read(folder, design)
    found, period, current, _ = probe.figures(design, *record)
    time, differentials, _ = record
    start, end = time[0], time[-1]
    return Point(vctrl, period, current, wave.swing(time, differentials[0], start, end),
                 slope_at_zero(time, differentials[0]), tuple(found.stage_bins.mean(axis=0)))


def _evaluator(design, corner, cells, klu, folder):
    def evaluate(vctrl):
        run = Path(folder) / f"vctrl_{vctrl:.4f}"
        deck = bench.standalone(design, corner, cells=cells, deck=bench.probe(design, vctrl=vctrl), klu=klu)
        kit.run_ngspice(deck, run)
        try:
            return measure(run, design, vctrl)
        except MapleError as error:
            raise MapleError(f"Vctrl {vctrl:g} V: {error}") from None
        finally:
            (run / "probe.dat").unlink(missing_ok=True)
    return evaluate


def _search(job):
    design, corner, cells, klu, folder, first, second, slope = job
    return secant(_evaluator(design, corner, cells, klu, folder), 0.3, 0.9, first, second, slope=slope)


def each_corner(task, corners, folder, jobs, job):
    """task(job(corner, corner_folder)) for every corner, each in its own folder on one thread,
    jobs corners at a time, in a folder emptied first; a result or a MapleError for each corner."""
    if jobs < 1:
        raise MapleError("jobs must be at least 1")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    found = {}
    with ProcessPoolExecutor(jobs) as pool:
        futures = [pool.submit(task, job(corner, folder / corner.name)) for corner in corners]
        for corner, future in zip(corners, futures):
            try:
                found[corner.name] = future.result()
            except MapleError as error:
                found[corner.name] = error
    return found


def run(design, corners, cells, folder, jobs=1, klu=False, first=FIRST, second=SECOND, slope=None):
    """One search a corner; a Result or a MapleError for each corner. With a slope the second
    point is the Newton step from the first."""
    return each_corner(_search, corners, folder, jobs,
                       lambda corner, place: (design, corner, cells, klu, place, first, second, slope))


def line(name, result):
    if isinstance(result, Exception):
        return f"{name:<9} {result}"
    bins = " ".join(f"{value * 1e12:.2f}" for value in result.positions)
    return (f"{name:<9} {result.vctrl:10.4f} {result.current * 1e3:9.3f} {result.swing:8.3f} "
            f"{result.slope * 1e-9:9.3f} {len(result.points):5d}   {bins}")


HEADER = f"{'corner':<9} {'vctrl_v':>10} {'idd_ma':>9} {'swing_v':>8} {'v_per_ns':>9} {'runs':>5}   bins by tap position (ps)"
