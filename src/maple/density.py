# ------------------------------------------------------------------------------
# density.py: tap crossings, code widths, DNL and INL
# ------------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from . import MapleError, wave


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
