# ------------------------------------------------------------------------------
# keeper.py: keeper width against dead points and locked halves
# ------------------------------------------------------------------------------
# Run from the repository root after make layout: python3 doc/studies/keeper.py [--netlist extracted]
# The extracted netlist also needs make extract. Its maple_bias stays the schematic.
import argparse
import math
import re
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))

from maple import MapleError, bench, compose, design, kit, netlist, tune  # noqa: E402

DESIGN     = Path("design/maple_ring.yaml")
GDS        = Path("build/gds")
EXTRACTED  = Path("build/extracted")
RUNS       = Path("build/studies/keeper")
JOBS       = 6
GRID_NM    = 10
MIN_NM     = 150
FINGER_UM  = 3.0
CLOSE      = 1.11
ROUNDS     = 4
KICK       = ".ic v(tp0)={vdd} v(tn0)={vdd-0.3}"
FIRST_RUN  = re.compile(r"(?m)^set runlength = \d+n$")

# the tune deck's first run when the study was recorded; the deck now sizes it from the design file
RUN_NS     = 30

# halves further than one stage delay from opposition
LOCK_DEG   = 180 - 360 * tune.MAX_PAIR_SKEW

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
DEAD_POINTS   = (("ff_1v32", "0.3"), ("ss_1v08", "0.3"))
DEAD_FIRST    = (1, 2, 4, 8, 16, 32, 64, 128)
HOLD_POINTS   = (("ff_1v32", "0.3"), ("tt", "0.6"), ("ss_1v08", "0.9"))
HOLD_FIRST    = (0, 0.5, 1, 2)
HOLD_STARTS   = ("in phase", "quarter")
SPEED_POINTS  = (("ff_1v32", "0.3"), ("ss_1v08", "0.9"))
SPEED_FACTORS = (0, 0.5, 1, 2)

# At 0.3 V the bias is still settling when the first 30 ns of the tune deck end, and the period
# rises by a few percent after that, so the speed points are also run 150 ns.
SETTLED_NS    = 150


@dataclass(frozen=True)
class Job:
    corner: str
    vctrl: str
    start: str
    strings: str
    fingers: int
    finger_nm: int
    run_ns: int = 0


@dataclass(frozen=True)
class Result:
    job: Job
    state: str
    reason: str
    rule: str = ""
    period: float = math.nan
    halves: float = math.nan
    edges: int = 0
    last: float = math.nan
    end: float = math.nan
    seconds: float = math.nan


# ------------------------------------------------------------------------------
# Keeper sizes
# ------------------------------------------------------------------------------
class Sizes:
    """Keeper sizes on the 10 nm finger grid, with n and p scaled by the same factor."""

    def __init__(self, loaded):
        self.n = loaded.mos["delay.keeper_n"]
        self.p = loaded.mos["delay.keeper_p"]
        self.n_nm = round(self.n.w * 1000)
        self.ratio = self.p.w / self.n.w
        if self.n.ng != 1 or self.p.ng != 1 or abs(self.ratio * GRID_NM - round(self.ratio * GRID_NM)) > 1e-9:
            raise MapleError("keeper sizes of the design file do not fit the study's finger grid")

    def snap(self, factor):
        if factor <= 0:
            return 0, 0
        fingers = max(1, math.ceil(factor * self.p.w / FINGER_UM - 1e-9))
        finger_nm = max(GRID_NM, round(factor * self.n_nm / fingers / GRID_NM) * GRID_NM)
        return fingers, finger_nm

    def factor(self, job):
        return job.fingers * job.finger_nm / self.n_nm

    def label(self, job):
        if job.fingers == 0:
            return "removed"
        return f"{job.fingers}x{job.finger_nm / 1000:g}/{job.fingers}x{job.finger_nm * self.ratio / 1000:g}"


# ------------------------------------------------------------------------------
# Netlist copies
# ------------------------------------------------------------------------------
MOS_LINE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b(.*)$", re.I)


def keepers(delay, job, sizes):
    """maple_delay with its four keeper devices resized or removed. A keeper is a MOS whose gate
    is a stage output, in the schematic and in the extraction alike."""
    lines, found = [], 0
    for line in delay.splitlines():
        match = MOS_LINE.match(line)
        if not match or match.group(3).upper() not in ("OUTP", "OUTN"):
            lines.append(line)
            continue
        found += 1
        if job.fingers == 0:
            continue
        if (job.fingers, job.finger_nm) == (sizes.n.ng, sizes.n_nm):
            lines.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        length = re.search(r"\bl=(\S+)", rest).group(1)
        finger = job.finger_nm * (sizes.ratio if model.lower().endswith("pmos") else 1)

        # The extracted junction areas belong to the drawn width, so they are left out and the
        # model computes them from w and ng as it does for a schematic.
        lines.append(f"{name} {drain} {gate} {source} {bulk} {model} "
                     f"w={job.fingers * finger / 1000:.6g}u l={length} ng={job.fingers}")
    if found != 4:
        raise MapleError(f"maple_delay holds {found} keeper devices, expected 4")
    return "\n".join(lines) + "\n"


def cut(strings):
    """maple_interp with the unit from tap 2 to the middle of segment C taken out, which opens
    every string between taps 2 and 3.

    Only one unit of the segment goes. Without both, the extracted middle node keeps only its
    coupling capacitors and ngspice crawls on it.
    """
    lines = strings.splitlines()
    kept = []
    for line in lines:
        fields = line.split()
        if "rppd" in fields and {node.upper() for node in fields[1:3]} in ({"P2", "PC"}, {"N2", "NC"}):
            continue
        kept.append(line)
    if len(lines) - len(kept) != 2:
        raise MapleError(f"maple_interp lost {len(lines) - len(kept)} units in the cut, expected 2")
    return "\n".join(kept) + "\n"


def base_cells(loaded, which):
    plan = compose.wiring_plan(loaded, GDS)
    found = compose.cells(loaded, None, plan)
    if which == "extracted":
        for cell in ("maple_delay", "maple_interp", "maple_cntbuf"):
            path = EXTRACTED / f"{cell}.spice"
            try:
                text = path.read_text()
            except OSError:
                raise MapleError(f"{path}: missing; run make extract first") from None
            if compose.subckt_ports(text, cell) != compose.subckt_ports(netlist.render(cell, loaded), cell):
                raise MapleError(f"{path}: ports differ from the schematic's")
            found[cell] = text
    return found


# ------------------------------------------------------------------------------
# Starts
# ------------------------------------------------------------------------------
def start_line(job, loaded):
    """The .ic of a start. Quarter puts the N half's edge at stage 5, so TN lags TP by 6 of the
    22 stage delays of a period.

    In phase, TP0 - TN0 starts at zero. The deck's own count at 25 mV is not armed from below,
    so it sees one rise more than tune.judge and does not run a point with 12 rises longer.
    """
    if job.start == "kick":
        return KICK
    repeated = {"in phase": 0, "quarter": 5}[job.start]
    states = {"p": [1], "n": [1]}
    for stage in range(1, loaded.stages):
        states["p"].append(1 - states["p"][-1])
        states["n"].append(states["n"][-1] if stage == repeated else 1 - states["n"][-1])
    values = []
    for stage in range(loaded.stages):
        for half in "pn":
            level = "{vdd}" if states[half][stage] else "0"
            values.append(f"v(t{half}{stage * loaded.taps})={level}")
    return ".ic " + " ".join(values)


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------
def halves_deg(record):
    """Mean angle between TP0 and TN0 over their last four periods, from their own crossings of
    VDD/2 (180 in opposition, 0 in phase)."""
    middle = record.vdd / 2
    p_rises = tune.rising_crossings(record.time, record.positive - middle)
    n_rises = tune.rising_crossings(record.time, record.negative - middle)
    if len(p_rises) < 6 or len(n_rises) < 2:
        return math.nan
    angles = []
    for start, end in zip(p_rises[-5:-1], p_rises[-4:]):
        later = n_rises[n_rises >= start]
        if not len(later):
            return math.nan
        phase = 360 * float(later[0] - start) / float(end - start) % 360
        angles.append(180 - abs(180 - phase))
    return float(np.mean(angles))


def edges(record):
    """Crossings of VDD/2 by TP0 in the whole run, and the time of the last one."""
    middle = record.vdd / 2
    found = np.sort(np.concatenate([tune.rising_crossings(record.time, record.positive - middle),
                                    tune.falling_crossings(record.time, record.positive - middle)]))
    return len(found), float(found[-1]) if len(found) else math.nan


def rule_of(record):
    if not tune.measure(record.time, record.vd).live:
        return "measure"
    if tune.opposition_fault(record.time, record.vd, record.positive, record.negative, record.vdd):
        return "opposition"
    if tune.mode_fault(record.time, record.vd, record.next_vd):
        return "mode"
    return ""


def folder_of(job, which):
    start = job.start.replace(" ", "_")
    length = f"_{job.run_ns}ns" if job.run_ns else ""
    return RUNS / which / f"{job.corner}_{job.vctrl}_{start}_{job.strings}_{job.fingers}x{job.finger_nm}{length}"


def run(task):
    job, which, loaded, cells, sizes = task
    began = time.time()
    folder = folder_of(job, which)

    # a record left by an earlier study must never be judged as this run's
    shutil.rmtree(folder, ignore_errors=True)
    try:
        copy = dict(cells, maple_delay=keepers(cells["maple_delay"], job, sizes))
        if job.strings == "cut":
            copy["maple_interp"] = cut(cells["maple_interp"])
        deck = bench.standalone(loaded, kit.corners()[job.corner], points=(job.vctrl,), cells=copy,
                                klu=which == "extracted")
        if deck.count(KICK) != 1 or len(FIRST_RUN.findall(deck)) != 1:
            raise MapleError("tune deck has no single kick and first run length")
        deck = deck.replace(KICK, start_line(job, loaded))
        deck = FIRST_RUN.sub(f"set runlength = {job.run_ns or RUN_NS}n", deck)
        kit.run_ngspice(deck, folder)
        record = tune.read_point(folder / f"tune_{job.vctrl}.dat")
        point = tune.judge(record)
        count, last = edges(record)
        return Result(job, "live" if point.live else "dead", point.reason, rule_of(record), point.period,
                      halves_deg(record), count, last, float(record.time[-1]), time.time() - began)

    # Every error is kept as a failed run, so the table still lists it and the study goes on.
    except Exception as error:
        return Result(job, "failed", f"{type(error).__name__}: {error}", seconds=time.time() - began)


# ------------------------------------------------------------------------------
# Threshold searches
# ------------------------------------------------------------------------------
@dataclass
class Search:
    kind: str
    corner: str
    vctrl: str
    start: str
    strings: str
    first: tuple

    def job(self, factor, sizes):
        return Job(self.corner, self.vctrl, self.start, self.strings, *sizes.snap(factor))

    def failing(self, result):
        # A run dead by another rule whose halves end in opposition counts as held.
        if result.state != "dead":
            return False
        if self.kind == "dead":
            return True
        return result.rule == "opposition" or not result.halves >= LOCK_DEG

    def bracket(self, results, sizes):
        """Threshold factor and its neighbour on the other side, or None where not found. Dead
        takes the smallest dead factor, hold the largest factor whose halves are not held."""
        mine = [result for result in results.values() if self._owns(result.job) and result.state != "failed"]
        bad = sorted(sizes.factor(result.job) for result in mine if self.failing(result))
        good = sorted(sizes.factor(result.job) for result in mine if not self.failing(result))
        if self.kind == "dead":
            threshold = bad[0] if bad else None
            other = max((factor for factor in good if threshold is None or factor < threshold), default=None)
        else:
            threshold = bad[-1] if bad else None
            other = min((factor for factor in good if threshold is None or factor > threshold), default=None)
        return threshold, other

    def _owns(self, job):
        return ((job.corner, job.vctrl, job.start, job.strings, job.run_ns)
                == (self.corner, self.vctrl, self.start, self.strings, 0))

    def next(self, results, sizes):
        threshold, other = self.bracket(results, sizes)
        tried = {result.job for result in results.values()}
        if self.kind == "hold" and threshold is None:
            return []
        if other is None:
            known = [sizes.factor(result.job) for result in results.values() if self._owns(result.job)]
            ahead = self.kind == "hold"
            edge = max(known) if ahead else min(known)
            factors = [edge * 2 ** (step if ahead else -step) for step in range(1, 7)]
        else:
            low, high = sorted((threshold, other))
            if low > 0 and high / low <= CLOSE:
                return []
            if low == 0:
                factors = [high * step / 7 for step in range(1, 7)]
            else:
                factors = [low * (high / low) ** (step / 7) for step in range(1, 7)]
        jobs = []
        for factor in factors:
            job = self.job(factor, sizes)
            # the kit's minimum width at the fixed length is the weakest keeper that can be drawn
            if job not in tried and job not in jobs and job.finger_nm >= MIN_NM:
                jobs.append(job)
        return jobs

    def title(self):
        return f"{self.corner} {self.vctrl} V, {self.start}, strings {self.strings}"


def searches():
    found = [Search("dead", corner, vctrl, "kick", "drawn", DEAD_FIRST) for corner, vctrl in DEAD_POINTS]
    for strings in ("drawn", "cut"):
        for corner, vctrl in HOLD_POINTS:
            for start in HOLD_STARTS:
                found.append(Search("hold", corner, vctrl, start, strings, HOLD_FIRST))
    return found


def execute(jobs, which, loaded, cells, sizes, results, pool):
    tasks = [(job, which, loaded, cells, sizes) for job in jobs if job not in results]
    for result in pool.map(run, tasks):
        results[result.job] = result


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def shown(value, format_):
    return "-" if math.isnan(value) else format(value, format_)


def run_table(results, sizes):
    order = sorted(results.values(), key=lambda result: (result.job.strings, result.job.corner, result.job.vctrl,
                                                         result.job.start, result.job.run_ns, sizes.factor(result.job)))
    lines = [f"{'factor':>7} {'keeper n/p (um)':<17} {'corner':<8} {'vctrl':>5} {'start':<9} {'first_ns':>8} "
             f"{'strings':<7} {'state':<6} {'period_ns':>9} {'halves':>6} {'tp0_edges':>9} {'last/end_ns':>11} "
             f"{'run_s':>5}  reason"]
    for result in order:
        job = result.job
        first = job.run_ns or RUN_NS
        timing = f"{shown(result.last * 1e9, '.1f')}/{shown(result.end * 1e9, '.0f')}"
        lines.append(f"{sizes.factor(job):7.3f} {sizes.label(job):<17} {job.corner:<8} {job.vctrl:>5} "
                     f"{job.start:<9} {first:8d} {job.strings:<7} {result.state:<6} "
                     f"{shown(result.period * 1e9, '9.4f'):>9} "
                     f"{shown(result.halves, '6.0f'):>6} {result.edges:9d} {timing:>11} "
                     f"{shown(result.seconds, '5.0f'):>5}  {result.reason}".rstrip())
    return lines


def threshold_table(found, results, sizes):
    """Threshold and the nearest factor tried on the other side of it. The drawn keeper's margin
    lies between the two bounds given, as a factor of width."""
    lines = [f"{'search':<6} {'case':<40} {'threshold':>9} {'other':>7} {'margin_from':>11} {'margin_to':>9}"]
    for search in found:
        threshold, other = search.bracket(results, sizes)
        if threshold is None:
            bounds = (math.nan, math.nan)
        elif search.kind == "dead":
            bounds = (other if other is not None else math.nan, threshold)
        else:
            bounds = (1 / other if other else math.nan, 1 / threshold if threshold > 0 else math.inf)
        lines.append(f"{search.kind:<6} {search.title():<40} "
                     f"{shown(math.nan if threshold is None else threshold, '9.3f'):>9} "
                     f"{shown(math.nan if other is None else other, '7.3f'):>7} "
                     f"{shown(bounds[0], '11.2f'):>11} {shown(bounds[1], '9.2f'):>9}")
    return lines


def speed_table(results, sizes):
    periods_head = " ".join(f"{f'k={factor:g}_ns':>10}" for factor in SPEED_FACTORS)
    ratios_head = " ".join(f"{f'k={factor:g}/k=1':>9}" for factor in SPEED_FACTORS if factor != 1)
    lines = [f"{'corner':<8} {'vctrl':>5} {'first_ns':>8} {periods_head} {ratios_head}"]
    for corner, vctrl in SPEED_POINTS:
        for run_ns in (0, SETTLED_NS):
            periods = []
            for factor in SPEED_FACTORS:
                result = results.get(Job(corner, vctrl, "kick", "drawn", *sizes.snap(factor), run_ns))
                live = result is not None and result.state == "live"
                periods.append(result.period if live else math.nan)
            drawn = periods[SPEED_FACTORS.index(1)]
            ratios = [period / drawn for factor, period in zip(SPEED_FACTORS, periods) if factor != 1]
            shown_periods = " ".join(f"{shown(period * 1e9, '10.4f'):>10}" for period in periods)
            shown_ratios = " ".join(f"{shown(ratio, '9.4f'):>9}" for ratio in ratios)
            lines.append(f"{corner:<8} {vctrl:>5} {run_ns or RUN_NS:8d} {shown_periods} {shown_ratios}")
    return lines


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", choices=("schematic", "extracted"), default="schematic")
    arguments = parser.parse_args()
    which = arguments.netlist

    began = time.time()
    loaded = design.load(DESIGN)
    sizes = Sizes(loaded)
    cells = base_cells(loaded, which)
    found = searches()
    results = {}

    # first factors of every search and the speed points in one batch
    jobs = [search.job(factor, sizes) for search in found for factor in search.first]
    jobs += [Job(corner, vctrl, "kick", "drawn", *sizes.snap(factor), run_ns)
             for corner, vctrl in SPEED_POINTS for factor in SPEED_FACTORS for run_ns in (0, SETTLED_NS)]
    with ProcessPoolExecutor(JOBS) as pool:
        execute(list(dict.fromkeys(jobs)), which, loaded, cells, sizes, results, pool)
        for _ in range(ROUNDS):
            jobs = [job for search in found for job in search.next(results, sizes)]
            if not jobs:
                break
            execute(list(dict.fromkeys(jobs)), which, loaded, cells, sizes, results, pool)

    print(f"keeper study on the {which} cells with the wiring estimate, drawn keeper "
          f"{sizes.n.w:g}/{sizes.n.l:g} um and {sizes.p.w:g}/{sizes.p.l:g} um")
    print()
    print("runs")
    print("\n".join(run_table(results, sizes)))
    print()
    print("thresholds (factor of the drawn keeper width)")
    print("\n".join(threshold_table(found, results, sizes)))
    print()
    print("period against keeper width")
    print("\n".join(speed_table(results, sizes)))
    print()
    failed = sum(1 for result in results.values() if result.state == "failed")
    print(f"{len(results)} runs, {failed} failed, {time.time() - began:.0f} s with {JOBS} at a time")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MapleError as error:
        print(f"keeper: {error}", file=sys.stderr)
        sys.exit(1)
