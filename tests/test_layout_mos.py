# ------------------------------------------------------------------------------
# test_layout_mos.py: MOS cell generators run through KLayout
# ------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from maple import design as design_file  # noqa: E402
from maple.netlist import PORTS  # noqa: E402

DRAW = ROOT / "src" / "maple" / "layout" / "draw.py"
DESIGN = ROOT / "design" / "maple_ring.yaml"

CNTBUF_SECOND = {
    "input_n":  "{w: 0.5u, l: 0.13u, ng: 1}",
    "input_p":  "{w: 1u,   l: 0.13u, ng: 1}",
    "middle_n": "{w: 1u,   l: 0.13u, ng: 1}",
    "middle_p": "{w: 2u,   l: 0.13u, ng: 1}",
    "driver_n": "{w: 2u,   l: 0.13u, ng: 2}",
    "driver_p": "{w: 4u,   l: 0.13u, ng: 2}",
}


def _run(tmp_path, cell, **entries):
    """Draw one cell from a copy of the design file with some device lines replaced."""
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH, so the generator cannot be run"
    text = DESIGN.read_text()
    for key, value in entries.items():
        text, count = re.subn(rf"(?m)^  {key}:.*$", f"  {key}: {value}", text)
        assert count == 1, f"no single line for {key} in the design file"
    design = tmp_path / "design.yaml"
    design.write_text(text)
    out = tmp_path / "gds" / f"{cell}.gds"
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = str(Path(env.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout")
    # the kit's PCell library keeps fixed-name scratch files in the temporary folder
    env["TMPDIR"] = str(tmp_path)
    result = subprocess.run(
        [klayout, "-zz", "-r", str(DRAW), "-rd", f"cell={cell}", "-rd", f"design={design}", "-rd", f"out={out}"],
        capture_output=True, text=True, env=env, timeout=300,
    )
    return result, out, design


def _assert_refused(result, out, words):
    lines = result.stderr.strip().splitlines()
    assert result.returncode != 0
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("maple layout: ") and words in lines[0], lines[0]
    assert not out.parent.exists() or not any(out.parent.iterdir())


def _contents(out):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(out))
    top = layout.top_cell()
    labels = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == 25:
            labels |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    kinds = {}
    for instance in top.each_inst():
        kind = layout.cell(instance.cell_index).name.split("$")[0]
        kinds[kind] = kinds.get(kind, 0) + 1
    return labels, kinds


# ------------------------------------------------------------------------------
# Good sizes
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell, entries", [
    ("maple_delay", {}),
    ("maple_delay", {"tail": "{w: 12u, l: 0.3u, ng: 2}", "pair": "{w: 2.01u, l: 0.13u, ng: 1}"}),
    ("maple_bias", {}),
    ("maple_bias", {"floor": "{w: 1u, l: 25u, units: 6}", "degeneration": "{w: 1u, l: 6.005u, units: 7}"}),
    ("maple_cntbuf", {}),
    ("maple_cntbuf", CNTBUF_SECOND),
])
def test_draws_every_port_and_device(tmp_path, cell, entries):
    result, out, design = _run(tmp_path, cell, **entries)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in out.parent.iterdir()) == [f"{cell}.gds"]

    labels, kinds = _contents(out)
    assert labels == set(PORTS[cell].split())
    if cell == "maple_delay":
        assert (kinds["nmos"], kinds["pmos"]) == (3, 4)
    elif cell == "maple_cntbuf":
        assert (kinds["nmos"], kinds["pmos"]) == (5, 5)
    else:
        sizes = design_file.load(design)
        units = sizes.res["bias.degeneration"].units + sizes.res["bias.floor"].units
        assert (kinds["nmos"], kinds["pmos"], kinds["rppd"]) == (3, 4, units)


# ------------------------------------------------------------------------------
# Bad sizes
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell, key, value, words", [
    ("maple_delay", "pair", "{l: 0.13u, ng: 1}", "delay.pair: missing size 'w'"),
    ("maple_bias", "floor", "{w: 1u, units: 8}", "bias.floor: missing size 'l'"),
    ("maple_cntbuf", "input_n", "{l: 0.13u, ng: 1}", "cntbuf.input_n: missing size 'w'"),
])
def test_missing_size(tmp_path, cell, key, value, words):
    result, out, _ = _run(tmp_path, cell, **{key: value})
    _assert_refused(result, out, words)


@pytest.mark.parametrize("cell, key, value, words", [
    ("maple_delay", "tail", "{w: 2pz, l: 0.3u, ng: 4}", "delay.tail.w"),
    ("maple_delay", "load_bias", "{w: 8u, l: 0.13uu, ng: 2}", "delay.load_bias.l"),
    ("maple_bias", "ctrl_input", "{w: 2pz, l: 0.5u, ng: 1}", "bias.ctrl_input.w"),
    ("maple_bias", "degeneration", "{w: 1u, l: 6u, units: two}", "count 'units'"),
    ("maple_cntbuf", "driver_n", "{w: 2pz, l: 0.13u, ng: 1}", "cntbuf.driver_n.w"),
    ("maple_cntbuf", "middle_p", "{w: 1.2u, l: 0.13u, ng: 0}", "cntbuf.middle_p: missing or garbled count 'ng'"),
])
def test_garbled_size(tmp_path, cell, key, value, words):
    result, out, _ = _run(tmp_path, cell, **{key: value})
    _assert_refused(result, out, words)


@pytest.mark.parametrize("cell, key, value, words", [
    ("maple_delay", "pair", "{w: 2.005u, l: 0.13u, ng: 1}", "finger width 2.005 um is not a multiple of 10 nm"),
    ("maple_delay", "tail", "{w: 12.02u, l: 0.3u, ng: 4}", "finger width 3.005 um is not a multiple of 10 nm"),
    ("maple_delay", "load_diode", "{w: 2u, l: 0.1325u, ng: 1}", "l 0.1325 um is off the 5 nm grid"),
    ("maple_bias", "floor", "{w: 1u, l: 25.0025u, units: 8}", "l 25.0025 um is off the 5 nm grid"),
    ("maple_cntbuf", "driver_p", "{w: 4.01u, l: 0.13u, ng: 2}", "finger width 2.005 um is not a multiple of 10 nm"),
    ("maple_cntbuf", "input_p", "{w: 0.6u, l: 0.1325u, ng: 1}", "l 0.1325 um is off the 5 nm grid"),
])
def test_size_off_grid(tmp_path, cell, key, value, words):
    result, out, _ = _run(tmp_path, cell, **{key: value})
    _assert_refused(result, out, words)


# ------------------------------------------------------------------------------
# Counter-clock buffer inputs
# ------------------------------------------------------------------------------
def _mirror_difference(out):
    """Layers on which the two input stages and their wiring differ from their mirror image.

    The window spans the input stages, the nMOS and pMOS nearest the centre line between the
    INP and INN pins, and leaves out the rails, whose tap contacts follow the cell edge.
    """
    import klayout.db as db

    from maple.layout.common import VDD_RAIL, VSS_RAIL

    layout = db.Layout()
    layout.read(str(out))
    top = layout.top_cell()
    pins = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                pins[shape.text_string] = shape.dtext.x
    centre = (pins["INP"] + pins["INN"]) / 2
    nearest = {}
    for instance in top.each_inst():
        kind, box = layout.cell(instance.cell_index).name.split("$")[0], instance.dbbox()
        if kind in ("nmos", "pmos") and box.center().x < centre:
            if kind not in nearest or box.center().x > nearest[kind].center().x:
                nearest[kind] = box
    outer = min(box.left for box in nearest.values())
    height = top.dbbox().height()
    window = db.DBox(outer, VSS_RAIL, 2 * centre - outer, height - VDD_RAIL).to_itype(layout.dbu)
    flip = db.ICplxTrans(1, 180, True, round(2 * centre / layout.dbu), 0)

    differ = []
    for index in layout.layer_indexes():
        shapes = db.Region(top.begin_shapes_rec(index)).merged() & db.Region(window)
        if not (shapes ^ shapes.transformed(flip)).is_empty():
            differ.append(str(layout.get_info(index)))
    return differ


@pytest.mark.parametrize("entries", [{}, CNTBUF_SECOND], ids=["today", "second"])
def test_cntbuf_inputs_mirrored(tmp_path, entries):
    result, out, _ = _run(tmp_path, "maple_cntbuf", **entries)
    assert result.returncode == 0, result.stderr
    assert _mirror_difference(out) == []
