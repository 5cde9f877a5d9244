# ------------------------------------------------------------------------------
# test_layout_ring.py: floorplan and pins of the drawn maple_ring
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from maple import MapleError, compose, netlist  # noqa: E402
from maple import design as design_file  # noqa: E402
from maple.layout import ring  # noqa: E402

DRAW = ROOT / "src" / "maple" / "layout" / "draw.py"
DESIGN = ROOT / "design" / "maple_ring.yaml"
SIZES = design_file.load(DESIGN)
CELL_SIZES = {"maple_delay": (11.4, 27.06), "maple_interp": (30.27, 6.71), "maple_bias": (33.135, 18.72),
              "maple_cntbuf": (9.73, 10.33)}


# ------------------------------------------------------------------------------
# Floorplan arithmetic
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("stages, order", [
    (11, [1, 11, 2, 10, 3, 9, 4, 8, 5, 7, 6]),
    (5, [1, 5, 2, 4, 3]),
    (3, [1, 3, 2]),
])
def test_interleaved_order(stages, order):
    assert ring.interleaved(stages) == order


def test_every_wire_spans_at_most_two_pitches():
    plan = ring.Floorplan(SIZES, CELL_SIZES)
    for stage in range(1, SIZES.stages + 1):
        following = stage % SIZES.stages + 1
        assert 1 <= abs(plan.slot[stage] - plan.slot[following]) <= 2


def test_string_pairs_by_row():
    plan = ring.Floorplan(SIZES, CELL_SIZES)
    found = {(source, destination): (centre, upper, mirrored)
             for source, destination, centre, upper, mirrored in plan.connections()}
    assert len(found) == SIZES.stages
    assert found[(1, 2)] == (1, True, False)
    assert found[(5, 6)] == (9, True, False)
    assert found[(6, 7)] == (10, False, True)
    assert found[(7, 8)] == (8, False, True)
    assert found[(11, 1)] == (0, False, False)

    # one pair a slot in each row, no two overlapping
    for upper in (True, False):
        centres = sorted(centre for centre, row, _ in found.values() if row == upper)
        assert all(second - first == 2 for first, second in zip(centres, centres[1:]))


def test_pitch_too_small_for_the_cells():
    sizes = dict(CELL_SIZES, maple_delay=(13.0, 27.06))
    with pytest.raises(MapleError, match="does not hold the drawn cells"):
        ring.Floorplan(SIZES, sizes)


# ------------------------------------------------------------------------------
# Drawn ring
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH, so the generator cannot be run"
    folder = tmp_path_factory.mktemp("ring")
    out = folder / "maple_ring.gds"
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = str(Path(env.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout")
    env["TMPDIR"] = str(folder)
    result = subprocess.run([klayout, "-zz", "-r", str(DRAW), "-rd", "cell=maple_ring", "-rd", f"design={DESIGN}",
                             "-rd", f"out={out}"], capture_output=True, text=True, env=env, timeout=300)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(out))
    return layout, layout.cell("maple_ring")


def top_labels(layout, cell):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append((info.layer, shape.dtext.x, shape.dtext.y))
    return found


def test_every_pin_labelled_in_the_top_cell(drawn):
    layout, cell = drawn
    labels = top_labels(layout, cell)
    assert set(labels) == set(netlist.ports("maple_ring", SIZES).split())
    assert all(len(places) == 1 for places in labels.values())


def test_tap_pins_on_the_block_edge(drawn):
    layout, cell = drawn
    box = cell.dbbox()
    labels = top_labels(layout, cell)
    for polarity in "PN":
        for index in range(SIZES.stages * SIZES.taps):
            (metal, x, y), = labels[f"T{polarity}{index}"]
            assert metal == 50
            assert min(y - box.bottom, box.top - y) <= 0.4, f"T{polarity}{index} at y {y}"
    assert labels["VCTRL"][0][2] - box.bottom <= 0.4
    assert box.top - labels["CNT_CLK"][0][2] <= 0.4


def test_area_under_the_target(drawn):
    _, cell = drawn
    box = cell.dbbox()
    assert box.width() * box.height() <= 12000


# ------------------------------------------------------------------------------
# The drawn ring's extraction as a netlist
# ------------------------------------------------------------------------------
def flat_ring(tmp_path, ports=None, body="R1 VDD VSS 1k\n"):
    ports = ports or netlist.ports("maple_ring", SIZES)
    (tmp_path / "maple_ring.spice").write_text(f"* stand-in\n.subckt maple_ring {ports}\n{body}.ends maple_ring\n")
    return tmp_path


def test_drawn_ring_read(tmp_path):
    assert ".subckt maple_ring" in compose.drawn_ring(SIZES, flat_ring(tmp_path))


@pytest.mark.parametrize("folder, words", [
    (lambda tmp_path: tmp_path, "missing; run make extract first"),
    (lambda tmp_path: flat_ring(tmp_path, ports="VDD VSS"), "ports differ from the schematic's"),
    (lambda tmp_path: flat_ring(tmp_path, body="X1 A B C D E F G H maple_delay\n"), "not flat"),
])
def test_drawn_ring_refused(tmp_path, folder, words):
    with pytest.raises(MapleError, match=words):
        compose.drawn_ring(SIZES, folder(tmp_path))


def test_drawn_ring_needs_no_estimate(tmp_path):
    with pytest.raises(MapleError, match="no wiring estimate"):
        compose.cells(SIZES, flat_ring(tmp_path), plan=object(), ring=True)
