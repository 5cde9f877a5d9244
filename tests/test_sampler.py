# ------------------------------------------------------------------------------
# test_sampler.py: Verilog ring model and code-density sampler
# ------------------------------------------------------------------------------
import os
import shutil
from dataclasses import replace

import numpy as np
import pytest

from maple import MapleError, density, sampler

from synthetic import CODES, LSB, events, tap_waves

PS = 1e-12
CNT_DELAY = 30e-12


def widths_with(changes):
    widths = np.full(CODES, LSB)
    for code, lsb in changes.items():
        widths[code] += lsb * LSB
    return widths


def taps_of(widths, cnt_delay=CNT_DELAY):
    """Tap times of a ring with the given code widths; CNT_CLK follows tap pair 0 by cnt_delay."""
    found, period = events(widths)
    rise, fall = np.zeros(CODES // 2), np.zeros(CODES // 2)
    for start, tap, rising in found:
        (rise if rising else fall)[tap] = start
    return sampler.TapTimes(period, rise, fall, cnt_delay, fall[0] + cnt_delay)


def full_codes(taps, times):
    """88 x period index plus fine code of the model at each time, on its femtosecond grid."""
    starts = sampler.femtoseconds(sampler.code_table(taps).starts)
    times, period = sampler.femtoseconds(times), sampler.femtoseconds(taps.period)
    return CODES * (times // period) + np.searchsorted(starts, times % period, side="right") - 1


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return sampler.compile_bench(tmp_path_factory.mktemp("sampler"))


def sample(compiled, folder, taps, times, strobe=25e-9, table=None):
    """Counts and the trace (time in s, fine, rises, falls, full) of one run at the given hits."""
    taps_path = sampler.write_tap_file(folder / "maple_ring.taps", taps)
    hits_path = sampler.write_hit_file(folder / "hits.txt", times)
    table_path = None if table is None else sampler.write_tap_file(folder / "table.taps", table)
    out = sampler.simulate(compiled, taps_path, hits_path, folder / "counts.txt", strobe, table_path,
                           folder / "trace.txt")
    trace = np.loadtxt(folder / "trace.txt", ndmin=2)
    return sampler.read_out_file(out, len(times)), trace


# ------------------------------------------------------------------------------
# Code density
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("changes, worst", [
    ({5: 0.6, 40: -0.4, 17: 0.3, 61: -0.2}, 5),
    ({5: 0.4, 40: -0.6, 17: 0.3, 61: -0.2}, 40),
])
def test_dnl_matches_the_widths(changes, worst, tmp_path):
    widths = widths_with(changes)
    taps = taps_of(widths)
    hits = 88000
    counts = sampler.run(taps, tmp_path, hits=hits, strobe=25e-9)
    assert counts.hits == hits and counts.bad == 0
    found = sampler.figures(counts, taps.period)
    exact = density.linearity(widths, 11, 4)

    # Counting noise of code k is sqrt(N p_k), p_k <= 1.6 / 88, against a mean count of N / 88;
    # 5 sigma of it is the tolerance in LSB.
    tolerance = 5 * np.sqrt(hits * 1.6 / CODES) / (hits / CODES)
    assert tolerance < 0.21
    assert np.abs(found.linearity.dnl - exact.dnl).max() < tolerance
    assert int(np.abs(exact.dnl).argmax()) == worst
    assert int(np.abs(found.linearity.dnl).argmax()) == worst
    assert found.linearity.dnl_max == pytest.approx(exact.dnl_max, abs=tolerance)

    # INL error of code k is the counting noise of codes 0 to k together, at most sqrt(N / 4)
    assert np.abs(found.linearity.inl - exact.inl).max() < 5 * np.sqrt(hits / 4) / (hits / CODES)


@pytest.mark.parametrize("changes", [{}, {5: 0.6, 40: -0.4, 17: 0.3, 61: -0.2}])
def test_model_counts_match_python_exactly(changes, compiled, tmp_path):
    # histogram and code sum of the Verilog decode against the same hits decoded in Python, and
    # the bin against period / 88
    taps = taps_of(widths_with(changes))
    times = sampler.hit_times(taps.period, 10 * taps.period, 20000, seed=4)
    times = np.round(times / PS, 3) * PS
    strobe = 25e-9
    counts, _ = sample(compiled, tmp_path, taps, times, strobe)

    starts, stops = full_codes(taps, times), full_codes(taps, times + strobe)
    assert counts.bad == 0
    assert (counts.histogram == np.bincount(starts % CODES, minlength=CODES)).all()
    assert counts.code_sum == (stops - starts).sum()

    # Every whole period holds 88 codes, so the mean code of hits spread uniformly over whole
    # periods is strobe x 88 / period. Its standard error is the spread of stop - start over the
    # root of the count, and 5 of them set the relative tolerance.
    found = sampler.figures(counts, taps.period)
    spread = (stops - starts).std()
    tolerance = 5 * spread / np.sqrt(counts.hits) / found.mean_code
    assert 0 < spread < 1.5
    assert found.bin == pytest.approx(taps.period / CODES, rel=tolerance)
    assert found.mean_code == pytest.approx(strobe * CODES / taps.period, rel=tolerance)


def test_python_and_verilog_decode_agree(compiled, tmp_path):
    # random hits and one on every crossing of the second period, which counts as passed
    taps = taps_of(widths_with({3: 0.5, 4: -0.5, 50: 0.3, 70: -0.3}))
    table = sampler.code_table(taps)
    random = np.round(sampler.hit_times(0, 4 * taps.period, 400, seed=7) / PS, 3) * PS
    times = np.sort(np.concatenate([random, taps.period + table.starts]))
    _, trace = sample(compiled, tmp_path, taps, times)
    python = [sampler.decode(table, state) for state in sampler.model_states(taps, times)]
    assert trace[:len(times), 1].astype(int).tolist() == python
    assert [python[index] for index in np.searchsorted(times, taps.period + table.starts)] == list(range(CODES))


def test_full_codes_step_by_one_at_pair_0_and_both_counter_edges(compiled, tmp_path):
    taps = taps_of(widths_with({}))
    table = sampler.code_table(taps)
    marks = {"pair 0 rises": 0.0, "pair 0 falls": taps.fall[0], "CNT_CLK rises": taps.cnt_rise,
              "CNT_CLK falls": taps.cnt_fall, "code 22": table.starts[22], "code 66": table.starts[66]}
    # a sweep of 34 hits over 50 ps around each event in three periods; the sweeps overlap, so
    # each is set 0.1 ps off the one before
    offsets = np.arange(-24.9, 25, 1.5) * PS
    windows = [(name, cycle * taps.period + at + offsets + 0.1 * number * PS)
               for number, (name, at) in enumerate(marks.items()) for cycle in (1, 2, 3)]
    unsorted = np.concatenate([window for _, window in windows])
    order = np.argsort(unsorted, kind="stable")
    times = unsorted[order]
    counts, trace = sample(compiled, tmp_path, taps, times)
    assert counts.bad == 0

    starts = trace[:len(times)]
    assert starts[:, 0] * PS == pytest.approx(times, abs=1e-18)
    assert (starts[:, 4].astype(int) == full_codes(taps, times)).all()
    rows = np.empty_like(starts)
    rows[order] = starts
    rows = rows.reshape(len(windows), len(offsets), 5)
    for (name, _), window in zip(windows, rows):
        assert set(np.diff(window[:, 4]).astype(int)) == {0, 1}, name
        if name.startswith("CNT_CLK"):
            assert np.diff(window[:, 2 if "rises" in name else 3]).sum() == 1, name


# ------------------------------------------------------------------------------
# Bad states and refused tap times
# ------------------------------------------------------------------------------
def test_bubbles_are_counted_bad(compiled, tmp_path):
    # the table's pairs 5 and 6 cross in the other order, so code 5 of the model is in no entry
    taps = taps_of(widths_with({}))
    table_taps = replace(taps, fall=taps.fall.copy())
    table_taps.fall[[5, 6]] = taps.fall[[6, 5]]
    inside = taps.period + 5.5 * LSB + np.array([-5, 0, 5]) * PS
    elsewhere = taps.period + np.array([20.5, 30.5, 60.5, 70.5]) * LSB
    times = np.sort(np.concatenate([inside, elsewhere]))
    counts, trace = sample(compiled, tmp_path, taps, times, strobe=3 * taps.period, table=table_taps)
    assert counts.bad == len(inside)
    assert counts.histogram.sum() == len(elsewhere)
    assert (trace[:len(times), 1] < 0).sum() == len(inside)

    table = sampler.code_table(table_taps)
    python = [sampler.decode(table, state) for state in sampler.model_states(taps, times)]
    assert [code is None for code in python] == [time in inside for time in times]


@pytest.mark.parametrize("pair", [7, 30])
def test_swapped_pair_is_refused(pair, compiled, tmp_path):
    taps = taps_of(widths_with({}))
    swapped = replace(taps, rise=taps.fall.copy(), fall=taps.rise.copy())
    swapped.rise[:pair], swapped.fall[:pair] = taps.rise[:pair], taps.fall[:pair]
    swapped.rise[pair + 1:], swapped.fall[pair + 1:] = taps.rise[pair + 1:], taps.fall[pair + 1:]
    with pytest.raises(MapleError, match=f"tap pair {pair} is more than a quarter period"):
        sampler.code_table(swapped)

    (tmp_path / "swapped.taps").write_text("\n".join(sampler.tap_lines(swapped)) + "\n")
    sampler.write_hit_file(tmp_path / "hits.txt", [3e-9])
    with pytest.raises(MapleError, match=f"pair {pair} is more than a quarter period"):
        sampler.simulate(compiled, tmp_path / "swapped.taps", tmp_path / "hits.txt", tmp_path / "out.txt", 25e-9)
    assert not (tmp_path / "out.txt").exists()


@pytest.mark.parametrize("shift, refused", [(0.249, False), (0.251, True), (-0.249, False), (-0.251, True)])
def test_quarter_period_limit(shift, refused):
    taps = taps_of(widths_with({}))
    moved = replace(taps, rise=taps.rise.copy())
    moved.rise[20] = (moved.rise[20] + shift * taps.period) % taps.period
    if refused:
        with pytest.raises(MapleError, match="tap pair 20"):
            sampler.code_table(moved)
    else:
        sampler.code_table(moved)


@pytest.mark.parametrize("edge, at, refused", [
    ("cnt_rise", 22 * LSB - 1e-13, False), ("cnt_rise", 22 * LSB + 1e-13, True),
    ("cnt_rise", 66 * LSB + 1e-13, False), ("cnt_rise", 66 * LSB - 1e-13, True),
    ("cnt_fall", 22 * LSB + 1e-13, False), ("cnt_fall", 22 * LSB - 1e-13, True),
    ("cnt_fall", 66 * LSB - 1e-13, False), ("cnt_fall", 66 * LSB + 1e-13, True),
])
def test_counter_clock_limits(edge, at, refused, compiled, tmp_path):
    taps = replace(taps_of(widths_with({})), **{edge: at})
    (tmp_path / "cnt.taps").write_text("\n".join(sampler.tap_lines(taps)) + "\n")
    sampler.write_hit_file(tmp_path / "hits.txt", [3e-9])
    run = lambda: sampler.simulate(compiled, tmp_path / "cnt.taps", tmp_path / "hits.txt", tmp_path / "out.txt", 25e-9)
    if refused:
        with pytest.raises(MapleError, match="CNT_CLK"):
            sampler.code_table(taps)
        with pytest.raises(MapleError, match="CNT_CLK"):
            run()
    else:
        sampler.code_table(taps)
        run()


# ------------------------------------------------------------------------------
# Tap times from crossings
# ------------------------------------------------------------------------------
def crossings_and_clock(widths, periods=3):
    time, waves = tap_waves(widths, periods=periods)
    crossings = density.tap_crossings(time, waves)
    starts = crossings.times[(crossings.taps == 0) & crossings.rising]
    half = crossings.times[(crossings.taps == 0) & ~crossings.rising]
    return crossings, starts + CNT_DELAY, half + CNT_DELAY


def test_tap_times_from_crossings():
    widths = widths_with({5: 0.3, 6: -0.3})
    expected = taps_of(widths)
    found = sampler.tap_times(*crossings_and_clock(widths))
    assert found.period == pytest.approx(expected.period, abs=1e-16)
    assert found.rise == pytest.approx(expected.rise, abs=1e-16)
    assert found.fall == pytest.approx(expected.fall, abs=1e-16)
    assert (found.cnt_rise, found.cnt_fall) == pytest.approx((expected.cnt_rise, expected.cnt_fall), abs=1e-16)


def test_tap_times_refuse_bad_records():
    widths = widths_with({})
    crossings, rising, falling = crossings_and_clock(widths)
    first = crossings.times[(crossings.taps == 0) & crossings.rising][0]
    with pytest.raises(MapleError, match="0 whole periods"):
        keep = crossings.times < first + 0.5e-9
        sampler.tap_times(density.Crossings(crossings.times[keep], crossings.taps[keep], crossings.rising[keep]),
                          rising, falling)
    with pytest.raises(MapleError, match="tap pair 9 has 0 falling"):
        drop = np.flatnonzero((crossings.taps == 9) & ~crossings.rising & (crossings.times > first))[0]
        keep = np.arange(len(crossings.times)) != drop
        sampler.tap_times(density.Crossings(crossings.times[keep], crossings.taps[keep], crossings.rising[keep]),
                          rising, falling)
    with pytest.raises(MapleError, match="CNT_CLK rises 2 times"):
        sampler.tap_times(crossings, np.sort(np.append(rising, rising[1] + 0.2e-9)), falling)
    with pytest.raises(MapleError, match="CNT_CLK falls 0 times"):
        sampler.tap_times(crossings, rising, falling[2:])

    # a ring of 45 pairs, one more than the model has
    with pytest.raises(MapleError, match="tap pair 44 crosses, but the model has 44 pairs"):
        extra = crossings.taps == 43
        sampler.tap_times(density.Crossings(np.append(crossings.times, crossings.times[extra] + 1e-12),
                                            np.append(crossings.taps, np.full(extra.sum(), 44)),
                                            np.append(crossings.rising, crossings.rising[extra])), rising, falling)

    # pair 12 with its senses swapped in every period
    flipped = crossings.rising.copy()
    flipped[crossings.taps == 12] = ~flipped[crossings.taps == 12]
    with pytest.raises(MapleError, match="tap pair 12 is more than a quarter period"):
        sampler.tap_times(density.Crossings(crossings.times, crossings.taps, flipped), rising, falling)


# ------------------------------------------------------------------------------
# Files and tools
# ------------------------------------------------------------------------------
def test_tap_file_round_trip(tmp_path):
    taps = taps_of(widths_with({5: 0.3, 6: -0.3}))
    found = sampler.read_tap_file(sampler.write_tap_file(tmp_path / "ring.taps", taps))
    assert found.rise == pytest.approx(taps.rise, abs=1e-15)
    assert found.cnt_fall == pytest.approx(taps.cnt_fall, abs=1e-15)
    assert not (tmp_path / "ring.taps.tmp").exists()


GARBLED_TAPS = [
    (lambda lines: lines[:-1], "lines|ends before"),
    (lambda lines: [lines[0].replace("period", "periods")] + lines[1:], "period"),
    (lambda lines: lines[:5] + [lines[5].replace(".", "x", 1)] + lines[6:], ":6: |pair 4"),
    (lambda lines: lines[:5] + [lines[6], lines[5]] + lines[7:], ":6: |pair 4"),
    (lambda lines: lines[:3] + [lines[3] + " 7"] + lines[4:], ":4: |pair 2"),
    (lambda lines: lines[:3] + ["pair 2 2000.000 45.000"] + lines[4:], "outside|:4: "),
    (lambda lines: lines[:-1] + ["cnt 30.000"], "cnt"),
    (lambda lines: lines + ["pair 44 1.000 2.000"], "lines|after the cnt"),
    (lambda lines: [], "empty"),
]


@pytest.mark.parametrize("edit, message", GARBLED_TAPS)
def test_garbled_tap_file_fails(edit, message, compiled, tmp_path):
    lines = edit(sampler.tap_lines(taps_of(widths_with({}))))
    path = tmp_path / "bad.taps"
    path.write_text("".join(line + "\n" for line in lines))
    with pytest.raises(MapleError, match=message):
        sampler.read_tap_file(path)
    sampler.write_hit_file(tmp_path / "hits.txt", [3e-9])
    with pytest.raises(MapleError, match="vvp failed: FATAL"):
        sampler.simulate(compiled, path, tmp_path / "hits.txt", tmp_path / "out.txt", 25e-9)
    assert not (tmp_path / "out.txt").exists()


def test_missing_files_fail(compiled, tmp_path):
    sampler.write_tap_file(tmp_path / "ring.taps", taps_of(widths_with({})))
    sampler.write_hit_file(tmp_path / "hits.txt", [3e-9])
    for reader in (sampler.read_tap_file, sampler.read_hit_file, sampler.read_out_file):
        with pytest.raises(MapleError, match="missing"):
            reader(tmp_path / "absent")
    with pytest.raises(MapleError, match="cannot open the tap-delay file"):
        sampler.simulate(compiled, tmp_path / "absent", tmp_path / "hits.txt", tmp_path / "out.txt", 25e-9)
    with pytest.raises(MapleError, match="cannot open the hits file"):
        sampler.simulate(compiled, tmp_path / "ring.taps", tmp_path / "absent", tmp_path / "out.txt", 25e-9)


@pytest.mark.parametrize("text, message", [
    ("count 3\n2000.000\n2100.000\n", "2 hits"),
    ("count 2\n2000.000\n2100.000\n2200.000\n", "3 hits|more hits"),
    ("count 2\n2000.000\n21x0.000\n", ":3: expected one time"),
    ("count 2\n2100.000\n2000.000\n", "ascending|time falls"),
    ("count 2\n2000.000 1.0\n2100.000\n", ":2: expected one time"),
    ("hits 2\n2000.000\n2100.000\n", ":1: expected count"),
    ("count 2\n2000.000\n-5.000\n", "not negative|:3: expected one time"),
])
def test_garbled_hit_file_fails(text, message, compiled, tmp_path):
    path = tmp_path / "hits.txt"
    path.write_text(text)
    with pytest.raises(MapleError, match=message):
        sampler.read_hit_file(path)
    sampler.write_tap_file(tmp_path / "ring.taps", taps_of(widths_with({})))
    with pytest.raises(MapleError, match="vvp failed: FATAL.*" + f"({message})"):
        sampler.simulate(compiled, tmp_path / "ring.taps", path, tmp_path / "out.txt", 25e-9)


def counts_text(histogram, hits=None, bad=0):
    hits = sum(histogram) + bad if hits is None else hits
    lines = [f"hits {hits}", f"bad {bad}", "strobe_ps 25000.000", "code_sum 1111"]
    return "\n".join(lines + [f"code {code} {count}" for code, count in enumerate(histogram)]) + "\n"


@pytest.mark.parametrize("text, message", [
    (counts_text([1] * 88, hits=89), "do not add up"),
    (counts_text([1] * 88, hits=87), "do not add up"),
    (counts_text([1] * 87), "lines"),
    (counts_text([1] * 88).replace("code 7 1", "code 7 x"), ":12: not a number"),
    (counts_text([1] * 88).replace("code 7 1", "code 8 1"), ":12: code 8"),
    (counts_text([1] * 88).replace("bad 0", "bad"), ":2: expected bad"),
    (counts_text([1] * 88)[:-1], "cut off"),
])
def test_garbled_out_file_fails(text, message, tmp_path):
    path = tmp_path / "counts.txt"
    path.write_text(text)
    with pytest.raises(MapleError, match=message):
        sampler.read_out_file(path)


def test_out_file_must_hold_the_hits_sent(tmp_path):
    path = tmp_path / "counts.txt"
    path.write_text(counts_text([1] * 88, bad=2))
    assert sampler.read_out_file(path, 90).bad == 2
    with pytest.raises(MapleError, match="90 hits, 91 were sent"):
        sampler.read_out_file(path, 91)


def test_missing_tools_fail(tmp_path, monkeypatch):
    iverilog = shutil.which("iverilog")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MapleError, match="iverilog is not on PATH"):
        sampler.run(taps_of(widths_with({})), tmp_path / "run", hits=10)

    # iverilog alone: the compile passes and the run fails
    os.symlink(iverilog, tmp_path / "iverilog")
    with pytest.raises(MapleError, match="vvp is not on PATH"):
        sampler.run(taps_of(widths_with({})), tmp_path / "run", hits=10)


def test_seeds():
    same = sampler.hit_times(1e-9, 2e-9, 1000, seed=1), sampler.hit_times(1e-9, 2e-9, 1000, seed=1)
    other = sampler.hit_times(1e-9, 2e-9, 1000, seed=2)
    assert (same[0] == same[1]).all()
    assert not np.isin(other, same[0]).any()
    assert (np.diff(same[0]) >= 0).all() and same[0].min() >= 1e-9 and same[0].max() < 3e-9
