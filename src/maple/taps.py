# ------------------------------------------------------------------------------
# taps.py: ring wiring, string ends and tap arithmetic
# ------------------------------------------------------------------------------
from dataclasses import dataclass

from . import MapleError


@dataclass(frozen=True)
class String:
    stage: int
    polarity: str
    nodes: tuple

    @property
    def start(self):
        return self.nodes[0]

    @property
    def end(self):
        return self.nodes[-1]


def output(stage, polarity, stages, taps):
    """The net of a stage output; a stage output is the first tap of its string."""
    return f"T{polarity}{(stage % stages) * taps}"


def stage_nets(stage, stages, taps):
    """INP, INN, OUTP and OUTN of one stage. Stages are wired straight, each inverting."""
    return (output(stage - 1, "P", stages, taps), output(stage - 1, "N", stages, taps),
            output(stage, "P", stages, taps), output(stage, "N", stages, taps))


def strings(stages, taps):
    """Every interpolator string, between outputs that move in the same direction.

    An inverting stage turns a falling outP(k) into a falling outN(k+1), so the P string
    of stage k ends on outN(k+1) and the N string on outP(k+1), the last stage included.
    """
    if stages < 3 or stages % 2 == 0:
        raise MapleError(f"a ring of inverting stages needs an odd count of at least 3, not {stages}")
    found = []
    for stage in range(stages):
        for polarity, other in (("P", "N"), ("N", "P")):
            inner = [f"T{polarity}{stage * taps + index}" for index in range(taps)]
            found.append(String(stage, polarity, (*inner, output(stage + 1, other, stages, taps))))
    return found


def codes_per_period(stages, taps):
    """Each tap pair crosses twice a period."""
    return stages * taps * 2


def calibrated_bin_ps(period_ns, mean_code):
    """Mean bin from a known interval and its mean code."""
    if not period_ns > 0 or not mean_code > 0:
        raise MapleError("period and mean code must be positive")
    return period_ns * 1e3 / mean_code
