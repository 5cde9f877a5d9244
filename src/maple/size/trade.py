# ------------------------------------------------------------------------------
# trade.py: ring current against half-period spread
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass

from .. import MapleError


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


def stage_delay(period, stages):
    _positive(period=period, stages=stages)
    return period / (2 * stages)


# ------------------------------------------------------------------------------
# Current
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
