# ------------------------------------------------------------------------------
# density.py: tap crossings, code widths, DNL and INL
# ------------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MapleError, bench, kit, oppoint, wave


@dataclass(frozen=True)
class Crossings:
    times: np.ndarray
    taps: np.ndarray
    rising: np.ndarray


@dataclass(frozen=True)
class Linearity:
    widths: np.ndarray
    lsb: float
    dnl: np.ndarray
    inl: np.ndarray
    inl_fit: np.ndarray
    half_difference: float
    stage_bins: np.ndarray
    dnl_sys: float

    @property
    def dnl_max(self):
        return float(np.abs(self.dnl).max())

    @property
    def inl_max(self):
        return float(np.abs(self.inl).max())

    @property
    def inl_fit_max(self):
        return float(np.abs(self.inl_fit).max())


# ------------------------------------------------------------------------------
# Tap crossings
# ------------------------------------------------------------------------------
def tap_names(count):
    return [f"v(t{polarity}{index})" for index in range(count) for polarity in "pn"]


def read_taps(path, count, others=()):
    """Time, the differential voltage TP(i) - TN(i) of every tap pair, and all columns, from a
    wrdata file."""
    columns = wave.read_wrdata(path, (*tap_names(count), *others))
    return columns["time"], [columns[f"v(tp{index})"] - columns[f"v(tn{index})"] for index in range(count)], columns


def tap_crossings(time, differentials, hysteresis=wave.HYSTERESIS):
    """Rising and falling zero crossings of every tap pair, sorted in time."""
    times, taps, rising = [], [], []
    for index, vd in enumerate(differentials):
        for sense, found in ((True, wave.rising_crossings(time, vd, hysteresis)),
                             (False, wave.falling_crossings(time, vd, hysteresis))):
            times.append(found)
            taps.append(np.full(len(found), index))
            rising.append(np.full(len(found), sense))
    times, taps, rising = np.concatenate(times), np.concatenate(taps), np.concatenate(rising)
    order = np.argsort(times, kind="stable")
    return Crossings(times[order], taps[order], rising[order])


# ------------------------------------------------------------------------------
# Code widths
# ------------------------------------------------------------------------------
def code_widths(crossings, count):
    """Width of each of the 2 x count codes, averaged over the whole periods in the record.

    Code 0 starts at a rising crossing of tap pair 0, the tap that feeds the counter clock, and
    code k ends at the next crossing of any tap pair. Every tap pair must cross once in each
    direction in every period.
    """
    starts = np.flatnonzero((crossings.taps == 0) & crossings.rising)
    if len(starts) < 2:
        raise MapleError(f"{max(len(starts) - 1, 0)} whole periods of tap pair 0 in the record, needs 1")

    periods = []
    for first, last in zip(starts, starts[1:]):
        where = f"period from {crossings.times[first] * 1e9:.4f} ns"
        if last - first != 2 * count:
            raise MapleError(f"{where}: {last - first} crossings, expected {2 * count}")
        taps = crossings.taps[first:last]
        rising = crossings.rising[first:last]
        for sense, name in ((True, "rising"), (False, "falling")):
            seen = np.bincount(taps[rising == sense], minlength=count)
            if len(seen) != count or (seen != 1).any():
                odd = int(np.flatnonzero(seen != 1)[0])
                raise MapleError(f"{where}: tap pair {odd} has {seen[odd]} {name} crossings")
        periods.append(np.diff(crossings.times[first:last + 1]))
    return np.mean(periods, axis=0), len(periods)


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------
def linearity(widths, stages, taps):
    """DNL, INL and their companions of one ring period of code widths.

    INL(k) is the sum of DNL(0) to DNL(k), with no mean removed; inl_fit has the mean removed.
    The half-period difference is the first half of the codes less the second half, in LSB, so
    INL at mid-period is half of it. It is the time from the rising to the falling crossing of
    tap pair 0 less the time back only while no tap pair crosses out of order around that
    falling crossing; a swap there leaves a code of zero width, a DNL of -1 LSB. stage_bins holds the
    widths as one row per half stage and one column per tap position, and dnl_sys is the
    largest distance of a width from the mean of its column, in LSB.
    """
    widths = np.asarray(widths, dtype=float)
    codes = 2 * stages * taps
    if widths.shape != (codes,):
        raise MapleError(f"{widths.size} code widths, expected {codes}")
    if not np.isfinite(widths).all() or (widths < 0).any():
        raise MapleError("code widths must be finite and not negative")
    lsb = float(widths.mean())
    if not lsb > 0:
        raise MapleError("code widths are all zero")

    dnl = widths / lsb - 1
    inl = np.cumsum(dnl)
    half = codes // 2
    stage_bins = widths.reshape(2 * stages, taps)
    return Linearity(
        widths=widths,
        lsb=lsb,
        dnl=dnl,
        inl=inl,
        inl_fit=inl - inl.mean(),
        half_difference=float((widths[:half].sum() - widths[half:].sum()) / lsb),
        stage_bins=stage_bins,
        dnl_sys=float(np.abs(stage_bins - stage_bins.mean(axis=0)).max() / lsb),
    )


def from_wrdata(path, stages, taps):
    """Linearity of the whole periods in a wrdata file of every tap pair."""
    time, differentials, _ = read_taps(path, stages * taps)
    widths, _ = code_widths(tap_crossings(time, differentials), stages * taps)
    return linearity(widths, stages, taps)


def neighbour_shift(loaded, bare, stages, taps, tap=0):
    """DNL change, in LSB, of the codes on either side of both crossings of one tap pair, from the
    bare to the loaded code widths, keyed by code; code k starts at a crossing of tap pair k mod
    (stages x taps)."""
    count = stages * taps
    if not 0 <= tap < count:
        raise MapleError(f"tap pair {tap} is outside 0 to {count - 1}")
    after, before = linearity(loaded, stages, taps).dnl, linearity(bare, stages, taps).dnl
    codes = 2 * count
    neighbours = sorted({(tap - 1) % codes, tap, (tap + count - 1) % codes, (tap + count) % codes})
    return {code: float(after[code] - before[code]) for code in neighbours}


# ------------------------------------------------------------------------------
# Testbench: operating point, transients A and B
# ------------------------------------------------------------------------------
TARGET          = 1.98e-9
SETTLE_PERIODS  = 3
RECORD_PERIODS  = 2.8
CHECK_PERIODS   = 1.5
WHOLE_PERIODS   = 2
TOLERANCE       = 0.03
RUNS            = 4
LOW, HIGH       = 0.3, 0.9
MIN_SWING       = 0.2
HITS_PER_CODE   = 2000
HIT_SEED        = 1
STROBE          = 25e-9


# A run within TOLERANCE of the target is taken as the operating point, because mismatch moves a
# sample's first run by a few percent, and a 2.9 % longer period moved the crossing-time figures
# by under 0.01 LSB at tt (doc/studies/density.rst, section 6.4).
#
# Pair 0 rises about half a period after each whole period from transient A's kick, and a
# quarter period after it from transient B's, so A's record from 3 to 5.8 periods holds two whole
# periods and B's from 3 to 4.5 periods one, while the period stays within 5 % of the target.


class NoFigures(MapleError):
    """A ring that gives no operating point or no clean record there, as against a tool that
    failed; the testbench then prints no figure, so its rows fail."""


@dataclass(frozen=True)
class Transient:
    vctrl: float
    period: float
    swing: float
    crossings: Crossings
    clock_rise: np.ndarray
    clock_fall: np.ndarray


def transient_deck(base, vctrl, settle, record, kick=None):
    """The density deck at vctrl, settling for settle and recording for record seconds, with
    another .ic line where kick is given."""
    text = bench.with_vctrl(base, vctrl)
    text, count = re.subn(r"(?m)^tran \S+ \S+ \S+$",
                          f"tran {bench.MAX_STEP} {(settle + record) * 1e9:.4f}n {settle * 1e9:.4f}n", text)
    if count != 1:
        raise MapleError("the density deck has no single 'tran' line")
    if kick is not None:
        text, count = re.subn(r"(?m)^\.ic .*$", kick, text)
        if count != 1:
            raise MapleError("the density deck has no single '.ic' line")
    return text


def read_transient(path, count, vctrl):
    """Tap crossings, pair 0's period and swing, and CNT_CLK's crossings of VDD/2 in one record."""
    time, differentials, columns = read_taps(path, count, ("v(cnt_clk)", "v(vdd)"))
    rising = wave.rising_crossings(time, differentials[0])
    if len(rising) < 2:
        raise NoFigures(f"Vctrl {vctrl:g} V: {len(rising)} rising crossings of pair 0 in the record, "
                         f"the ring is dead or slower than the record")
    swing = wave.swing(time, differentials[0], time[0], time[-1])
    if swing < MIN_SWING:
        raise NoFigures(f"Vctrl {vctrl:g} V: swing of pair 0 {swing * 1e3:.1f} mV under {MIN_SWING * 1e3:.0f} mV")
    clock = columns["v(cnt_clk)"] - columns["v(vdd)"] / 2
    return Transient(vctrl, float(rising[-1] - rising[0]) / (len(rising) - 1), swing,
                     tap_crossings(time, differentials), wave.rising_crossings(time, clock),
                     wave.falling_crossings(time, clock))


def search(evaluate, first, slope, target=TARGET, tolerance=TOLERANCE, runs=RUNS):
    """Transients from first until one lies within tolerance of the target period, by the
    operating-point search of maple.oppoint. Returns every run, the last one at the operating
    point."""
    try:
        return list(oppoint.search(evaluate, LOW, HIGH, first=first, target=target, tolerance=tolerance, runs=runs,
                                   slope=slope, accept_first=True))
    except oppoint.NotReached as error:
        raise NoFigures(str(error)) from None


def agreement_pct(code_bin, frequency_bin):
    """Code-density bin against the frequency bin, in percent of the latter."""
    if not (code_bin > 0 and frequency_bin > 0):
        raise MapleError("both bins must be positive")
    return 100 * abs(code_bin - frequency_bin) / frequency_bin


def linear_enough(result, dnl_limit, inl_limit):
    """1 when |DNL| and |INL| both stay within the specification's limits, else 0."""
    return int(result.dnl_max <= dnl_limit and result.inl_max <= inl_limit)


@dataclass(frozen=True)
class Result:
    runs: tuple
    crossing: Linearity
    coded: Linearity
    hits: int
    code_bin: float
    check: Transient = None
    note: str = ""

    @property
    def final(self):
        return self.runs[-1]

    @property
    def frequency_bin(self):
        return math.nan if self.check is None else self.check.period / self.crossing.widths.size


def measure(design, corner, deck, folder, check=True, hit_seed=HIT_SEED):
    """The density testbench at one corner: the operating point by search, code density from the
    last run's tap times on the behavioural sampler, and transient B from another kick where
    check is set. deck is the whole ngspice deck, models and cells included."""
    from . import sampler

    count = design.stages * design.taps
    folder = Path(folder)

    def evaluate(vctrl, name="a", kick=None, record=RECORD_PERIODS):
        run = folder / f"{name}_{vctrl:.4f}"
        kit.run_ngspice(transient_deck(deck, vctrl, SETTLE_PERIODS * TARGET, record * TARGET, kick), run)
        try:
            return read_transient(run / "density.dat", count, vctrl)
        finally:
            (run / "density.dat").unlink(missing_ok=True)

    first, slope = design.tuning.at(corner)
    runs = search(evaluate, first, slope)
    final = runs[-1]
    try:
        widths, whole = code_widths(final.crossings, count)
        if whole < WHOLE_PERIODS:
            raise MapleError(f"{whole} whole periods in the record, needs {WHOLE_PERIODS}")
        times = sampler.tap_times(final.crossings, final.clock_rise, final.clock_fall)
    except MapleError as error:
        raise NoFigures(f"Vctrl {final.vctrl:g} V: {error}") from None
    crossing = linearity(widths, design.stages, design.taps)

    counts = sampler.run(times, folder / "sampler", hits=HITS_PER_CODE * 2 * count, seed=hit_seed, strobe=STROBE)
    if counts.bad:
        raise MapleError(f"{counts.bad} of {counts.hits} hits decoded to no code")
    coded = sampler.figures(counts, times.period)

    # a ring that does not start again from B's kick loses only the figures of B
    other, note = None, ""
    if check:
        try:
            other = evaluate(final.vctrl, "b", bench_kick(design), CHECK_PERIODS)
        except NoFigures as error:
            note = f"transient B: {error}"
    return Result(tuple(runs), crossing, coded.linearity, counts.hits, coded.bin, other, note)


def bench_kick(design):
    """Transient B starts from the middle stage's output, kicked the other way."""
    return bench.kick(design, stage=design.stages // 2, rising=False)


def figures(result, dnl_limit, inl_limit):
    found = {
        "vctrl_op_v":        result.final.vctrl,
        "period_ns":         result.final.period * 1e9,
        "runs":              len(result.runs),
        "dnl_max_lsb":       result.coded.dnl_max,
        "inl_max_lsb":       result.coded.inl_max,
        "inl_fit_max_lsb":   result.coded.inl_fit_max,
        "lin_ok":            linear_enough(result.coded, dnl_limit, inl_limit),
        "dnl_sys_lsb":       result.crossing.dnl_sys,
        "dnl_cross_max_lsb": result.crossing.dnl_max,
        "half_diff_lsb":     result.crossing.half_difference,
        "bin_cd_ps":         result.code_bin * 1e12,
    }
    if result.check is not None:
        found["bin_freq_ps"] = result.frequency_bin * 1e12
        found["bin_agree_pct"] = agreement_pct(result.code_bin, result.frequency_bin)
    return found


def runs_table(result):
    lines = [f"{'run':<4} {'vctrl_v':>8} {'period_ns':>10} {'swing_v':>8}"]
    for index, run in enumerate(result.runs, start=1):
        lines.append(f"{'A' + str(index):<4} {run.vctrl:8.4f} {run.period * 1e9:10.4f} {run.swing:8.3f}")
    if result.check is not None:
        lines.append(f"{'B':<4} {result.check.vctrl:8.4f} {result.check.period * 1e9:10.4f} {result.check.swing:8.3f}")
    if result.note:
        lines.append(result.note)
    return lines


# ------------------------------------------------------------------------------
# Monte Carlo summary
# ------------------------------------------------------------------------------
def sample_yield(flags):
    """Share of samples that pass, from their lin_ok flags."""
    flags = list(flags)
    if not flags:
        raise MapleError("no samples")
    if any(flag not in (0, 1) for flag in flags):
        raise MapleError("lin_ok flags must be 0 or 1")
    return sum(flags) / len(flags)


def histogram(values, width=0.1):
    """Counts of values in bins of width from zero, as (low, high, count) rows up to the largest."""
    values = np.asarray(values, dtype=float)
    if not values.size or not np.isfinite(values).all() or (values < 0).any():
        raise MapleError("histogram values must be finite and not negative")
    edges = np.arange(0, math.floor(values.max() / width) + 2) * width
    counts, _ = np.histogram(values, edges)
    return [(float(low), float(high), int(count)) for low, high, count in zip(edges, edges[1:], counts)]
