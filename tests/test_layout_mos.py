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

# a longer floor string in more units, a narrow sensing device, a longer start-up load and narrower mirrors
BIAS_SECOND = {
    "floor":        "{w: 1u, l: 30u, units: 8}",
    "degeneration": "{w: 1u, l: 5u, units: 2}",
    "floor_sense":  "{w: 0.5u, l: 2u, ng: 1}",
    "start_load":   "{w: 0.15u, l: 20u, ng: 1}",
    "header_diode": "{w: 6u, l: 0.13u, ng: 2}",
    "tail_mirror":  "{w: 6u, l: 0.13u, ng: 2}",
    "ctrl_input":   "{w: 2u, l: 0.5u, ng: 1}",
}

# small changes to the sizes of the design file, with a larger compensation device
BIAS_NEAR = {
    "floor_comp":  "{w: 3u, l: 3u, ng: 1}",
    "floor_sense": "{w: 16u, l: 1u, ng: 4}",
    "floor":       "{w: 1u, l: 4u, units: 8}",
    "ctrl_input":  "{w: 3u, l: 0.25u, ng: 1}",
}

# long gates on the start-up devices, a short wide floor string and an odd one
BIAS_LONG = {
    "start_pull":   "{w: 0.3u, l: 10u, ng: 1}",
    "start_sense":  "{w: 1u, l: 4u, ng: 2}",
    "floor_pass":   "{w: 3u, l: 1u, ng: 3}",
    "floor":        "{w: 1u, l: 20u, units: 12}",
    "degeneration": "{w: 1u, l: 20u, units: 4}",
}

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


def _bias_sizes(out):
    """Sizes measured in the drawn PCells: (kind, w, l, ng) of every MOS and (w, l) of every rppd unit."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(out))
    top = layout.top_cell()

    def region(cell, spec):
        index = layout.find_layer(*spec)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    found = []
    for instance in top.each_inst():
        cell = layout.cell(instance.cell_index)
        kind = cell.name.split("$")[0]
        if kind in ("nmos", "pmos"):
            channels = [polygon.bbox().to_dtype(layout.dbu) for polygon in
                        (region(cell, (1, 0)) & region(cell, (5, 0))).merged().each()]
            found.append((kind, round(sum(box.height() for box in channels), 3), round(channels[0].width(), 3),
                          len(channels)))
        elif kind == "rppd":
            body = region(cell, (128, 0)).bbox().to_dtype(layout.dbu)
            found.append(("rppd", round(body.width(), 3), round(body.height(), 3)))
    return sorted(found)


def _bias_expected(design):
    sizes = design_file.load(design)
    expected = []
    for kind, names in (("nmos", ("floor_pass", "floor_sense", "start_sense", "start_pull", "ctrl_input",
                                  "tail_diode")),
                        ("pmos", ("start_load", "floor_comp", "floor_bias", "header_diode", "tail_mirror"))):
        for name in names:
            device = sizes.mos[f"bias.{name}"]
            expected.append((kind, round(device.w, 3), round(device.l, 3), device.ng))
    for name in ("degeneration", "floor"):
        resistor = sizes.res[f"bias.{name}"]
        expected += [("rppd", round(resistor.w, 3), round(resistor.l, 3))] * resistor.units
    return sorted(expected)


def _flat(out):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(out))
    top = layout.top_cell()
    regions, texts = {}, {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        regions[(info.layer, info.datatype)] = db.Region(top.begin_shapes_rec(index)).merged()
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts[shape.text_string] = ((info.layer, info.datatype), shape.text_dpos)
    return top.dbbox(), regions, texts


# ------------------------------------------------------------------------------
# Good sizes
# ------------------------------------------------------------------------------
# sizes of the design file, a second set with longer tail and header, and keepers larger than tiny inverters
DELAY_SIZES = [
    {},
    {"inverter_n": "{w: 4u, l: 0.13u, ng: 2}", "inverter_p": "{w: 8u, l: 0.13u, ng: 2}",
     "tail": "{w: 16u, l: 0.18u, ng: 2}", "header": "{w: 36u, l: 0.18u, ng: 6}",
     "keeper_n": "{w: 0.5u, l: 0.13u, ng: 1}", "keeper_p": "{w: 1u, l: 0.13u, ng: 1}"},
    {"inverter_n": "{w: 0.3u, l: 0.13u, ng: 1}", "inverter_p": "{w: 0.3u, l: 0.13u, ng: 1}",
     "keeper_n": "{w: 2u, l: 0.5u, ng: 1}", "keeper_p": "{w: 3u, l: 0.5u, ng: 3}"},
]


@pytest.mark.parametrize("cell, entries", [
    *(("maple_delay", entries) for entries in DELAY_SIZES),
    ("maple_bias", {}),
    ("maple_bias", {"ctrl_input": "{w: 2u, l: 1u, ng: 1}", "degeneration": "{w: 1u, l: 8u, units: 3}",
                    "floor": "{w: 1u, l: 30u, units: 9}", "header_diode": "{w: 4u, l: 0.13u, ng: 2}",
                    "tail_mirror": "{w: 4u, l: 0.13u, ng: 2}", "tail_diode": "{w: 2u, l: 0.13u, ng: 1}"}),
    ("maple_bias", {"floor": "{w: 1u, l: 20u, units: 6}", "degeneration": "{w: 1u, l: 6.005u, units: 4}"}),
    ("maple_bias", {"header_diode": "{w: 20u, l: 0.13u, ng: 1}", "tail_mirror": "{w: 20u, l: 0.13u, ng: 1}",
                    "ctrl_input": "{w: 18u, l: 2u, ng: 6}", "floor": "{w: 1u, l: 20u, units: 6}"}),
    ("maple_bias", BIAS_SECOND),
    ("maple_bias", BIAS_NEAR),
    ("maple_bias", BIAS_LONG),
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
        assert (kinds["nmos"], kinds["pmos"], kinds["ptap1"], kinds["ntap1"]) == (5, 5, 1, 1)
    elif cell == "maple_cntbuf":
        assert (kinds["nmos"], kinds["pmos"]) == (5, 5)
    else:
        sizes = design_file.load(design)
        units = sizes.res["bias.degeneration"].units + sizes.res["bias.floor"].units
        assert (kinds["nmos"], kinds["pmos"], kinds["rppd"]) == (6, 5, units)
        assert _bias_sizes(out) == _bias_expected(design)


@pytest.mark.parametrize("entries", DELAY_SIZES[:2])
def test_delay_ports_on_the_edges(tmp_path, entries):
    """The ring abuts its stages, so each port must reach the edge that the next stage meets."""
    result, out, _ = _run(tmp_path, "maple_delay", **entries)
    assert result.returncode == 0, result.stderr
    outline, regions, texts = _flat(out)

    def line_at(layer, net):
        spec, point = texts[net]
        assert spec[0] == layer[0], f"{net} is labelled on layer {spec[0]}, not {layer[0]}"
        found = [polygon.bbox() for polygon in regions[layer].each() if polygon.bbox().contains(point.to_itype(0.001))]
        assert found, f"no {layer} shape under the {net} label"
        return found[0].to_dtype(0.001)

    for net in ("VSS", "VDD", "VBN", "VBP"):
        line = line_at((8, 0) if net in ("VSS", "VDD") else (10, 0), net)
        assert (line.left, line.right) == (outline.left, outline.right), net
    for net in ("INP", "INN"):
        assert line_at((30, 0), net).left == outline.left, net
    for net in ("OUTP", "OUTN"):
        assert line_at((30, 0), net).right == outline.right, net
    well = regions[(32, 0)].bbox().to_dtype(0.001)
    assert (well.left, well.right) == (outline.left, outline.right), "nBuLay does not end at both edges"


@pytest.mark.parametrize("entries", [{}, BIAS_SECOND, BIAS_NEAR],
                         ids=["maple_bias-today", "maple_bias-second", "maple_bias-near"])
def test_bias_ports_on_the_edges(tmp_path, entries):
    """Bias lines and VCTRL leave on Metal3 at the right edge; the rails span the cell."""
    result, out, _ = _run(tmp_path, "maple_bias", **entries)
    assert result.returncode == 0, result.stderr
    outline, regions, texts = _flat(out)
    for net, layer in (("VCTRL", (30, 0)), ("VBN", (30, 0)), ("VBP", (30, 0)), ("VSS", (8, 0)), ("VDD", (8, 0))):
        spec, point = texts[net]
        assert spec[0] == layer[0], f"{net} is labelled on layer {spec[0]}, not {layer[0]}"
        found = [polygon.bbox() for polygon in regions[layer].each() if polygon.bbox().contains(point.to_itype(0.001))]
        assert found, f"no {layer} shape under the {net} label"
        line = found[0].to_dtype(0.001)
        assert line.right == outline.right, net
        if net in ("VSS", "VDD"):
            assert line.left == outline.left, net


@pytest.mark.parametrize("entries", DELAY_SIZES[:2])
def test_delay_halves_are_mirrored(tmp_path, entries):
    """Devices and Metal1 mirror about the centre line; the tail and header have an even ng here."""
    import klayout.db as db

    result, out, _ = _run(tmp_path, "maple_delay", **entries)
    assert result.returncode == 0, result.stderr
    outline, regions, _ = _flat(out)
    mirror = db.Trans(db.Trans.M90, round(outline.width() / 0.001), 0)
    for name, layer in (("Activ", (1, 0)), ("GatPoly", (5, 0)), ("Cont", (6, 0)), ("Metal1", (8, 0)),
                        ("Via1", (19, 0)), ("pSD", (14, 0)), ("NWell", (31, 0))):
        region = regions[layer]
        assert (region ^ region.transformed(mirror)).is_empty(), f"{name} is not mirrored about the centre line"


# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------
def _outside_rings(out):
    """Gates of each kind that no closed tap ring of the matching kind holds."""
    import klayout.db as db

    _, regions, _ = _flat(out)
    active, implant, well, poly = (regions.get(spec, db.Region()) for spec in ((1, 0), (14, 0), (31, 0), (5, 0)))
    gates = active & poly
    found = {}
    for kind, taps, group in (("ptap", (active & implant) - well - poly, gates - well),
                              ("ntap", (active & well) - implant - poly, gates & well)):
        holes = db.Region()
        for polygon in taps.merged().each():
            for index in range(polygon.holes()):
                holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
        assert not group.is_empty(), f"no gates for the {kind} ring to hold"
        found[kind] = group - holes
    return found


@pytest.mark.parametrize("cell, entries", [
    *(("maple_delay", entries) for entries in DELAY_SIZES),
    ("maple_cntbuf", {}),
    ("maple_cntbuf", CNTBUF_SECOND),
    *(("maple_bias", entries) for entries in ({}, BIAS_SECOND, BIAS_NEAR, BIAS_LONG)),
])
def test_mos_groups_in_rings(tmp_path, cell, entries):
    """Every nFET gate lies inside a closed ptap ring and every pFET gate inside a closed ntap ring."""
    result, out, _ = _run(tmp_path, cell, **entries)
    assert result.returncode == 0, result.stderr
    for kind, stray in _outside_rings(out).items():
        assert stray.is_empty(), f"{kind}: gates outside every ring at {stray.bbox().to_dtype(0.001)}"


# ------------------------------------------------------------------------------
# Bad sizes
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell, key, value, words", [
    ("maple_delay", "inverter_n", "{l: 0.13u, ng: 2}", "delay.inverter_n: missing size 'w'"),
    ("maple_delay", "keeper_p", "{w: 0.6u, ng: 1}", "delay.keeper_p: missing size 'l'"),
    ("maple_bias", "floor", "{w: 1u, units: 8}", "bias.floor: missing size 'l'"),
    ("maple_bias", "tail_mirror", "{l: 0.13u, ng: 1}", "bias.tail_mirror: missing size 'w'"),
    ("maple_bias", "floor_sense", "{l: 4u, ng: 1}", "bias.floor_sense: missing size 'w'"),
    ("maple_bias", "start_load", "{w: 0.15u, ng: 1}", "bias.start_load: missing size 'l'"),
    ("maple_bias", "start_sense", "{w: 2u, l: 0.5u}", "bias.start_sense: missing or garbled count 'ng'"),
    ("maple_bias", "floor_comp", "{l: 2u, ng: 1}", "bias.floor_comp: missing size 'w'"),
    ("maple_bias", "floor_comp", "", "bias: missing or garbled entry 'floor_comp'"),
    ("maple_cntbuf", "input_n", "{l: 0.13u, ng: 1}", "cntbuf.input_n: missing size 'w'"),
])
def test_missing_size(tmp_path, cell, key, value, words):
    result, out, _ = _run(tmp_path, cell, **{key: value})
    _assert_refused(result, out, words)


@pytest.mark.parametrize("cell, key, value, words", [
    ("maple_delay", "tail", "{w: 2pz, l: 0.13u, ng: 4}", "delay.tail.w"),
    ("maple_delay", "keeper_n", "{w: 0.3u, l: 0.13uu, ng: 1}", "delay.keeper_n.l"),
    ("maple_delay", "header", "{w: 48u, l: 0.13u, ng: eight}", "delay.header: missing or garbled count 'ng'"),
    ("maple_bias", "ctrl_input", "{w: 2pz, l: 0.5u, ng: 1}", "bias.ctrl_input.w"),
    ("maple_bias", "degeneration", "{w: 1u, l: 6u, units: two}", "count 'units'"),
    ("maple_bias", "start_pull", "{w: 0.3u, l: 1qu, ng: 1}", "bias.start_pull.l"),
    ("maple_bias", "floor_pass", "{w: 1u, l: 0.5u, ng: one}", "bias.floor_pass: missing or garbled count 'ng'"),
    ("maple_bias", "floor_bias", "{w: 1u, l: 0.13u, ng: 1.5}", "bias.floor_bias: missing or garbled count 'ng'"),
    ("maple_bias", "floor_comp", "{w: 2u, l: 2qu, ng: 1}", "bias.floor_comp.l"),
    ("maple_bias", "floor_comp", "{w: 2u, l: 2u, ng: two}", "bias.floor_comp: missing or garbled count 'ng'"),
    ("maple_cntbuf", "driver_n", "{w: 2pz, l: 0.13u, ng: 1}", "cntbuf.driver_n.w"),
    ("maple_cntbuf", "middle_p", "{w: 1.2u, l: 0.13u, ng: 0}", "cntbuf.middle_p: missing or garbled count 'ng'"),
])
def test_garbled_size(tmp_path, cell, key, value, words):
    result, out, _ = _run(tmp_path, cell, **{key: value})
    _assert_refused(result, out, words)


@pytest.mark.parametrize("cell, key, value, words", [
    ("maple_delay", "inverter_p", "{w: 12.02u, l: 0.13u, ng: 4}", "finger width 3.005 um is not a multiple of 10 nm"),
    ("maple_delay", "keeper_n", "{w: 0.305u, l: 0.13u, ng: 1}", "finger width 0.305 um is not a multiple of 10 nm"),
    ("maple_delay", "header", "{w: 48u, l: 0.1325u, ng: 8}", "l 0.1325 um is off the 5 nm grid"),
    ("maple_bias", "floor", "{w: 1u, l: 25.0025u, units: 8}", "l 25.0025 um is off the 5 nm grid"),
    ("maple_bias", "header_diode", "{w: 4.01u, l: 0.13u, ng: 2}", "finger width 2.005 um is not a multiple of 10 nm"),
    ("maple_bias", "start_sense", "{w: 2.005u, l: 0.5u, ng: 1}",
     "bias.start_sense: finger width 2.005 um is not a multiple of 10 nm"),
    ("maple_bias", "floor_sense", "{w: 0.3u, l: 4.0025u, ng: 1}", "bias.floor_sense: l 4.0025 um is off the 5 nm grid"),
    ("maple_bias", "start_load", "{w: 0.15u, l: 10.001u, ng: 1}", "bias.start_load: l 10.001 um is off the 5 nm grid"),
    ("maple_bias", "floor_comp", "{w: 2.005u, l: 2u, ng: 1}",
     "bias.floor_comp: finger width 2.005 um is not a multiple of 10 nm"),
    ("maple_bias", "degeneration", "{w: 1u, l: 2.0025u, units: 1}",
     "bias.degeneration: l 2.0025 um is off the 5 nm grid"),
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
