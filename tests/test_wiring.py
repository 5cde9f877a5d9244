# ------------------------------------------------------------------------------
# test_wiring.py: wiring estimate and the composed netlist
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from maple import MapleError, compose, design, netlist, wiring

ROOT = Path(__file__).resolve().parents[1]
DESIGN = design.load(ROOT / "design" / "maple_ring.yaml")
RULES = """\
extract
 style ngspice variants (),(lvs)
variants (lvs)
 defaultareacap allm2 metal2 1.0
variants ()
 defaultsidewall    allm2 metal2 40.981 -0.033
 defaultareacap     allm2 metal2 18.180
 defaultperimeter   allm2 metal2 34.798
variants (hrhc)
 defaultareacap     allm2 metal2 99.0
"""


# ------------------------------------------------------------------------------
# Kit capacitance
# ------------------------------------------------------------------------------
def test_kit_metal2_by_hand():
    rules = wiring.metal()
    # 0.2 um x 18.18 aF/um2, two edges of 34.798 aF/um, a neighbour 1 um away at 40.981 / 0.967 aF/um
    assert rules.per_um(neighbour=float("inf")) == pytest.approx(0.2 * 18.18 + 2 * 34.798, abs=0.01)
    assert rules.per_um() == pytest.approx(3.636 + 69.596 + 40.981 / 0.967, abs=0.01)


def test_nominal_section_is_read(tmp_path):
    path = tmp_path / "rules.tech"
    path.write_text(RULES)
    assert wiring.metal(path=path) == wiring.Metal(18.18, 34.798, 40.981, -0.033)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("variants ()\n", "variants (x)\n"), "no nominal"),
    (lambda text: text.replace(" defaultperimeter   allm2 metal2 34.798\n", ""), "no defaultperimeter"),
    (lambda text: text.replace("18.180", "18.1q0"), "no defaultareacap"),
    (lambda text: text.replace("18.180", "-18.180"), "not positive"),
])
def test_garbled_rules(tmp_path, edit, message):
    path = tmp_path / "rules.tech"
    path.write_text(edit(RULES))
    with pytest.raises(MapleError, match=message):
        wiring.metal(path=path)


def test_missing_rules(tmp_path):
    with pytest.raises(MapleError, match="cannot read"):
        wiring.metal(path=tmp_path / "absent.tech")


# ------------------------------------------------------------------------------
# Floorplan arithmetic
# ------------------------------------------------------------------------------
def test_plan_by_hand():
    rules = wiring.Metal(18.18, 34.798, 40.981, -0.033)
    plan = wiring.plan(11, (7.1, 16.48), (50.27, 7.01), rules)
    # a string is 25.135 um wide and spans two pitches; 22 strings, 5 a row, 5 rows, 3 on a side
    assert plan.pitch == pytest.approx(12.5675)
    assert plan.rows == 5
    assert plan.string_distance == pytest.approx((0.5 + 1.5 + 2.5) / 3 * 7.01)
    assert plan.output_length == pytest.approx(2 * 12.5675 + 16.48 + 2 * 10.515)
    assert plan.tap_length == pytest.approx(10.515)
    assert plan.output_ff == pytest.approx(62.645 * 0.1156115, rel=1e-5)
    assert plan.tap_ff == pytest.approx(10.515 * 0.1156115, rel=1e-5)
    assert plan.buffer_ff == pytest.approx(5.0 * 0.1156115, rel=1e-5)


def test_wide_stage_sets_the_pitch():
    plan = wiring.plan(11, (20.0, 16.0), (50.0, 7.0), wiring.Metal(18.18, 34.798, 40.981, -0.033))
    assert plan.pitch == 20.0


@pytest.mark.parametrize("stages, delay, interp", [(1, (7, 16), (50, 7)), (11, (0, 16), (50, 7)), (11, (7, 16), (50, -7))])
def test_plan_refuses_bad_sizes(stages, delay, interp):
    with pytest.raises(MapleError):
        wiring.plan(stages, delay, interp, wiring.Metal(18.18, 34.798, 40.981, -0.033))


def test_cell_size(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("box")
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 7100, 16480))
    layout.write(str(tmp_path / "box.gds"))
    assert wiring.cell_size(tmp_path / "box.gds") == pytest.approx((7.1, 16.48))
    (tmp_path / "bad.gds").write_bytes(b"not a layout")
    with pytest.raises(MapleError, match="cannot read"):
        wiring.cell_size(tmp_path / "bad.gds")
    with pytest.raises(MapleError, match="cannot read"):
        wiring.cell_size(tmp_path / "absent.gds")


# ------------------------------------------------------------------------------
# Composition
# ------------------------------------------------------------------------------
def plan_of(output_ff, tap_ff, buffer_ff=0.0):
    return wiring.Plan(12.5, 5, 7.0, 10.0, 60.0, 10.0, output_ff, tap_ff, buffer_ff)


def test_capacitors_on_every_tap_net():
    lines = wiring.capacitors(DESIGN, plan_of(7.5, 1.25, 0.25))
    assert len(lines) == 88
    assert "CWP0 TP0 VSS 7.75f" in lines and "CWN0 TN0 VSS 7.75f" in lines
    assert "CWP40 TP40 VSS 7.5f" in lines and "CWN40 TN40 VSS 7.5f" in lines
    assert "CWP1 TP1 VSS 1.25f" in lines and "CWN43 TN43 VSS 1.25f" in lines


def test_composed_ring_carries_the_estimate():
    cells = compose.cells(DESIGN, plan=plan_of(7.5, 1.25))
    ring = cells["maple_ring"].splitlines()
    assert ring[-1] == ".ends maple_ring"
    assert sum(line.startswith("CW") for line in ring) == 88
    assert cells["maple_delay"] == netlist.render("maple_delay", DESIGN)


def test_extracted_cells(tmp_path):
    with pytest.raises(MapleError, match="run make extract"):
        compose.cells(DESIGN, extracted=tmp_path)
    for cell in compose.DRAWN:
        (tmp_path / f"{cell}.spice").write_text(netlist.render(cell, DESIGN).replace(f"* {cell}\n", "* extracted\n"))
    cells = compose.cells(DESIGN, extracted=tmp_path)
    assert cells["maple_bias"].startswith("* extracted")

    # ports in another order must not be composed
    text = (tmp_path / "maple_delay.spice").read_text()
    (tmp_path / "maple_delay.spice").write_text(text.replace("INP INN OUTP OUTN", "INN INP OUTP OUTN"))
    with pytest.raises(MapleError, match="differ from the schematic"):
        compose.cells(DESIGN, extracted=tmp_path)
    (tmp_path / "maple_delay.spice").write_text(text.replace(".ends maple_delay", ""))
    with pytest.raises(MapleError, match="no .ends"):
        compose.cells(DESIGN, extracted=tmp_path)


# ------------------------------------------------------------------------------
# What needs make extract and make layout first, and the default of the wiring
# ------------------------------------------------------------------------------
def extracted_folder(folder, cells=compose.DRAWN):
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        (folder / f"{cell}.spice").write_text(netlist.render(cell, DESIGN).replace(f"* {cell}\n", "* extracted\n"))
    return folder


def test_missing_extraction_names_make_extract(tmp_path):
    with pytest.raises(MapleError, match=r"absent: no such folder of extracted cells; run make extract first"):
        compose.cells(DESIGN, extracted=tmp_path / "absent")
    folder = extracted_folder(tmp_path / "part", compose.DRAWN[:-1])
    with pytest.raises(MapleError, match=r"maple_cntbuf.spice: missing; run make extract first"):
        compose.cells(DESIGN, extracted=folder)


def test_missing_layout_names_make_layout(tmp_path):
    with pytest.raises(MapleError, match=r"maple_delay.gds: missing, needed by the wiring estimate; run make layout first"):
        compose.wiring_plan(DESIGN, tmp_path)


@pytest.mark.parametrize("command", ["tune", "supply", "op", "probe"])
def test_missing_extraction_comes_before_the_layout(command, tmp_path, capsys):
    # with --extracted the wiring estimate is on, but a missing extraction is reported first
    from maple import cli
    extra = ["--vctrl", "0.6"] if command == "probe" else []
    assert cli.main([command, *extra, "--extracted", str(tmp_path / "absent"), "--gds", str(tmp_path / "nogds"),
                     "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "run make extract first" in error
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("arguments, wiring", [
    ([], "none"),
    (["--extracted", "{folder}"], "estimate"),
    (["--extracted", "{folder}", "--wiring", "none"], "none"),
    (["--wiring", "estimate"], "estimate"),
])
def test_wiring_default_follows_the_netlist(arguments, wiring, tmp_path, monkeypatch):
    # as in the Makefile: the estimate on the extracted cells unless WIRING=none, never by default
    # on the schematic
    from maple import cli
    folder = extracted_folder(tmp_path / "extracted")
    planned = []
    monkeypatch.setattr(compose, "wiring_plan", lambda design_, gds: planned.append(gds) or plan_of(7.5, 1.25))
    parsed = cli.build_parser().parse_args(["tune", *[word.format(folder=folder) for word in arguments]])
    _, cells, lines = cli.composed(parsed)
    assert f"ring wiring: {wiring};" in lines[0]
    assert len(planned) == (wiring == "estimate")
    assert sum(line.startswith("CW") for line in cells["maple_ring"].splitlines()) == (88 if wiring == "estimate" else 0)
    assert cells["maple_delay"].startswith("* extracted") == ("--extracted" in arguments)
