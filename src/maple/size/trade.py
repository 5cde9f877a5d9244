# ------------------------------------------------------------------------------
# trade.py: ring current against half-period spread
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import MapleError, bench, kit, oppoint

SPREAD = 0.05     # least spread of period over string resistance among the calibration runs


@dataclass(frozen=True)
class Run:
    """One operating point: supply current, TP0-TN0 swing (peak to peak) and slope at zero."""
    current: float
    swing: float
    slope: float
    period: float = 1.98e-9


def _positive(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or math.isnan(value) or value <= 0:
            raise MapleError(f"{name} must be a positive number, not {value!r}")


def _not_negative(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value) or value < 0:
            raise MapleError(f"{name} must be a number not below zero, not {value!r}")


def stage_delay(period, stages):
    _positive(period=period, stages=stages)
    return period / (2 * stages)


# ------------------------------------------------------------------------------
# Current of the source-coupled stage, whose tail flows all the time
# ------------------------------------------------------------------------------
def ring_current(load, swing, period, stages, edge, bias=0.0):
    """Supply current at one period. Every stage moves the load on each output through the
    differential swing in edge times the load-swing charge over its tail current."""
    _positive(load=load, swing=swing, edge=edge)
    return stages * load * swing / (edge * stage_delay(period, stages)) + bias


def load_of(run, stages, edge, bias=0.0):
    """Effective load on each output that a run's current implies."""
    _positive(edge=edge)
    if run.current <= bias:
        raise MapleError(f"current {run.current:.4g} A is not above the bias current {bias:.4g} A")
    return (run.current - bias) * edge * stage_delay(run.period, stages) / (stages * run.swing)


def calibrate_edge(bare, loaded, added, stages, bias=0.0):
    """Edge factor from two runs that differ by a known load on each output."""
    _positive(added=added)
    step = (loaded.current - bias) / loaded.swing - (bare.current - bias) / bare.swing
    if step <= 0:
        raise MapleError("the loaded run does not draw more current per volt of swing than the bare one")
    return stages * added / (step * stage_delay(bare.period, stages))


# ------------------------------------------------------------------------------
# Current of the complementary stage, which draws only while it switches
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Switching:
    """One run of the complementary ring: supply current, the bias cell's own current at the
    run's Vctrl, supply, resistance of one string end to end, capacitance added on every stage
    output, and period."""
    current: float
    bias: float
    vdd: float
    resistance: float
    added: float = 0.0
    period: float = 1.98e-9

    def __post_init__(self):
        _positive(current=self.current, vdd=self.vdd, resistance=self.resistance, period=self.period)
        _not_negative(bias=self.bias, added=self.added)
        if self.current <= self.bias:
            raise MapleError(f"current {self.current:.4g} A is not above the bias current {self.bias:.4g} A")


@dataclass(frozen=True)
class Fit:
    load: float     # effective load on each stage output (F)
    share: float    # of 2 VDD / R that the strings draw


def switched_current(load, vdd, period, stages):
    """Both outputs of every stage charge their load to the supply once a period."""
    _positive(load=load, vdd=vdd, period=period, stages=stages)
    return 2 * stages * load * vdd / period


def string_current(share, vdd, resistance):
    """Current through the interpolator strings.

    A string joins two outputs that move the same way one stage delay apart, so it holds the
    supply across it for one stage delay in each half period. The 2 N strings at the full supply
    for 1/N of the time draw 2 VDD / R, whatever the period. The share is the part of that which
    flows, less than 1 because the outputs slew and the header and tail limit the current.
    """
    _positive(vdd=vdd, resistance=resistance)
    _not_negative(share=share)
    return share * 2 * vdd / resistance


def switching_current(fit, run, stages):
    """Supply current that the model gives for a run: switched charge, strings and bias."""
    return (switched_current(fit.load + run.added, run.vdd, run.period, stages)
            + string_current(fit.share, run.vdd, run.resistance) + run.bias)


def calibrate(runs, stages):
    """Effective load and string share that fit the runs best, each run weighed by its own
    current.

    The switched current grows as 1 / T and the string current does not, so the runs must differ
    in period over string resistance by SPREAD or more for the two to be told apart.
    """
    runs = list(runs)
    if len(runs) < 2:
        raise MapleError(f"the calibration needs at least 2 runs, not {len(runs)}")
    for run in runs:
        if not isinstance(run, Switching):
            raise MapleError(f"a calibration run must be a Switching record, not {run!r}")
    _positive(stages=stages)
    ratios = [run.period / run.resistance for run in runs]
    spread = max(ratios) / min(ratios) - 1
    if spread < SPREAD:
        raise MapleError(f"the runs' period over string resistance spans {spread:.1%}, under {SPREAD:.0%}, which cannot "
                         f"tell the load from the strings; change the strings' resistance in one run")

    # one row a run, in parts of its own current
    rows = np.array([[switched_current(1e-15, run.vdd, run.period, stages) / run.current,
                      string_current(1.0, run.vdd, run.resistance) / run.current] for run in runs])
    targets = np.array([(run.current - run.bias - (switched_current(run.added, run.vdd, run.period, stages)
                                                   if run.added else 0.0)) / run.current for run in runs])
    (load, share), *_ = np.linalg.lstsq(rows, targets, rcond=None)
    if load <= 0:
        raise MapleError(f"the runs give an effective load of {load:.4g} fF, which is not positive")
    if share < 0:
        raise MapleError(f"the runs give a string share of {share:.4g}, which is negative")
    return Fit(float(load) * 1e-15, float(share))


# ------------------------------------------------------------------------------
# Runs of the complementary ring
# ------------------------------------------------------------------------------
def with_load(design, cells, added):
    """Cell netlists with a capacitor of added farads to VSS on every stage output of maple_ring."""
    _not_negative(added=added)
    if not added:
        return dict(cells)
    ring = cells["maple_ring"]
    end = ".ends maple_ring"
    if ring.count(end) != 1:
        raise MapleError("maple_ring netlist has no single .ends")
    lines = [f"CADD{polarity}{stage} T{polarity}{stage * design.taps} VSS {added:.6g}"
             for stage in range(design.stages) for polarity in "PN"]
    return dict(cells, maple_ring=ring.replace(end, "\n".join(lines + [end])))


def statics(cells, corner, vctrl, folder):
    """The bias cell's supply current at Vctrl, and the resistance of one P string with the
    supply across it, from one DC run."""
    deck = "\n".join([
        "* bias current and string resistance",
        kit.header(corner),
        cells["maple_bias"],
        cells["maple_interp"],
        "vsup vdd 0 {vdd}",
        f"vctl vctrl 0 {vctrl:g}",
        "xbias vctrl vbn vbp vdd 0 maple_bias",
        "vstring top 0 {vdd}",
        "xstring top p1 p2 p3 0 0 0 0 0 0 0 maple_interp",
        ".control",
        "op",
        "print i(vsup)",
        "print i(vstring)",
        ".endc",
        ".end",
        "",
    ])
    log = kit.run_ngspice(deck, folder)
    found = {}
    for name in ("vsup", "vstring"):
        line = next((line for line in log.splitlines() if line.strip().startswith(f"i({name})")), None)
        try:
            found[name] = -float(line.split("=")[1])
        except (AttributeError, IndexError, ValueError):
            raise MapleError(f"{folder}: the DC run printed no readable i({name})") from None
    if found["vstring"] <= 0:
        raise MapleError(f"{folder}: no current through the string")
    return found["vsup"], corner.vdd / found["vstring"]


def at_vctrl(design, corner, cells, vctrl, folder, added=0.0, klu=False):
    """A run at a fixed Vctrl, with the measured period: the Switching record and the ring's point."""
    folder = Path(folder)
    ring = folder / "ring"
    deck = bench.standalone(design, corner, cells=with_load(design, cells, added),
                            deck=bench.probe(design, vctrl=vctrl), klu=klu)
    kit.run_ngspice(deck, ring)
    try:
        point = oppoint.measure(ring, design, vctrl)
    except MapleError as error:
        raise MapleError(f"{corner.name}, Vctrl {vctrl:g} V: {error}") from None
    finally:
        (ring / "probe.dat").unlink(missing_ok=True)
    bias, resistance = statics(cells, corner, vctrl, folder / "statics")
    return Switching(point.current, bias, corner.vdd, resistance, added, point.period), point


def at_target(design, corner, cells, folder, added=0.0, klu=False, first=oppoint.FIRST, second=oppoint.SECOND):
    """A run at the 1.98 ns point by maple op's secant search: the Switching record and the search."""
    folder = Path(folder)
    found = oppoint.run(design, [corner], with_load(design, cells, added), folder / "search", 1, klu, first, second)
    result = found[corner.name]
    if isinstance(result, Exception):
        raise result
    bias, resistance = statics(cells, corner, result.vctrl, folder / "statics")
    return Switching(result.current, bias, corner.vdd, resistance, added, oppoint.TARGET), result


# ------------------------------------------------------------------------------
# Matching
# ------------------------------------------------------------------------------
def half_period_sd(offset, slope, period, stages, codes):
    """Standard deviation of the half-period difference in LSB.

    A stage offset moves its crossing by offset over slope, later in one direction and
    earlier in the other, and the stages add with alternating sign round the ring.
    """
    _positive(slope=slope, codes=codes)
    if offset < 0:
        raise MapleError(f"offset must not be negative, not {offset!r}")
    return 2 * math.sqrt(stages) * offset / slope / (stage_delay(period, stages) * 2 * stages / codes)


def offset_of(sd, slope, period, stages, codes):
    """Stage offset, referred to the crossing, that a half-period spread implies."""
    return sd / half_period_sd(1.0, slope, period, stages, codes)


def shape(run):
    """Crossing slope over that of a sine of the same swing and period."""
    _positive(slope=run.slope, swing=run.swing, period=run.period)
    return run.slope / (math.pi * run.swing / run.period)


# ------------------------------------------------------------------------------
# The product
# ------------------------------------------------------------------------------
def product(load, offset, run, stages, codes, edge):
    """Ring current (bias left out) times half-period spread, in A LSB. The swing cancels,
    which leaves the load, the offset and the shape of the crossing."""
    current = ring_current(load, run.swing, run.period, stages, edge)
    return current * half_period_sd(offset, run.slope, run.period, stages, codes)


def reduction(current, sd, current_limit, sd_limit, bias=0.0):
    """Factor by which load times offset must fall to meet both limits at once."""
    _positive(current=current, sd=sd, current_limit=current_limit, sd_limit=sd_limit)
    if current_limit <= bias:
        raise MapleError("the current limit leaves nothing for the ring above its bias")
    return (current_limit - bias) * sd_limit / ((current - bias) * sd)
