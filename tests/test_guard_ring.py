# ------------------------------------------------------------------------------
# test_guard_ring.py: guard-ring check on small layouts and the drawn interpolator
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

from maple import MapleError  # noqa: E402
from maple import design as design_file  # noqa: E402
from maple.checks import guard_ring  # noqa: E402

DESIGN = ROOT / "design" / "maple_ring.yaml"
DRAW = ROOT / "src" / "maple" / "layout" / "draw.py"
SIZES = design_file.load(DESIGN)

# ------------------------------------------------------------------------------
# Test layouts
# ------------------------------------------------------------------------------
# Units copy the layers of the kit's rppd PCell, with the design file's unit size.
WIDTH    = round(SIZES.unit.w * 1000)
LENGTH   = round(SIZES.unit.l * 1000)
ACTIVE   = SIZES.segments * SIZES.units_per_segment
GAP      = 360
PITCH    = WIDTH + GAP
HEAD     = 430
MARGIN   = 700     # string outline to the ring's inner edge
RING     = 300
SPACING  = 2000    # between the rings of neighbouring strings
WIDE     = 40


class Sketch:
    def __init__(self, cell="maple_interp"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)

    def draw(self, layer, shape):
        self.top.shapes(self.layout.layer(*guard_ring.LAYERS[layer])).insert(shape)

    def box(self, layer, x1, y1, x2, y2):
        self.draw(layer, db.Box(x1, y1, x2, y2))

    def label(self, metal, x, y, name):
        self.top.shapes(self.layout.layer(guard_ring.LAYERS[metal][0], 25)).insert(db.Text(name, db.Trans(x, y)))

    def write(self, path):
        self.layout.write(str(path))
        return path

    # devices
    def unit(self, x, y, length=LENGTH, heads=("low", "high")):
        self.box("PolyRes", x, y, x + WIDTH, y + length)
        self.box("SalBlock", x - 200, y, x + WIDTH + 200, y + length)
        for layer in ("EXTBlock", "pSD"):
            self.box(layer, x - 200, y - 610, x + WIDTH + 200, y + length + 610)
        if "low" in heads:
            self.box("GatPoly", x, y - HEAD, x + WIDTH, y)
            self.box("Cont", x + 70, y - 360, x + WIDTH - 70, y - 200)
            self.box("Metal1", x + 20, y - HEAD, x + WIDTH - 20, y - 130)
        if "high" in heads:
            self.box("GatPoly", x, y + length, x + WIDTH, y + length + HEAD)
            self.box("Cont", x + 70, y + length + 200, x + WIDTH - 70, y + length + 360)
            self.box("Metal1", x + 20, y + length + 130, x + WIDTH - 20, y + length + HEAD)

    def string(self, x, y, name, units=ACTIVE, dummies=SIZES.dummies, dummy_gap=GAP, wide=None, ends=None):
        """A row of units in series, snaking through alternate heads; returns its outline.

        The gap after unit wide is WIDE wider than the others.
        """
        xs = [x]
        for index in range(units - 1):
            xs.append(xs[-1] + PITCH + (WIDE if index == wide else 0))
        for left in xs:
            self.unit(left, y)
        for index, (left, right) in enumerate(zip(xs, xs[1:])):
            low = index % 2
            bottom, top = (y - HEAD, y - 130) if low else (y + LENGTH + 130, y + LENGTH + HEAD)
            self.box("Metal1", left + WIDTH - 20, bottom, right + 20, top)
        first, final = ends or (f"{name}0", f"{name}{units}")
        self.label("Metal1", x + WIDTH // 2, y - 300, first)
        self.label("Metal1", xs[-1] + WIDTH // 2, y - 300 if (units - 1) % 2 else y + LENGTH + 300, final)

        # dummies float, one row gap or more past each end
        left, right = x, xs[-1] + WIDTH
        for index in range(dummies):
            step = index * PITCH + dummy_gap + WIDTH
            self.unit(x - step, y)
            self.unit(xs[-1] + step, y)
            left, right = x - step, xs[-1] + step + WIDTH
        return db.Box(left, y - HEAD, right, y + LENGTH + HEAD)

    def ring(self, outline, margin=MARGIN, gap=0, vss=True, implant="pSD", well=False):
        """A ptap ring round an outline, with contacts along its bottom; returns its outer box."""
        inner = outline.enlarged(margin, margin)
        outer = inner.enlarged(RING, RING)
        active = db.Region(outer) - db.Region(inner)
        if gap:
            middle = inner.center().y
            active -= db.Region(db.Box(inner.right - 10, middle, outer.right + 10, middle + gap))
        self.draw("Activ", active)
        self.draw(implant, active.sized(30))
        if well:
            self.draw("NWell", active.sized(300))
        self.draw("Metal1", db.Region(outer.enlarged(-20, -20)) - db.Region(inner.enlarged(20, 20)))
        for x in range(outer.left + 200, outer.right - 200, 400):
            self.box("Cont", x, outer.bottom + 70, x + 160, outer.bottom + 230)
        if vss:
            self.label("Metal1", outer.left + 150, outer.bottom + 150, "VSS")
        return outer

    def mos(self, x, y):
        self.box("Activ", x, y, x + 1000, y + 300)
        self.box("GatPoly", x + 400, y - 180, x + 530, y + 480)


def pair(sketch, x=0, y=0, own=("P", "N")):
    """P and N strings side by side, each in its own ring when named in own."""
    outlines, rings = {}, {}
    for name in "PN":
        outlines[name] = sketch.string(x, y, name)
        if name in own:
            rings[name] = sketch.ring(outlines[name])
        x = outlines[name].right + 2 * (MARGIN + RING) + SPACING

    # VSS bridge along the bottom, as maple_interp has
    if len(rings) == 2:
        bottom = rings["P"].bottom
        sketch.box("Metal1", rings["P"].right - 100, bottom + 20, rings["N"].left + 100, bottom + 280)
    return outlines, rings


def run(tmp_path, sketch, cell="maple_interp"):
    gds = sketch.write(tmp_path / "case.gds")
    return guard_ring.check(gds, DESIGN, cell)


def last(report):
    return report.lines()[-1]


def design_with(tmp_path, old, new):
    text = DESIGN.read_text()
    assert text.count(old) == 1
    path = tmp_path / "design.yaml"
    path.write_text(text.replace(old, new))
    return path


# ------------------------------------------------------------------------------
# Passing layouts
# ------------------------------------------------------------------------------
def test_own_rings_pass(tmp_path):
    sketch = Sketch()
    pair(sketch)
    report = run(tmp_path, sketch)
    lines = report.lines()
    assert lines[-1] == "guard_ring: PASS"
    assert [line.split()[0] for line in lines[:-1]] == ["P0", "N0"]
    for line in lines[:-1]:
        assert f"units {ACTIVE}+{2 * SIZES.dummies}" in line and "VSS yes" in line and line.endswith("PASS")


def test_rows_along_x_pass(tmp_path):
    sketch = Sketch()
    pair(sketch)
    sketch.top.transform(db.Trans(db.Trans.R90))
    assert last(run(tmp_path, sketch)) == "guard_ring: PASS"


def test_group_ring_round_own_rings_passes(tmp_path):
    sketch = Sketch()
    outlines, rings = pair(sketch)
    sketch.ring(rings["P"] + rings["N"], margin=800)
    assert last(run(tmp_path, sketch)) == "guard_ring: PASS"


def test_vss_through_one_metal1_shape(tmp_path):
    sketch = Sketch()
    outline = sketch.string(0, 0, "P")
    first = sketch.ring(outline)
    second = sketch.ring(sketch.string(first.right + SPACING + MARGIN + RING, 0, "N"), vss=False)
    sketch.box("Metal1", first.right - 100, first.bottom + 20, second.left + 100, first.bottom + 280)
    assert last(run(tmp_path, sketch)) == "guard_ring: PASS"


@pytest.mark.parametrize("vias, verdict", [
    (2, "guard_ring: PASS"),
    (1, "guard_ring: FAIL string N0: its ring is not tied to VSS"),
])
def test_vss_through_metal2(tmp_path, vias, verdict):
    sketch = Sketch()
    first = sketch.ring(sketch.string(0, 0, "P"))
    second = sketch.ring(sketch.string(first.right + SPACING + MARGIN + RING, 0, "N"), vss=False)
    sketch.box("Metal2", first.right - 250, first.bottom + 20, second.left + 250, first.bottom + 280)
    for x in (first.right - 245, second.left + 55)[:vias]:
        sketch.box("Via1", x, first.bottom + 55, x + 190, first.bottom + 245)
    assert last(run(tmp_path, sketch)) == verdict


# ------------------------------------------------------------------------------
# Rings that fail
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("gap", [200, 5])
def test_ring_with_gap(tmp_path, gap):
    sketch = Sketch()
    sketch.ring(sketch.string(0, 0, "P"))
    sketch.ring(sketch.string(30000, 0, "N"), gap=gap)
    report = run(tmp_path, sketch)
    assert last(report) == "guard_ring: FAIL string N0: no closed ptap ring round it"
    assert "ring -" in report.lines()[1]


def test_one_ring_round_two_strings(tmp_path):
    sketch = Sketch()
    first = sketch.string(0, 0, "P")
    second = sketch.string(first.right + SPACING, 0, "N")
    sketch.ring(first + second)
    report = run(tmp_path, sketch)
    assert last(report) == "guard_ring: FAIL string P0: its ring also encloses string N0 (and 1 more)"
    assert "string N0: its ring also encloses string P0" in report.reasons


def test_ring_not_tied_to_vss(tmp_path):
    sketch = Sketch()
    sketch.ring(sketch.string(0, 0, "P"))
    sketch.ring(sketch.string(30000, 0, "N"), vss=False)
    report = run(tmp_path, sketch)
    assert last(report) == "guard_ring: FAIL string N0: its ring is not tied to VSS"
    assert "VSS no" in report.lines()[1]


def test_group_ring_does_not_stand_in_for_own_ring(tmp_path):
    sketch = Sketch()
    outlines, rings = pair(sketch, own=("P",))
    sketch.ring(rings["P"] + outlines["N"], margin=800)
    report = run(tmp_path, sketch)
    assert last(report) == "guard_ring: FAIL string N0: its ring also encloses string P0"


@pytest.mark.parametrize("kind", ["nwell", "nsd"])
def test_ring_not_ptap(tmp_path, kind):
    sketch = Sketch()
    sketch.ring(sketch.string(0, 0, "P"))
    outline = sketch.string(30000, 0, "N")
    if kind == "nwell":
        sketch.ring(outline, well=True)
    else:
        sketch.ring(outline, implant="nSD")
    assert last(run(tmp_path, sketch)) == "guard_ring: FAIL string N0: no closed ptap ring round it"


def test_mos_gate_inside(tmp_path):
    sketch = Sketch()
    outlines, rings = pair(sketch)
    sketch.mos(outlines["N"].left, outlines["N"].top + 200)
    report = run(tmp_path, sketch)
    assert last(report).startswith("guard_ring: FAIL string N0: its ring also encloses a MOS gate at (")


def test_other_resistor_inside(tmp_path):
    sketch = Sketch()
    outlines, rings = pair(sketch, own=("P",))
    x, y = outlines["N"].left, outlines["N"].top + 1200
    sketch.unit(x, y, length=2 * LENGTH)
    sketch.ring(outlines["N"] + db.Box(x, y - HEAD, x + WIDTH, y + 2 * LENGTH + HEAD))
    report = run(tmp_path, sketch)
    assert last(report).startswith("guard_ring: FAIL string N0: its ring also encloses a resistor at (")


# ------------------------------------------------------------------------------
# Innermost of nested rings
# ------------------------------------------------------------------------------
def test_innermost_either_order():
    region = db.Region(db.Box(0, 0, 100, 100))
    inner = guard_ring.Ring(db.Box(), db.Polygon(db.Box(-10, -10, 110, 110)), True)
    outer = guard_ring.Ring(db.Box(), db.Polygon(db.Box(-50, -50, 150, 150)), True)
    apart = guard_ring.Ring(db.Box(), db.Polygon(db.Box(200, 0, 300, 100)), True)
    assert guard_ring.innermost([inner, outer, apart], region) is inner
    assert guard_ring.innermost([apart, outer, inner], region) is inner
    assert guard_ring.innermost([apart], region) is None


@pytest.mark.parametrize("inner_first", [True, False])
@pytest.mark.parametrize("tied, verdict", [
    ("inner", "guard_ring: PASS"),
    ("outer", "guard_ring: FAIL string N0: its ring is not tied to VSS"),
])
def test_nested_rings(tmp_path, inner_first, tied, verdict):
    sketch = Sketch()
    sketch.ring(sketch.string(0, 0, "P"))
    outline = sketch.string(30000, 0, "N")
    margins = [(MARGIN, "inner"), (MARGIN + RING + 600, "outer")]
    for margin, which in margins if inner_first else reversed(margins):
        sketch.ring(outline, margin=margin, vss=which == tied)
    report = run(tmp_path, sketch)
    assert last(report) == verdict
    inner = outline.enlarged(MARGIN + RING, MARGIN + RING)
    assert f"ring {inner.to_dtype(0.001)}" in report.lines()[1]


# ------------------------------------------------------------------------------
# Strings from the units
# ------------------------------------------------------------------------------
def test_unit_missing(tmp_path):
    sketch = Sketch()
    sketch.ring(sketch.string(0, 0, "P"))
    sketch.ring(sketch.string(30000, 0, "N", units=ACTIVE - 1))
    report = run(tmp_path, sketch)
    assert last(report) == (f"guard_ring: FAIL string N0: {ACTIVE - 1} units and {2 * SIZES.dummies} dummies, "
                            f"the design has {ACTIVE} and {2 * SIZES.dummies}")


@pytest.mark.parametrize("extra, verdict", [
    (0, "guard_ring: PASS"),
    (5, "guard_ring: FAIL rppd unit at ("),
])
def test_dummy_just_past_its_row(tmp_path, extra, verdict):
    sketch = Sketch()
    sketch.ring(sketch.string(0, 0, "P"))
    sketch.ring(sketch.string(30000, 0, "N", dummy_gap=GAP + extra))
    assert last(run(tmp_path, sketch)).startswith(verdict)


@pytest.mark.parametrize("wide", [0, ACTIVE - 2])
@pytest.mark.parametrize("extra, verdict", [
    (WIDE, "guard_ring: PASS"),
    (WIDE + 5, "guard_ring: FAIL rppd unit at ("),
])
def test_dummy_up_to_widest_gap(tmp_path, wide, extra, verdict):
    sketch = Sketch()
    sketch.ring(sketch.string(0, 0, "P"))
    sketch.ring(sketch.string(30000, 0, "N", wide=wide, dummy_gap=GAP + extra))
    assert last(run(tmp_path, sketch)).startswith(verdict)


def test_dummy_between_two_strings(tmp_path):
    sketch = Sketch()
    first = sketch.string(0, 0, "P", dummies=0)
    sketch.unit(first.right + GAP, 0)
    second = sketch.string(first.right + 2 * GAP + WIDTH, 0, "N", dummies=0)
    sketch.ring(first + second)
    assert "stands in the rows of strings P0 and N0" in last(run(tmp_path, sketch))


def test_unit_with_one_head(tmp_path):
    sketch = Sketch()
    outlines, rings = pair(sketch)
    sketch.unit(rings["N"].right + 3000, 0, heads=("low",))
    assert "has 1 GatPoly head, not 2" in last(run(tmp_path, sketch))


@pytest.mark.parametrize("ends", [("P9", "P10"), ("P10", "P9")])
def test_string_takes_first_label(tmp_path, ends):
    sketch = Sketch()
    pair(sketch)
    sketch.top.clear(sketch.layout.layer(8, 25))
    sketch.string(0, 6000, "Q", ends=ends)
    names = [line.split()[0] for line in run(tmp_path, sketch).lines()[:-1]]
    assert names == ["#1", "P9", "#3"]


def test_only_one_string(tmp_path):
    sketch = Sketch()
    sketch.ring(sketch.string(0, 0, "P"))
    assert last(run(tmp_path, sketch)) == "guard_ring: FAIL found 1 string, the design has 2 in maple_interp"


def test_ring_counts_its_strings(tmp_path):
    sketch = Sketch("maple_ring")
    pair(sketch)
    report = run(tmp_path, sketch, cell="maple_ring")
    assert last(report) == f"guard_ring: FAIL found 2 strings, the design has {2 * SIZES.stages} in maple_ring"


def test_strings_of_placed_cells_stay_apart(tmp_path):
    sketch = Sketch("maple_ring")
    pair(sketch)
    ring = Sketch("maple_ring")
    child = ring.layout.create_cell("maple_interp")
    child.copy_tree(sketch.top)
    for x in (0, 80000):
        ring.top.insert(db.CellInstArray(child.cell_index(), db.Trans(x, 0)))
    report = run(tmp_path, ring, cell="maple_ring")
    assert last(report) == f"guard_ring: FAIL found 4 strings, the design has {2 * SIZES.stages} in maple_ring"


def test_expected_strings():
    assert guard_ring.expected_strings("maple_interp", SIZES) == 2
    assert guard_ring.expected_strings("maple_ring", SIZES) == 2 * SIZES.stages
    with pytest.raises(MapleError, match="maple_delay holds no interpolator strings"):
        guard_ring.expected_strings("maple_delay", SIZES)


# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------
@pytest.mark.xfail(strict=True, reason="listed miss: a ring counts as tied when it reaches any VSS label, and the "
                                       "VSS labels of a cell are not asked to be one net, so two islands pass")
def test_vss_islands_not_joined(tmp_path):
    sketch = Sketch()
    sketch.ring(sketch.string(0, 0, "P"))
    sketch.ring(sketch.string(30000, 0, "N"))
    assert last(run(tmp_path, sketch)).startswith("guard_ring: FAIL")


@pytest.mark.xfail(strict=True, reason="listed miss: only MOS gates and poly resistors are looked for inside a "
                                       "string's ring, so a MIM capacitor there passes")
def test_mim_capacitor_inside(tmp_path):
    sketch = Sketch()
    outlines, rings = pair(sketch)
    sketch.top.shapes(sketch.layout.layer(36, 0)).insert(outlines["N"].moved(0, 800))
    assert last(run(tmp_path, sketch)).startswith("guard_ring: FAIL")


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def refused(capsys, args, words):
    assert guard_ring.main([str(arg) for arg in args]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("guard_ring: ") and words in lines[0], captured.err


@pytest.fixture
def good_gds(tmp_path):
    sketch = Sketch()
    pair(sketch)
    return sketch.write(tmp_path / "good.gds")


def test_missing_gds(tmp_path, capsys):
    refused(capsys, ["--design", DESIGN, tmp_path / "none.gds"], "cannot read the GDS file")


@pytest.mark.parametrize("content, words", [
    (b"", "not a GDS file"),
    (b"maple_interp is drawn by make layout\n", "not a GDS file"),
    (bytes(range(256)) * 8, "not a GDS file"),
    ("truncated", "garbled GDS"),
])
def test_garbled_gds(tmp_path, capsys, good_gds, content, words):
    path = tmp_path / "bad.gds"
    path.write_bytes(good_gds.read_bytes()[:len(good_gds.read_bytes()) // 2] if content == "truncated" else content)
    refused(capsys, ["--design", DESIGN, path], words)


def test_cell_not_in_gds(capsys, good_gds):
    refused(capsys, ["--design", DESIGN, "--cell", "maple_ring", good_gds], "no cell maple_ring")


def test_cell_without_strings(capsys, good_gds):
    refused(capsys, ["--design", DESIGN, "--cell", "maple_delay", good_gds], "holds no interpolator strings")


def test_missing_design(tmp_path, capsys, good_gds):
    refused(capsys, ["--design", tmp_path / "none.yaml", good_gds], "cannot read the design file")


@pytest.mark.parametrize("old, new, words", [
    ("interp:", "interp: [", "not valid YAML"),
    ("interp:", "interpolator:", "missing or garbled entry 'interp'"),
    ("kit: ihp-sg13g2", "kit: nokit", "unknown kit 'nokit'"),
])
def test_garbled_design(tmp_path, capsys, good_gds, old, new, words):
    refused(capsys, ["--design", design_with(tmp_path, old, new), good_gds], words)


def test_command_line(tmp_path, good_gds):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    command = [sys.executable, "-m", "maple.checks.guard_ring", "--design", str(DESIGN), "--cell", "maple_interp"]
    result = subprocess.run(command + [str(good_gds)], capture_output=True, text=True, env=env, timeout=60)
    assert result.returncode == 0 and result.stdout.splitlines()[-1] == "guard_ring: PASS", result.stderr
    result = subprocess.run(command + [str(tmp_path / "none.gds")], capture_output=True, text=True, env=env, timeout=60)
    assert result.returncode != 0 and result.stdout == "" and len(result.stderr.splitlines()) == 1


# ------------------------------------------------------------------------------
# Drawn interpolator
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH, so the generator cannot be run"
    out = tmp_path_factory.mktemp("drawn") / "maple_interp.gds"
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = str(Path(env.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout")
    # the kit's PCell library keeps fixed-name scratch files in the temporary folder
    env["TMPDIR"] = str(out.parent)
    result = subprocess.run(
        [klayout, "-zz", "-r", str(DRAW), "-rd", "cell=maple_interp", "-rd", f"design={DESIGN}", "-rd", f"out={out}"],
        capture_output=True, text=True, env=env, timeout=300,
    )
    assert result.returncode == 0, result.stderr
    return out


def test_drawn_interp_passes(drawn):
    report = guard_ring.check(drawn, DESIGN, "maple_interp")
    assert [line.split()[0] for line in report.lines()[:-1]] == ["P0", "N0"]
    assert last(report) == "guard_ring: PASS"


def test_drawn_interp_flattened_passes(tmp_path, drawn):
    layout = db.Layout()
    layout.read(str(drawn))
    top = layout.cell("maple_interp")
    top.flatten(True)
    assert [cell.name for cell in layout.each_cell()] == ["maple_interp"]
    path = tmp_path / "flat.gds"
    layout.write(str(path))
    assert last(guard_ring.check(path, DESIGN, "maple_interp")) == "guard_ring: PASS"
