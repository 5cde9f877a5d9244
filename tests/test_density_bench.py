# ------------------------------------------------------------------------------
# test_density_bench.py: operating-point search and figures of the density testbench
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from maple import MapleError, bench, density, kit
from maple import design as design_file

from synthetic import CODES, COUNT, LSB, STAGES, TAPS, events, tap_waves, trapezoid

LIMITS = Path(__file__).resolve().parent.parent / kit.LIMITS


def limit(row):
    return kit.limit(row, limits=LIMITS)


def widths_with(changes):
    widths = np.full(CODES, LSB)
    for code, lsb in changes.items():
        widths[code] += lsb * LSB
    return widths


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def design():
    return design_file.load(Path(__file__).resolve().parent.parent / "design" / "maple_ring.yaml")


def test_deck_takes_vctrl_lengths_and_kick(design):
    base = bench.density(design)
    text = density.transient_deck(base, 0.5123, 5.94e-9, 6.138e-9)
    assert ".param vctrl=0.5123" in text.splitlines()
    assert "tran 5p 12.0780n 5.9400n" in text.splitlines()
    assert ".ic v(tp0)={vdd} v(tn0)={vdd-0.3}" in text.splitlines()
    other = density.transient_deck(base, 0.5, 5.94e-9, 4.158e-9, density.bench_kick(design))
    assert ".ic v(tn20)={vdd} v(tp20)={vdd-0.3}" in other.splitlines()
    assert ".ic v(tp0)={vdd} v(tn0)={vdd-0.3}" not in other


@pytest.mark.parametrize("drop", [".param vctrl=", "tran 5p", ".ic "])
def test_deck_without_a_line_fails(design, drop):
    base = "\n".join(line for line in bench.density(design).splitlines() if not line.startswith(drop))
    with pytest.raises(MapleError):
        density.transient_deck(base, 0.5, 6e-9, 6e-9, density.bench_kick(design))


def signoff_root(tmp_path, benches=("density",)):
    root = Path(__file__).resolve().parent.parent
    copy = tmp_path / "root"
    for name in ("design/maple_ring.yaml", kit.LIMITS, *(f"benches/{bench_name}.sp" for bench_name in benches)):
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        (copy / name).write_text((root / name).read_text())
    return copy


SIGNOFF = {"SIGNOFF_DIR": "/runs/x", "SIGNOFF_HEADER": "/kit/header.spice", "SIGNOFF_NETLIST": "/runs/cells.spice",
           "SIGNOFF_CORNER": "ss_1v08"}


def test_signoff_deck_takes_signoff_models_and_cells(tmp_path, monkeypatch, design):
    for name, value in SIGNOFF.items():
        monkeypatch.setenv(name, value)
    folder, corner, found, deck = bench.signoff_deck(signoff_root(tmp_path), "density")
    assert folder == Path("/runs/x") and corner == "ss_1v08" and found.stages == design.stages
    lines = deck.splitlines()
    own = bench.density(design).splitlines()
    assert lines[:4] == own[:2] + [".include /kit/header.spice", ".include /runs/cells.spice"]
    assert [line for line in lines if line.startswith((".include", ".param vdd"))] == lines[2:4]
    assert lines[4:] == [line for line in own[2:] if not line.startswith((".include", ".param vdd"))]


def test_signoff_deck_refuses_missing_input(tmp_path, monkeypatch):
    for name, value in SIGNOFF.items():
        monkeypatch.setenv(name, value)
    root = signoff_root(tmp_path, benches=())
    with pytest.raises(MapleError, match="benches/density.sp is missing"):
        bench.signoff_deck(root, "density")
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(MapleError, match="SIGNOFF_HEADER not set"):
        bench.signoff_deck(root, "density")


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------
class Ring:
    """Period falling exponentially with Vctrl, 1.98 ns at vctrl0, with a true slope that may
    differ from the one the search is given."""

    def __init__(self, vctrl0, slope):
        self.vctrl0, self.slope, self.seen = vctrl0, slope, []

    def __call__(self, vctrl):
        self.seen.append(vctrl)
        period = 1.98e-9 * math.exp(self.slope * (vctrl - self.vctrl0))
        return density.Transient(vctrl, period, 1.0, None, np.array([]), np.array([]))


def test_just_inside_tolerance_is_the_last_run():
    ring = Ring(0.5, -4.0)
    first = 0.5 - math.log(1 + 0.99 * density.TOLERANCE) / 4.0
    found = density.search(ring, first, -4.0)
    assert len(found) == 1 and ring.seen == [first]


@pytest.mark.parametrize("sense", [1, -1])
def test_just_outside_tolerance_takes_a_newton_step(sense):
    ring = Ring(0.5, -4.0)
    first = 0.5 - math.log(1 + sense * 1.01 * density.TOLERANCE) / 4.0
    found = density.search(ring, first, -4.0)
    assert len(found) == 2
    assert found[-1].period == pytest.approx(1.98e-9, rel=1e-9)


def test_wrong_slope_takes_a_secant_step():
    ring = Ring(0.6, -2.0)
    found = density.search(ring, 0.5, -6.0)
    assert 3 <= len(found) <= density.RUNS
    assert abs(found[-1].period / 1.98e-9 - 1) <= density.TOLERANCE


def test_unreachable_period_fails():
    with pytest.raises(MapleError, match="not reached|no period"):
        density.search(Ring(1.5, -4.0), 0.8, -4.0)


def test_run_count_is_limited():
    with pytest.raises(MapleError, match="after 2 runs"):
        density.search(Ring(0.6, -1.0), 0.3, -20.0, runs=2)


@pytest.mark.parametrize("first, slope", [(0.25, -4.0), (0.95, -4.0), (0.5, 0.0), (0.5, 2.0)])
def test_bad_start_fails(first, slope):
    with pytest.raises(MapleError):
        density.search(Ring(0.5, -4.0), first, slope)


# ------------------------------------------------------------------------------
# Limits of the figures
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("code_bin, frequency_bin, expected", [(22.5, 22.275, 1.0101), (22.5, 22.725, 0.9901)])
def test_agreement_in_both_orders(code_bin, frequency_bin, expected):
    assert density.agreement_pct(code_bin, frequency_bin) == pytest.approx(expected, rel=1e-3)


def test_agreement_just_either_side_of_the_limit():
    agree = limit("bin_agree")
    assert density.agreement_pct(22.5 * (1 + 0.0099), 22.5) < agree
    assert density.agreement_pct(22.5 * (1 + 0.0101), 22.5) > agree
    assert density.agreement_pct(22.5 * (1 - 0.0101), 22.5) > agree


@pytest.mark.parametrize("code_bin, frequency_bin", [(0.0, 22.5), (22.5, 0.0), (-1.0, 22.5), (math.nan, 22.5)])
def test_agreement_refuses_bad_bins(code_bin, frequency_bin):
    with pytest.raises(MapleError):
        density.agreement_pct(code_bin, frequency_bin)


@pytest.mark.parametrize("dnl, inl, expected", [
    (0.59, 0.0, 1), (0.61, 0.0, 0), (-0.61, 0.0, 0),
    (0.0, 1.49, 1), (0.0, 1.51, 0), (0.0, -1.51, 0),
])
def test_linear_enough_just_either_side_of_each_limit(dnl, inl, expected):
    # a DNL step at code 5, taken back at code 80, and an INL built up over codes 10 to 40
    changes = {5: dnl, 80: -dnl}
    if inl:
        step = inl / 30
        for code in range(10, 40):
            changes[code] = changes.get(code, 0) + step
        for code in range(45, 75):
            changes[code] = changes.get(code, 0) - step
    result = density.linearity(widths_with(changes), STAGES, TAPS)
    assert result.dnl_max == pytest.approx(max(abs(dnl), abs(inl) / 30), abs=1e-9)
    assert result.inl_max == pytest.approx(max(abs(dnl), abs(inl)), abs=1e-9)
    assert density.linear_enough(result, limit("dnl"), limit("inl")) == expected


@pytest.mark.parametrize("shift, caught", [(0.09, False), (0.11, True)])
def test_systematic_dnl_of_one_shifted_crossing(shift, caught):
    # one crossing of stage 4 comes shift LSB late, so one bin widens and the next narrows; the
    # mean of its tap position over the 22 half stages takes 1/22 of the change
    widths = widths_with({4 * TAPS + 1: shift, 4 * TAPS + 2: -shift})
    time, waves = tap_waves(widths, periods=3)
    found, _ = density.code_widths(density.tap_crossings(time, waves), COUNT)
    result = density.linearity(found, STAGES, TAPS)
    assert result.dnl_sys == pytest.approx(shift * 21 / 22, abs=1e-4)
    assert (result.dnl_sys > limit("dnl_sys")) == caught


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
def write_record(path, widths, periods=3, vdd=1.2, clock_delay=30e-12, columns=None):
    time, waves = tap_waves(widths, periods=periods)
    found, period = events(widths)
    offset = 0.3e-9
    clock = trapezoid(time, period, offset + clock_delay, offset + period / 2 + clock_delay, 0.0, vdd, 20e-12)
    names = [f"v(t{polarity}{index})" for index in range(COUNT) for polarity in "pn"]
    data = [time]
    for vd in waves:
        data += [0.6 + vd / 2, 0.6 - vd / 2]
    names, data = ["time"] + names + ["v(cnt_clk)", "v(vdd)"], data + [clock, np.full_like(time, vdd)]
    if columns is not None:
        names, data = names[:columns], data[:columns]
    rows = np.column_stack(data)
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return period


def test_record_gives_period_crossings_and_clock(tmp_path):
    widths = widths_with({7: 0.2, 8: -0.2})
    period = write_record(tmp_path / "density.dat", widths)
    found = density.read_transient(tmp_path / "density.dat", COUNT, 0.5)
    assert found.period == pytest.approx(period, rel=1e-9)
    assert len(found.clock_rise) >= 3 and len(found.clock_fall) >= 3
    first = found.crossings.times[(found.crossings.taps == 0) & found.crossings.rising][0]
    rise = found.clock_rise[found.clock_rise > first][0]
    assert rise - first == pytest.approx(30e-12, abs=1e-15)


def test_record_without_clock_fails(tmp_path):
    write_record(tmp_path / "density.dat", widths_with({}), columns=1 + 2 * COUNT)
    with pytest.raises(MapleError, match="v\\(cnt_clk\\)"):
        density.read_transient(tmp_path / "density.dat", COUNT, 0.5)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(MapleError, match="missing"):
        density.read_transient(tmp_path / "none.dat", COUNT, 0.5)
    write_record(tmp_path / "density.dat", widths_with({}))
    lines = (tmp_path / "density.dat").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "density.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MapleError, match="not a number"):
        density.read_transient(tmp_path / "density.dat", COUNT, 0.5)


def write_dead_record(path):
    """A record of the usual columns in which every tap sits at 0.6 V."""
    write_record(path, widths_with({}), periods=3)
    text = path.read_text().splitlines()
    names = text[0].split()
    rows = [line.split() for line in text[1:]]
    for row in rows:
        for index, name in enumerate(names):
            if name.startswith("v(t"):
                row[index] = "6.0e-01"
    path.write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")


def test_dead_record_fails(tmp_path):
    write_dead_record(tmp_path / "density.dat")
    with pytest.raises(MapleError, match="rising crossings"):
        density.read_transient(tmp_path / "density.dat", COUNT, 0.5)


# ------------------------------------------------------------------------------
# Monte Carlo summary
# ------------------------------------------------------------------------------
def test_yield_just_either_side_of_the_limit():
    least = kit.limit("lin_yield", "min", limits=LIMITS)
    assert density.sample_yield([1] * 38 + [0] * 2) >= least
    assert density.sample_yield([1] * 37 + [0] * 3) < least
    assert density.sample_yield([0] * 3 + [1] * 37) == density.sample_yield([1] * 37 + [0] * 3)


@pytest.mark.parametrize("flags", [[], [1, 2], [1, 0.5], [1, -1]])
def test_yield_refuses_bad_flags(flags):
    with pytest.raises(MapleError):
        density.sample_yield(flags)


def test_histogram_counts_and_edges():
    rows = density.histogram([0.05, 0.42, 0.38, 0.41, 0.61])
    assert [count for _, _, count in rows] == [1, 0, 0, 1, 2, 0, 1]
    assert rows[-1][:2] == pytest.approx((0.6, 0.7))


@pytest.mark.parametrize("values", [[], [0.1, math.nan], [-0.1, 0.2]])
def test_histogram_refuses_bad_values(values):
    with pytest.raises(MapleError):
        density.histogram(values)


@pytest.mark.parametrize("arguments, words", [
    (["--runs", "0"], "at least 1"),
    (["--seed", "0"], "at least 1"),
    (["--vdd", "1.08x"], "bad unit"),
    (["--vdd", "1.1"], "no corner"),
    (["--process", "zz"], "no corner"),
    (["--seed", "2147483640", "--runs", "40"], "over ngspice"),
])
def test_mc_refuses_bad_input(capsys, arguments, words):
    from maple import cli
    assert cli.main(["mc", "ring", *arguments]) == 1
    out, err = capsys.readouterr()
    assert err.count("\n") == 1 and words in err


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def run_command(environment):
    import os
    import subprocess
    import sys
    root = Path(__file__).resolve().parent.parent
    clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(root / "benches" / "density_run.py")], capture_output=True,
                          text=True, env={**clean, **environment})


def test_command_outside_signoff_fails():
    done = run_command({})
    assert done.returncode == 1 and done.stdout == ""
    assert len(done.stderr.splitlines()) == 1 and "not set" in done.stderr


def test_command_without_a_corner_fails(tmp_path):
    done = run_command({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice"})
    assert done.returncode == 1
    assert done.stderr.splitlines() == ["density_run: SIGNOFF_CORNER not set; signoff runs this command"]


def test_dead_ring_is_no_figures_not_a_tool_error(tmp_path):
    write_dead_record(tmp_path / "density.dat")
    with pytest.raises(density.NoFigures):
        density.read_transient(tmp_path / "density.dat", COUNT, 0.5)
    (tmp_path / "density.dat").write_text("time v(tp0)\n0 x\n")
    with pytest.raises(MapleError) as caught:
        density.read_transient(tmp_path / "density.dat", COUNT, 0.5)
    assert not isinstance(caught.value, density.NoFigures)


def test_search_without_an_operating_point_is_no_figures():
    with pytest.raises(density.NoFigures):
        density.search(Ring(1.5, -4.0), 0.8, -4.0)
    with pytest.raises(density.NoFigures):
        density.search(Ring(0.6, -1.0), 0.3, -20.0, runs=2)
    def flat(vctrl):
        return density.Transient(vctrl, 2.5e-9, 1.0, None, np.array([]), np.array([]))
    with pytest.raises(density.NoFigures, match="alike"):
        density.search(flat, 0.5, -4.0)
