# ------------------------------------------------------------------------------
# test_design.py: units, design file, netlists and ring wiring
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from maple import MapleError, design, kit, netlist, taps, units

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "maple_ring.yaml"
HERE = {**os.environ, "PYTHONPATH": str(ROOT / "src")}


def changed(tmp_path, edit):
    data = yaml.safe_load(DESIGN.read_text())
    edit(data)
    path = tmp_path / "design.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


# units
@pytest.mark.parametrize("text, unit, value", [
    ("22.5ps", "s", 22.5e-12), ("2u", "m", 2e-6), ("2um", "m", 2e-6), ("0.13u", "m", 0.13e-6),
    ("25ns", "s", 25e-9), ("0.6", "", 0.6), ("10k", "", 1e4), ("1meg", "", 1e6), (5, "", 5.0),
    ("170.59a", "f", 170.59e-18), ("0.3ff", "f", 0.3e-15),
])
def test_units_parse(text, unit, value):
    assert units.parse(text, unit) == pytest.approx(value)


@pytest.mark.parametrize("text, unit", [("22.5pz", "s"), ("2pz", "m"), ("1.7uu", "m"), ("", "m"), ("u2", "m"), ("2us", "m"), (None, "m"), (True, "")])
def test_units_garbled(text, unit):
    with pytest.raises(MapleError):
        units.parse(text, unit)


def test_length_positive():
    with pytest.raises(MapleError):
        units.length_um("0u")


# design file
def test_design_loads():
    loaded = design.load(DESIGN)
    assert loaded.stages == 11 and loaded.taps == 4
    assert loaded.architecture == "complementary" and loaded.mos["delay.header"].ng == 16
    case = design.load(ROOT / "tests" / "cases" / "central_cells.yaml")
    assert case.architecture == "source_coupled"
    assert case.mos["delay.pair"].l == pytest.approx(0.13)
    assert case.mos["delay.load_bias"].ng == 2 and case.unit.w == pytest.approx(2.0)


@pytest.mark.parametrize("edit, words", [
    (lambda d: d["delay"]["tail"].pop("w"), "missing size 'w'"),
    (lambda d: d["delay"]["tail"].update(w="16pz"), "bad unit"),
    (lambda d: d["delay"]["inverter_n"].update(ng="two"), "garbled count 'ng'"),
    (lambda d: d.update(architecture="nokit"), "unknown architecture 'nokit'"),
    (lambda d: d.pop("architecture"), "unknown architecture None"),
    (lambda d: d["delay"].pop("keeper_p"), "'keeper_p'"),
    (lambda d: d["bias"].pop("start_pull"), "'start_pull'"),
    (lambda d: d["interp"]["unit"].update(w="0.99u"), "under 1 um"),
    (lambda d: d.update(kit="nokit"), "unknown kit 'nokit'"),
    (lambda d: d.update(stages=10), "odd"),
    (lambda d: d.pop("bias"), "'bias'"),
])
def test_design_refuses(tmp_path, edit, words):
    with pytest.raises(MapleError, match=words):
        design.load(changed(tmp_path, edit))


def test_design_missing_or_corrupt(tmp_path):
    with pytest.raises(MapleError, match="cannot read"):
        design.load(tmp_path / "absent.yaml")
    corrupt = tmp_path / "corrupt.yaml"
    corrupt.write_text("delay: [unclosed\n")
    with pytest.raises(MapleError, match="not valid YAML"):
        design.load(corrupt)


# ring wiring
def test_strings_join_outputs_moving_together():
    found = taps.strings(11, 4)
    assert len(found) == 22
    first_p, first_n = found[0], found[1]
    assert first_p.nodes == ("TP0", "TP1", "TP2", "TP3", "TN4")
    assert first_n.nodes == ("TN0", "TN1", "TN2", "TN3", "TP4")
    last_p = found[-2]
    assert last_p.start == "TP40" and last_p.end == "TN0"


def test_even_ring_refused():
    with pytest.raises(MapleError):
        taps.strings(10, 4)


def test_tap_arithmetic():
    assert taps.codes_per_period(11, 4) == 88
    assert taps.codes_per_period(11, 6) == 132
    assert taps.calibrated_bin_ps(25, 1844.94) == pytest.approx(13.551, abs=5e-4)


# netlists
def test_netlists_have_no_multiplier_and_close():
    loaded = design.load(DESIGN)
    for cell in netlist.CELLS:
        text = netlist.render(cell, loaded)
        assert f".subckt {cell} " in text and f".ends {cell}" in text
        assert " m=" not in text


def test_ring_wiring_straight_and_closed():
    loaded = design.load(DESIGN)
    lines = netlist.ring(loaded)
    stages = [line.split() for line in lines if line.startswith("XD")]
    assert len(stages) == 11
    for index, words in enumerate(stages):
        previous = stages[index - 1]
        assert words[1:3] == previous[3:5]


def test_netlist_command_fails_cleanly(tmp_path):
    bad = changed(tmp_path, lambda d: d["delay"]["inverter_n"].update(l="0.13pz"))
    out = tmp_path / "cells"
    done = subprocess.run([sys.executable, "-m", "maple.cli", "render", "--design", str(bad), "--cells", str(out)], capture_output=True, text=True, env=HERE)
    assert done.returncode != 0
    assert len(done.stderr.strip().splitlines()) == 1
    assert not out.exists() or not any(out.iterdir())


def test_kit_name_checked():
    with pytest.raises(MapleError, match="nokit"):
        kit.check_kit("nokit")


# command line
@pytest.mark.parametrize("arguments", [["lut", "--device", "sg13_lv_nmos"], ["render", "--design", "absent.yaml"], []])
def test_cli_refuses_with_one_line(tmp_path, arguments):
    done = subprocess.run([sys.executable, "-m", "maple.cli", *arguments, "--cells", str(tmp_path / "c")] if arguments[:1] == ["render"]
                          else [sys.executable, "-m", "maple.cli", *arguments], capture_output=True, text=True, cwd=tmp_path, env=HERE)
    assert done.returncode != 0
    assert len(done.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "c").exists()


def test_cli_render_matches_committed(tmp_path):
    done = subprocess.run([sys.executable, "-m", "maple.cli", "render", "--design", str(DESIGN),
                           "--cells", str(tmp_path / "cells"), "--benches", str(tmp_path / "benches")],
                          capture_output=True, text=True, env=HERE)
    assert done.returncode == 0, done.stderr
    for cell in netlist.CELLS:
        assert (tmp_path / "cells" / f"{cell}.spice").read_text() == (ROOT / "cells" / f"{cell}.spice").read_text()
    for deck in ("tune.sp", "probe.sp"):
        assert (tmp_path / "benches" / deck).read_text() == (ROOT / "benches" / deck).read_text()


@pytest.mark.parametrize("arguments, words", [
    (["tune", "--corners", "tt,nokit"], "unknown corner 'nokit'"),
    (["tune", "--extracted", "absent"], "run make extract first"),
    (["tune", "--jobs", "0"], "jobs must be at least 1"),
    (["tune", "--wiring", "guess"], "invalid choice"),
    (["probe", "--vctrl", "0.7q"], "bad unit"),
    (["probe", "--vctrl", "1.5"], "outside 0 to 1.08 V"),
    (["probe", "--vctrl", "0.7", "--mismatch", "nokit"], "unknown device group"),
    (["probe", "--vctrl", "0.7", "--corner", "nokit"], "unknown corner"),
    (["probe", "--vctrl", "0.7", "--samples", "0"], "at least 1"),
    (["probe", "--vctrl", "0.7", "--seed", "0"], "at least 1"),
    (["probe", "--vctrl", "0.7", "--seed", "2147483647", "--samples", "2"], "over ngspice's 2147483647"),
    (["probe", "--vctrl", "0.7", "--seed", "1.5"], "invalid int value"),
    (["probe", "--extracted", "absent"], "absent: no such folder of extracted cells; run make extract first"),
    (["op", "--extracted", "absent"], "run make extract first"),
])
def test_tune_and_probe_refuse_with_one_line(tmp_path, arguments, words):
    done = subprocess.run([sys.executable, "-m", "maple.cli", *arguments, "--out", str(tmp_path / "out")],
                          capture_output=True, text=True, cwd=ROOT, env=HERE)
    assert done.returncode == 1
    assert len(done.stderr.strip().splitlines()) == 1 and words in done.stderr
    assert not (tmp_path / "out").exists()


# ------------------------------------------------------------------------------
# Tuning entries by corner
# ------------------------------------------------------------------------------
def test_tuning_corners_must_be_the_specifications():
    from pathlib import Path
    from maple import kit
    root = Path(__file__).resolve().parent.parent
    known = kit.corners(root / kit.LIMITS)
    loaded = design.load(root / "design" / "maple_ring.yaml")
    loaded.tuning.check_corners(known)
    loaded.tuning.corners["ss_1v8"] = (0.7, -1.0)
    with pytest.raises(MapleError, match="'ss_1v8'"):
        loaded.tuning.check_corners(known)
