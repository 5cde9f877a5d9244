# ------------------------------------------------------------------------------
# test_layout_interp.py: maple_interp generator run through KLayout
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

from maple.netlist import PORTS  # noqa: E402

DRAW = ROOT / "src" / "maple" / "layout" / "draw.py"
DESIGN = ROOT / "design" / "maple_ring.yaml"
UNIT_LINE = re.compile(r"(?m)^  unit:.*$")


def _run(tmp_path, unit, counts=None):
    """Draw maple_interp from a copy of the design file whose unit line (and counts) are replaced."""
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH, so the generator cannot be run"
    design = tmp_path / "design.yaml"
    text, count = UNIT_LINE.subn(f"  unit: {unit}", DESIGN.read_text())
    assert count == 1
    for name, value in (counts or {}).items():
        text, count = re.subn(rf"(?m)^(\s*{name}:)\s*\d+$", rf"\g<1> {value}", text)
        assert count == 1
    design.write_text(text)
    out = tmp_path / "gds" / "maple_interp.gds"
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = str(Path(env.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout")
    # the kit's PCell library keeps fixed-name scratch files in the temporary folder
    env["TMPDIR"] = str(tmp_path)
    result = subprocess.run(
        [klayout, "-zz", "-r", str(DRAW), "-rd", "cell=maple_interp", "-rd", f"design={design}", "-rd", f"out={out}"],
        capture_output=True, text=True, env=env, timeout=300,
    )
    return result, out


def _assert_refused(result, out, words):
    lines = result.stderr.strip().splitlines()
    assert result.returncode != 0
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("maple layout: ") and words in lines[0]
    assert not out.parent.exists() or not any(out.parent.iterdir())


# ------------------------------------------------------------------------------
# Good sizes
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("unit", ["{w: 2u, l: 1.7u}", "{w: 1u, l: 4u}", "{w: 2u, l: 0.8u}", "{w: 2u, l: 0.5u}"])
def test_draws_every_port(tmp_path, unit):
    import klayout.db as db

    result, out = _run(tmp_path, unit)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in out.parent.iterdir()) == ["maple_interp.gds"]

    layout = db.Layout()
    layout.read(str(out))
    top = layout.top_cell()
    labels = {}
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == 25:
            labels.update({shape.text_string: shape.text_pos for shape in top.shapes(index).each() if shape.is_text()})
    middles = {f"{polarity}{letter}" for polarity in "PN" for letter in "ABCD"}
    assert set(labels) == set(PORTS["maple_interp"].split()) | middles

    # string pins in port order along the bottom edge
    pins = [labels[name] for name in PORTS["maple_interp"].split() if name != "VSS"]
    assert len({pin.y for pin in pins}) == 1 and pins[0].y < top.bbox().bottom + 500
    assert [pin.x for pin in pins] == sorted(pin.x for pin in pins)


# ------------------------------------------------------------------------------
# Bad sizes
# ------------------------------------------------------------------------------
def test_missing_size(tmp_path):
    result, out = _run(tmp_path, "{w: 2u}")
    _assert_refused(result, out, "missing size 'l'")


@pytest.mark.parametrize("unit, words", [
    ("{w: 2u, l: 1.7uu}", "interp.unit.l"),
    ("{w: 2pz, l: 1.7u}", "interp.unit.w"),
])
def test_garbled_size(tmp_path, unit, words):
    result, out = _run(tmp_path, unit)
    _assert_refused(result, out, words)


def test_length_just_under_minimum(tmp_path):
    result, out = _run(tmp_path, "{w: 2u, l: 0.495u}")
    _assert_refused(result, out, "under the 0.5 um rppd minimum")


def test_more_segments_than_tracks(tmp_path):
    result, out = _run(tmp_path, "{w: 2u, l: 0.8u}", {"taps": 5, "segments": 5})
    _assert_refused(result, out, "interp.segments 5 is more than the 4")


def test_width_off_grid(tmp_path):
    result, out = _run(tmp_path, "{w: 2.0025u, l: 1.7u}")
    _assert_refused(result, out, "off the 5 nm layout grid")
