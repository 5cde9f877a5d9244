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
    ("maple_bias", {"ctrl_input": "{w: 2u, l: 1u, ng: 1}", "degeneration": "{w: 1u, l: 8u, units: 3}",
                    "floor": "{w: 1u, l: 30u, units: 9}", "header_diode": "{w: 4u, l: 0.13u, ng: 2}",
                    "tail_mirror": "{w: 4u, l: 0.13u, ng: 2}", "tail_diode": "{w: 2u, l: 0.13u, ng: 1}"}),
    ("maple_bias", {"floor": "{w: 1u, l: 20u, units: 6}", "degeneration": "{w: 1u, l: 6.005u, units: 4}"}),
    ("maple_bias", {"header_diode": "{w: 20u, l: 0.13u, ng: 1}", "tail_mirror": "{w: 20u, l: 0.13u, ng: 1}",
                    "ctrl_input": "{w: 18u, l: 2u, ng: 6}", "floor": "{w: 1u, l: 20u, units: 6}"}),
    ("maple_cntbuf", {}),
    ("maple_cntbuf", {"driver_p": "{w: 4u, l: 0.13u, ng: 2}", "input": "{w: 1u, l: 0.13u, ng: 1}"}),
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
        assert (kinds["nmos"], kinds["pmos"]) == (5, 4)
    else:
        sizes = design_file.load(design)
        units = sizes.res["bias.degeneration"].units + sizes.res["bias.floor"].units
        assert (kinds["nmos"], kinds["pmos"], kinds["rppd"]) == (2, 2, units)


# ------------------------------------------------------------------------------
# Bad sizes
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell, key, value, words", [
    ("maple_delay", "pair", "{l: 0.13u, ng: 1}", "delay.pair: missing size 'w'"),
    ("maple_bias", "floor", "{w: 1u, units: 8}", "bias.floor: missing size 'l'"),
    ("maple_bias", "tail_mirror", "{l: 0.13u, ng: 1}", "bias.tail_mirror: missing size 'w'"),
    ("maple_cntbuf", "input", "{l: 0.13u, ng: 1}", "cntbuf.input: missing size 'w'"),
])
def test_missing_size(tmp_path, cell, key, value, words):
    result, out, _ = _run(tmp_path, cell, **{key: value})
    _assert_refused(result, out, words)


@pytest.mark.parametrize("cell, key, value, words", [
    ("maple_delay", "tail", "{w: 2pz, l: 0.3u, ng: 4}", "delay.tail.w"),
    ("maple_delay", "load_bias", "{w: 8u, l: 0.13uu, ng: 2}", "delay.load_bias.l"),
    ("maple_bias", "ctrl_input", "{w: 2pz, l: 0.5u, ng: 1}", "bias.ctrl_input.w"),
    ("maple_bias", "degeneration", "{w: 1u, l: 6u, units: two}", "count 'units'"),
])
def test_garbled_size(tmp_path, cell, key, value, words):
    result, out, _ = _run(tmp_path, cell, **{key: value})
    _assert_refused(result, out, words)


@pytest.mark.parametrize("cell, key, value, words", [
    ("maple_delay", "pair", "{w: 2.005u, l: 0.13u, ng: 1}", "finger width 2.005 um is not a multiple of 10 nm"),
    ("maple_delay", "tail", "{w: 12.02u, l: 0.3u, ng: 4}", "finger width 3.005 um is not a multiple of 10 nm"),
    ("maple_delay", "load_diode", "{w: 2u, l: 0.1325u, ng: 1}", "l 0.1325 um is off the 5 nm grid"),
    ("maple_bias", "floor", "{w: 1u, l: 25.0025u, units: 8}", "l 25.0025 um is off the 5 nm grid"),
    ("maple_bias", "header_diode", "{w: 4.01u, l: 0.13u, ng: 2}", "finger width 2.005 um is not a multiple of 10 nm"),
    ("maple_cntbuf", "driver_p", "{w: 4.01u, l: 0.13u, ng: 2}", "finger width 2.005 um is not a multiple of 10 nm"),
])
def test_size_off_grid(tmp_path, cell, key, value, words):
    result, out, _ = _run(tmp_path, cell, **{key: value})
    _assert_refused(result, out, words)
