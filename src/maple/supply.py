# ------------------------------------------------------------------------------
# supply.py: supply current at the 1.98 ns operating point
# ------------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MapleError, bench, kit, oppoint, wave

PERIODS      = 4
TOLERANCE    = 0.01     # of 1.98 ns; the current is interpolated to the target between the two nearest runs
MIN_SWING    = 0.2
LOW, HIGH    = 0.3, 0.9
BUFFER_FEED  = "VCNT"
BUFFER_LINE  = re.compile(r"(?m)^XCNT (.*) VDD VSS maple_cntbuf$")
COLUMNS      = ("v(tp0)", "v(tn0)", "i(vsup)")


class SimulationError(MapleError):
    """An ngspice run that failed, as against a search that found no operating point."""


@dataclass(frozen=True)
class Point:
    vctrl: float
    period: float
    current: float
    buffer: float = math.nan
    swing: float = math.nan
    slope: float = math.nan
    positions: tuple = ()


@dataclass(frozen=True)
class Result:
    points: tuple
    vctrl: float
    current: float
    buffer: float


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------
def measure(path, vctrl, split=False):
    """Period over the whole periods of the record, and the supply current (and the buffer's
    share with split) averaged over the last PERIODS of them, NaN when the record holds fewer."""
    columns = wave.read_wrdata(Path(path), COLUMNS + ((f"i(v.xdut.{BUFFER_FEED.lower()})",) if split else ()))
    time, vd = columns["time"], columns["v(tp0)"] - columns["v(tn0)"]
    rising = wave.rising_crossings(time, vd)
    if len(rising) < 2:
        raise MapleError(f"Vctrl {vctrl:g} V: {len(rising)} rising crossings of TP0-TN0 in the record, the ring is "
                         f"dead or slower than the record")
    last = wave.swing(time, vd, rising[-2], rising[-1])
    if last < MIN_SWING:
        raise MapleError(f"Vctrl {vctrl:g} V: swing {last * 1e3:.1f} mV under {MIN_SWING * 1e3:.0f} mV, the ring is not live")
    period = float(rising[-1] - rising[0]) / (len(rising) - 1)

    def average(current):
        if len(rising) < PERIODS + 1:
            return math.nan
        inside = (time >= rising[-1 - PERIODS]) & (time <= rising[-1])
        return float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    current = average(-columns["i(vsup)"])
    buffer = average(columns[f"i(v.xdut.{BUFFER_FEED.lower()})"]) if split else math.nan
    return Point(vctrl, period, current, buffer, last)


def split_buffer(cells):
    """Cell netlists where the counter-clock buffer draws through its own 0 V source in maple_ring."""
    ring = cells["maple_ring"]
    if len(BUFFER_LINE.findall(ring)) != 1:
        raise MapleError("maple_ring has no single counter-clock buffer instance to feed apart")
    found = dict(cells)
    found["maple_ring"] = BUFFER_LINE.sub(lambda match: f"{BUFFER_FEED} VDD VDD_CNT 0\n"
                                          f"XCNT {match.group(1)} VDD_CNT VSS maple_cntbuf", ring)
    return found


def _evaluator(make_deck, folder, split):
    def evaluate(vctrl):
        run = Path(folder) / f"vctrl_{vctrl:.4f}"
        deck = make_deck(vctrl)
        if split:
            deck = deck.replace("wrdata supply.dat v(tp0) v(tn0) v(cnt_clk) i(vsup)",
                                f"wrdata supply.dat v(tp0) v(tn0) v(cnt_clk) i(vsup) i(v.xdut.{BUFFER_FEED.lower()})")
        try:
            kit.run_ngspice(deck, run)
        except MapleError as error:
            raise SimulationError(str(error)) from None
        try:
            return measure(run / "supply.dat", vctrl, split)
        finally:
            (run / "supply.dat").unlink(missing_ok=True)
    return evaluate


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------
def search(design, make_deck, folder, split=False, corner="tt"):
    """Operating point by secant search from the design file's tuning entry for the corner, and
    the current there, interpolated between the two runs nearest 1.98 ns. A first run within
    TOLERANCE ends the search, and the current is then its own."""
    first, slope = design.tuning.at(corner)
    found = oppoint.secant(_evaluator(make_deck, folder, split), LOW, HIGH, first=first, slope=slope,
                           tolerance=TOLERANCE, accept_first=True)
    current, buffer = at_target(found.points, split)
    return Result(found.points, found.vctrl, current, buffer)


def at_target(points, split=False):
    """Current (and buffer share) at 1.98 ns, between the two runs nearest it that hold PERIODS
    whole periods; a slow run far from the target may hold fewer, and is left out."""
    usable = [point for point in points if not math.isnan(point.current)]
    if len(usable) == 1 and abs(usable[0].period - oppoint.TARGET) <= TOLERANCE * oppoint.TARGET:
        usable = usable * 2
    if len(usable) < 2:
        raise MapleError(f"fewer than {PERIODS} whole periods in the record of the runs near the operating point")
    current = oppoint.interpolated(usable, oppoint.TARGET, "current")
    buffer = oppoint.interpolated(usable, oppoint.TARGET, "buffer") if split else math.nan
    return current, buffer


def _corner(job):
    design, corner, cells, folder, split = job
    base = bench.supply(design)
    return search(design, lambda vctrl: bench.standalone(design, corner, cells=cells, deck=bench.with_vctrl(base, vctrl)),
                  folder, split, corner.name)


def run(design, corners, cells, folder, jobs=1, split=True):
    """One search a corner, the buffer fed apart with split; a Result or a MapleError for each corner."""
    cells = split_buffer(cells) if split else cells
    return oppoint.each_corner(_corner, corners, folder, jobs, lambda corner, place: (design, corner, cells, place, split))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def runs_table(result):
    lines = [f"{'vctrl_v':>8} {'period_ns':>10} {'idd_ma':>8} {'buffer_ma':>10}"]
    for point in result.points:
        current = "-" if math.isnan(point.current) else f"{point.current * 1e3:.4f}"
        buffer = "-" if math.isnan(point.buffer) else f"{point.buffer * 1e3:.4f}"
        lines.append(f"{point.vctrl:8.4f} {point.period * 1e9:10.4f} {current:>8} {buffer:>10}")
    return lines


def figures(result):
    found = {"idd_ma": result.current * 1e3, "vctrl_op_v": result.vctrl, "runs": len(result.points)}
    if not math.isnan(result.buffer):
        found["buffer_ma"] = result.buffer * 1e3
        found["buffer_share_pct"] = 100 * result.buffer / result.current
    return found


HEADER = f"{'corner':<9} {'vctrl_v':>8} {'idd_ma':>8} {'buffer_ma':>10} {'share_pct':>10} {'runs':>5}"


def line(name, result):
    if isinstance(result, Exception):
        return f"{name:<9} {result}"
    found = figures(result)
    buffer = f"{found['buffer_ma']:10.4f} {found['buffer_share_pct']:10.2f}" if "buffer_ma" in found else f"{'-':>10} {'-':>10}"
    return f"{name:<9} {result.vctrl:8.4f} {found['idd_ma']:8.4f} {buffer} {len(result.points):5d}"
