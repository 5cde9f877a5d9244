# ------------------------------------------------------------------------------
# test_supply.py: supply testbench, its search and its second source
# ------------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
import yaml

from maple import MapleError, bench, cli, design, kit, netlist, oppoint, supply, tune

ROOT = Path(__file__).resolve().parents[1]
DESIGN = design.load(ROOT / "design" / "maple_ring.yaml")
STEP = 5e-12
FEED = "i(v.xdut.vcnt)"


# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------
def record(path, period=2e-9, cycles=6.3, swing=0.6, current=None, buffer=None):
    """A sine TP0-TN0 with its first rising crossing at 0.25 periods, and the chosen currents."""
    time = np.arange(0, cycles * period, STEP)
    vd = swing / 2 * np.sin(2 * np.pi * (time / period - 0.25))
    current = np.full_like(time, 3e-3) if current is None else current(time)
    columns = {"time": time, "v(tp0)": 0.8 + vd / 2, "v(tn0)": 0.8 - vd / 2, "v(cnt_clk)": np.zeros_like(time),
               "i(vsup)": -current}
    if buffer is not None:
        columns[FEED] = buffer(time)
    names = list(columns)
    rows = [" ".join(f"{name:>16}" for name in names)]
    rows += [" ".join(f"{value:16.9e}" for value in row) for row in np.column_stack([columns[name] for name in names])]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_period_and_current_by_hand(tmp_path):
    # 2 mA, and 5 mA in the first 2.2 periods, which end before the last four whole periods start
    # at 2.25 periods
    path = record(tmp_path / "supply.dat", current=lambda time: np.where(time < 4.4e-9, 5e-3, 2e-3))
    point = supply.measure(path, 0.6)
    assert point.period == pytest.approx(2e-9, rel=1e-4)
    assert point.current == pytest.approx(2e-3, rel=1e-4)
    assert point.swing == pytest.approx(0.6, rel=1e-3)
    assert math.isnan(point.buffer)


def test_buffer_share_by_hand(tmp_path):
    path = record(tmp_path / "supply.dat", buffer=lambda time: np.full_like(time, 40e-6))
    point = supply.measure(path, 0.6, split=True)
    assert point.buffer == pytest.approx(40e-6, rel=1e-6)
    assert point.current == pytest.approx(3e-3, rel=1e-6)


@pytest.mark.parametrize("cycles, whole", [(4.3, True), (4.2, False)])
def test_four_whole_periods_just_past(tmp_path, cycles, whole):
    # crossings at 0.25, 1.25, ...: 4.3 periods hold five of them, 4.2 only four
    point = supply.measure(record(tmp_path / "supply.dat", cycles=cycles), 0.6)
    assert point.period == pytest.approx(2e-9, rel=1e-4)
    assert math.isnan(point.current) != whole


@pytest.mark.parametrize("swing, live", [(0.21, True), (0.19, False)])
def test_swing_just_past_the_limit(tmp_path, swing, live):
    path = record(tmp_path / "supply.dat", swing=swing)
    if live:
        assert supply.measure(path, 0.6).swing == pytest.approx(swing, rel=1e-3)
    else:
        with pytest.raises(MapleError, match="not live"):
            supply.measure(path, 0.6)


def test_one_crossing_is_dead(tmp_path):
    with pytest.raises(MapleError, match="1 rising crossings"):
        supply.measure(record(tmp_path / "supply.dat", cycles=1.2), 0.6)


@pytest.mark.parametrize("spoil", ["missing", "garbled", "no_current", "no_buffer"])
def test_bad_record_fails(tmp_path, spoil):
    path = record(tmp_path / "supply.dat")
    lines = path.read_text().splitlines()
    if spoil == "missing":
        path.unlink()
    elif spoil == "garbled":
        lines[30] = lines[30].replace("e-", "z-", 1)
        path.write_text("\n".join(lines) + "\n")
    elif spoil == "no_current":
        path.write_text("\n".join(" ".join(line.split()[:4]) for line in lines) + "\n")
    with pytest.raises(MapleError, match="supply.dat"):
        supply.measure(path, 0.6, split=spoil == "no_buffer")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def test_vctrl_is_set_once():
    deck = bench.supply(DESIGN)
    start = f".param vctrl={DESIGN.tuning.vctrl:.6g}"
    assert start in deck
    moved = bench.with_vctrl(deck, 0.61234)
    assert ".param vctrl=0.61234" in moved and start not in moved
    with pytest.raises(MapleError, match="vctrl"):
        bench.with_vctrl(deck.replace(".param vctrl", "* vctrl"), 0.6)


def test_buffer_fed_apart():
    cells = {cell: netlist.render(cell, DESIGN) for cell in netlist.CELLS}
    split = supply.split_buffer(cells)["maple_ring"]
    assert "VCNT VDD VDD_CNT 0" in split
    assert "XCNT TP0 TN0 CNT_CLK VDD_CNT VSS maple_cntbuf" in split
    line = "XCNT TP0 TN0 CNT_CLK VDD VSS maple_cntbuf"
    doubled = dict(cells, maple_ring=cells["maple_ring"] + line + "\n")
    for broken in (dict(cells, maple_ring=cells["maple_ring"].replace(line, "")), doubled):
        with pytest.raises(MapleError, match="counter-clock buffer"):
            supply.split_buffer(broken)


# ------------------------------------------------------------------------------
# Search from the tuning slope
# ------------------------------------------------------------------------------
def exponential(start, slope, period=1.98e-9):
    """A ring whose log period falls exactly with the given slope through 1.98 ns at start."""
    runs = []

    def evaluate(vctrl):
        runs.append(vctrl)
        return supply.Point(vctrl, period * math.exp(slope * (vctrl - start)), 1e-3 * (1 + vctrl))
    return evaluate, runs


@pytest.mark.parametrize("first", [0.5, 0.7])
def test_newton_step_lands_on_an_exact_slope(first):
    evaluate, runs = exponential(0.6, -2.0)
    found = oppoint.secant(evaluate, 0.3, 0.9, first=first, slope=-2.0)
    assert len(runs) == 2
    assert runs[1] == pytest.approx(0.6, abs=1e-9)
    assert found.current == pytest.approx(1.6e-3, rel=1e-6)


def test_wrong_slope_still_converges():
    evaluate, runs = exponential(0.6, -2.0)
    found = oppoint.secant(evaluate, 0.3, 0.9, first=0.5, slope=-6.0)
    assert found.vctrl == pytest.approx(0.6, abs=2e-3)
    assert len(runs) <= oppoint.RUNS


def test_positive_slope_is_refused():
    evaluate, _ = exponential(0.6, -2.0)
    with pytest.raises(MapleError, match="negative"):
        oppoint.secant(evaluate, 0.3, 0.9, first=0.5, slope=2.0)


def test_unreachable_period_is_no_operating_point():
    evaluate, _ = exponential(1.5, -2.0)
    with pytest.raises(MapleError, match="not reached"):
        oppoint.secant(evaluate, 0.3, 0.9, first=0.6, slope=-2.0)


def test_current_left_out_of_a_run_with_too_few_periods():
    near = supply.Point(0.60, 1.99e-9, 4.0e-3, 40e-6)
    far = supply.Point(0.55, 2.30e-9, math.nan)
    other = supply.Point(0.65, 1.90e-9, 4.4e-3, 44e-6)
    for points in ((near, far, other), (other, far, near)):
        current, buffer = supply.at_target(points, split=True)
        assert current == pytest.approx(4.0e-3 + 0.4e-3 * 0.01 / 0.09)
        assert buffer == pytest.approx(40e-6 + 4e-6 * 0.01 / 0.09)

    # one run with the current, on the target within the tolerance, or not
    assert supply.at_target((near, far))[0] == pytest.approx(4.0e-3)
    with pytest.raises(MapleError, match="whole periods"):
        supply.at_target((supply.Point(0.60, 2.03e-9, 4.0e-3), far))
    with pytest.raises(MapleError, match="whole periods"):
        supply.at_target((far, far))


# ------------------------------------------------------------------------------
# Start from the corner's own tuning entry
# ------------------------------------------------------------------------------
def tuning(corners=None):
    entry = {"vctrl": 0.5, "slope": -4.0}
    if corners is not None:
        entry["corners"] = corners
    return SimpleNamespace(tuning=design.Tuning("test: tuning", entry))


def searched(monkeypatch, tmp_path, evaluate, tuned, corner):
    monkeypatch.setattr(supply, "_evaluator", lambda make_deck, folder, split: evaluate)
    return supply.search(tuned, None, tmp_path, corner=corner)


@pytest.mark.parametrize("ratio, runs", [(1.0099, 1), (0.9901, 1), (1.0101, 2), (0.9899, 2)])
def test_first_run_within_the_tolerance_ends_the_search(monkeypatch, tmp_path, ratio, runs):
    # a ring at 1.98 ns at 0.6 V, started where its period is ratio times that
    start = 0.6 + math.log(ratio) / -2.0
    evaluate, seen = exponential(0.6, -2.0)
    found = searched(monkeypatch, tmp_path, evaluate, tuning({"ss_1v08": {"vctrl": start, "slope": -2.0}}), "ss_1v08")
    assert seen[0] == pytest.approx(start) and len(seen) == runs
    if runs == 1:
        assert found.vctrl == seen[0]
        assert found.current == pytest.approx(1e-3 * (1 + start))
    else:
        assert seen[1] == pytest.approx(0.6, abs=1e-9)
        assert found.current == pytest.approx(1.6e-3, rel=1e-6)


@pytest.mark.parametrize("corner, start, slope", [("ss_1v08", 0.7, -3.0), ("ff_1v32", 0.5, -4.0), ("tt", 0.5, -4.0)])
def test_corner_not_listed_starts_from_the_tt_entry(monkeypatch, tmp_path, corner, start, slope):
    tuned = tuning({"ss_1v08": {"vctrl": 0.7, "slope": -3.0}})
    assert tuned.tuning.at(corner) == (start, slope)
    evaluate, seen = exponential(0.6, -2.0)
    searched(monkeypatch, tmp_path, evaluate, tuned, corner)
    assert seen[0] == start


def test_design_file_lists_every_corner():
    assert set(DESIGN.tuning.corners) == set(kit.corners())
    for name, (vctrl, slope) in DESIGN.tuning.corners.items():
        assert 0.3 <= vctrl <= 0.9 and slope < 0, name


def test_each_corner_searched_from_its_own_entry(monkeypatch):
    chosen = []
    monkeypatch.setattr(supply, "search", lambda design, make_deck, folder, split, corner: chosen.append(corner))
    corners = kit.corners()
    for name in ("ss_1v08", "ff_1v32"):
        supply._corner((DESIGN, corners[name], {}, "unused", False))
    assert chosen == ["ss_1v08", "ff_1v32"]


@pytest.mark.parametrize("corners, words", [
    ([0.5, -4.0], "corners must map"), (None, "corners must map"), ({"ss_1v08": 0.6}, "garbled entry 'ss_1v08'"),
    ({"ss_1v08": {"vctrl": 0.6}}, "corners.ss_1v08: not a value"),
    ({"ss_1v08": {"vctrl": "0.5z89", "slope": -4.0}}, "corners.ss_1v08: not a value"),
    ({"ss_1v08": {"vctrl": 0.6, "slope": 0.5}}, "corners.ss_1v08: slope 0.5 per V must be negative"),
    ({"ss_1v08": {"vctrl": 0.91, "slope": -4.0}}, "corners.ss_1v08: vctrl 0.91 V is outside"),
])
def test_garbled_corner_entry_fails_with_one_line(tmp_path, capsys, corners, words):
    data = yaml.safe_load((ROOT / "design" / "maple_ring.yaml").read_text())
    data["tuning"]["corners"] = corners
    path = tmp_path / "design.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(MapleError, match=re.escape(words)):
        design.load(path)
    assert cli.main(["supply", "--design", str(path), "--corners", "tt", "--out", str(tmp_path / "supply")]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and words in error
    assert not (tmp_path / "supply").exists()


@pytest.mark.parametrize("key, value, words", [
    ("slope", 4.0, "negative"), ("slope", 0.0, "negative"), ("vctrl", 0.95, "control range"),
    ("vctrl", 0.29, "control range"), ("vctrl", "0.5z89", "not a value"), ("vctrl", None, "not a value"),
])
def test_design_tuning_entry_is_checked(tmp_path, key, value, words):
    data = yaml.safe_load((ROOT / "design" / "maple_ring.yaml").read_text())
    data["tuning"][key] = value
    path = tmp_path / "design.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(MapleError, match=words):
        design.load(path)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def test_command_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "supply_run.py")], capture_output=True,
                          text=True, env=environment, timeout=60)
    assert done.returncode != 0 and done.stdout == ""
    assert len(done.stderr.splitlines()) == 1 and "SIGNOFF_DIR" in done.stderr


def test_command_without_a_corner_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="cells.spice")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "supply_run.py")], capture_output=True,
                          text=True, env=environment, timeout=60)
    assert done.returncode != 0 and done.stdout == ""
    assert done.stderr.splitlines() == ["supply_run: SIGNOFF_CORNER not set; signoff runs this command"]
    assert not any(tmp_path.iterdir())


# ------------------------------------------------------------------------------
# Second source: the tune testbench's own averaging at the same Vctrl
# ------------------------------------------------------------------------------
def test_ring_current_against_the_tune_bench(tmp_path):
    """The supply search and one tune point at the Vctrl it found are separate transients with
    their own records and averaging, so they catch a window or scale error between them. The
    complementary ring draws its current only while it switches, so its DC balance, which served
    the source-coupled ring, is no second source here."""
    corner = kit.corners()["tt"]
    cells = {cell: netlist.render(cell, DESIGN) for cell in netlist.CELLS}
    found = supply.run(DESIGN, [corner], cells, tmp_path / "search")["tt"]
    assert not isinstance(found, Exception), found
    assert len(found.points) <= oppoint.RUNS

    deck = bench.standalone(DESIGN, corner, points=(f"{found.vctrl:.4f}",), cells=cells)
    kit.run_ngspice(deck, tmp_path / "tune")
    record = tune.read_point(tmp_path / "tune" / f"tune_{found.vctrl:.4f}.dat")
    point = tune.judge(record)
    assert point.live, point.reason
    current = tune.mean_supply(record.time, record.vd, record.supply)
    print(f"tt at Vctrl {found.vctrl:.4f} V: supply bench {found.current * 1e3:.4f} mA, tune bench "
          f"{current * 1e3:.4f} mA at {point.period * 1e9:.4f} ns; buffer {found.buffer * 1e6:.2f} uA")
    assert point.period == pytest.approx(oppoint.TARGET, rel=0.02)
    assert found.current == pytest.approx(current, rel=0.03)

    # the buffer charges at least its 20 fF load once a period, and stays in its 0.15 mA budget
    assert 20e-15 * corner.vdd / oppoint.TARGET < found.buffer < 0.15e-3


@pytest.mark.parametrize("wiring, split", [("drawn", False), ("estimate", True), ("none", True)])
def test_buffer_fed_apart_except_on_the_drawn_ring(monkeypatch, capsys, tmp_path, wiring, split):
    chosen = []

    def run(design_, corners, cells, folder, jobs=1, split=True):
        chosen.append(split)
        return {corner.name: MapleError("not run") for corner in corners}
    monkeypatch.setattr(cli, "composed", lambda arguments: (DESIGN, {}, []))
    monkeypatch.setattr(supply, "run", run)
    arguments = ["supply", "--corners", "tt", "--wiring", wiring, "--out", str(tmp_path / "supply")]
    assert cli.main(arguments) == 1
    assert chosen == [split]
    assert capsys.readouterr().err.count("\n") == 1


@pytest.mark.parametrize("arguments, message", [
    (["supply", "--corners", "nokit"], "unknown corner 'nokit'"),
    (["supply", "--corners", "tt", "--jobs", "0"], "at least 1"),
    (["supply", "--design", "nosuch.yaml"], "nosuch.yaml"),
    (["supply", "--corner-file", "nosuch.toml"], "nosuch.toml"),
    (["supply", "--extracted", "nosuch"], "make extract"),
])
def test_maple_supply_refuses(arguments, message, capsys, tmp_path):
    assert cli.main([*arguments, "--out", str(tmp_path / "supply")]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert re.search(message, error)
    assert not (tmp_path / "supply").exists()
