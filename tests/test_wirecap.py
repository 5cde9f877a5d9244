# ------------------------------------------------------------------------------
# test_wirecap.py: tap-net capacitance of the extracted ring
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from maple import MapleError, wirecap, wiring

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wirecap"
EXTRACTED = ROOT / "build" / "extracted"
SCHEMATIC = ROOT / "cells" / "maple_ring.spice"
HERE = {**os.environ, "PYTHONPATH": str(ROOT / "src")}


def ring_case(tmp_path, edit=lambda text: text, name="maple_ring.spice"):
    path = tmp_path / name
    path.write_text(edit((CASES / "maple_ring.spice").read_text()))
    return path


def valued(element, value):
    """Edit that gives one capacitor of the ring case a new value."""
    return lambda text: re.sub(rf"^({element} \S+ \S+) \S+$", rf"\g<1> {value}", text, count=1, flags=re.M)


def measured(path, extracted=CASES):
    _, rows = wirecap.measure(path, SCHEMATIC, extracted, 11, 4)
    return rows, wirecap.group(rows, 4)


def by_net(rows):
    return {row.net: row for row in rows}


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------
def test_value_forms_and_continuations():
    # 1f, 1fF, 1000a, 1e-15, 0.001p, 1F (femto in SPICE) and a continued 1f; a self-capacitor counts nowhere
    forms = wirecap.read(CASES / "forms.spice", "forms")
    assert forms.neighbours("A")["VSS"] == pytest.approx(7.0)
    assert forms.neighbours("A")["B"] == pytest.approx(2.5)
    assert forms.neighbours("B") == {"A": pytest.approx(2.5)}
    assert forms.capacitors == 9
    assert forms.instances == [("X1", ["A", "B", "VSS"], "RPPD")]


def hand_sum(path, net):
    """Capacitance on one net, added up line by line apart from the reader."""
    total = 0.0
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if line.startswith("C") and net in fields[1:3]:
            total += float(fields[3]) * 1e15
    return total


def extracted(name):
    path = EXTRACTED / f"{name}.spice"
    assert path.is_file(), f"{path} is missing: make extract writes it"
    return path


def test_extracted_cell_net_by_hand():
    interp = wirecap.read(extracted("maple_interp"), "maple_interp")
    assert sum(interp.neighbours("P4").values()) == pytest.approx(hand_sum(extracted("maple_interp"), "P4"), abs=1e-6)


def test_extracted_ring_own_wiring_by_hand():
    # TP8 is the output of XD2 and the input of XD3, P0 of XI2 and N4 of XI1
    _, rows = wirecap.measure(extracted("maple_ring"), ROOT / "cells" / "maple_ring.spice", EXTRACTED, 11, 4)
    own = next(row for row in rows if row.net == "TP8").own_ff
    cells = (hand_sum(extracted("maple_delay"), "OUTP") + hand_sum(extracted("maple_delay"), "INP")
             + hand_sum(extracted("maple_interp"), "P0") + hand_sum(extracted("maple_interp"), "N4"))
    assert own == pytest.approx(hand_sum(extracted("maple_ring"), "TP8") - cells, abs=1e-6)


@pytest.mark.parametrize("edit, words", [
    (valued("CWP5", "22.5pz"), "garbled value '22.5pz' of CWP5"),
    (valued("CWP5", "-1.4f"), "not a capacitance"),
    (lambda text: text.replace("CX8 TP8 TN8 0.85f", "CX8 TP8 TN8"), "cannot parse element line 'CX8 TP8 TN8'"),
    (lambda text: text.replace("CX8 TP8 TN8 0.85f", "CX8 TP8 TN8 0.85f m=2"), "cannot parse element line"),
    (lambda text: text.replace("* counter-clock buffer", "L1 TP0 TP1 1n"), "cannot parse element line 'L1 TP0 TP1 1n'"),
    (lambda text: text.replace("* counter-clock buffer", ".param wire=1"), "cannot parse element line"),
    (lambda text: "+ stray\n" + text, "continuation line with nothing before it"),
    (lambda text: text.replace(".subckt maple_ring", ".subckt maple_rung"), "no .subckt maple_ring"),
    (lambda text: text.replace(".ends maple_ring", ""), "no .ends after .subckt maple_ring"),
    (lambda text: ".subckt sg13_lv_nmos D G S B\n.ends\n" + text, "not flat, X1 calls a subcircuit"),
])
def test_bad_ring_netlist(tmp_path, edit, words):
    with pytest.raises(MapleError, match=re.escape(words)):
        measured(ring_case(tmp_path, edit))


# ------------------------------------------------------------------------------
# Own wiring of each tap net
# ------------------------------------------------------------------------------
def test_own_wiring_by_hand(tmp_path):
    rows, groups = measured(CASES / "maple_ring.spice")
    nets = by_net(rows)

    # TP4: 8.4 to VSS, 0.85 to TN4, 0.5 to d1_head in the ring; the cells put 1.0 (XD1 OUTP),
    # 0.5 (XD2 INP), 0.2 (XI1 P0), 0.2 (XI0 N4) to VSS, 0.25 to TN4 and 0.5 to XD1 head on it
    assert nets["TP4"].ring_ff == pytest.approx(9.75)
    assert nets["TP4"].cells_ff == pytest.approx(2.65)
    assert nets["TP4"].own_ff == pytest.approx(7.1)
    assert nets["TP4"].ground_ff == pytest.approx(6.5)
    assert (nets["TP4"].neighbour, nets["TP4"].neighbour_ff) == ("TN4", pytest.approx(0.6))

    # TP0 also carries the buffer's input: 0.4 to VSS and 0.2 to its inner net
    assert nets["TP0"].cells_ff == pytest.approx(3.25)
    assert nets["TP0"].own_ff == pytest.approx(7.1)

    # inner taps: 1.4 to VSS less 0.3 of the string, and the wiring to the next taps
    assert [nets[f"TP{index}"].own_ff for index in (1, 2, 3)] == pytest.approx([1.2, 1.25, 1.15])
    assert [nets[f"TN{index}"].own_ff for index in (1, 2, 3)] == pytest.approx([1.15, 1.25, 1.2])
    assert nets["TP1"].coupling_ff == pytest.approx(0.1)
    assert nets["TP2"].coupling_ff == pytest.approx(0.15)

    assert [group.name for group in groups] == ["P0", "P1", "P2", "P3", "N0", "N1", "N2", "N3"]
    assert all(len(group.rows) == 11 for group in groups)
    assert [group.mean_ff for group in groups] == pytest.approx([7.1, 1.2, 1.25, 1.15, 7.1, 1.15, 1.25, 1.2])
    assert not any(row.beyond_aim for row in rows)


def test_largest_neighbour_both_orders():
    nets = by_net(measured(CASES / "maple_ring.spice")[0])
    # P strings couple 0.1 to the earlier tap and 0.05 to the later, N strings the other way round
    assert (nets["TP6"].neighbour, nets["TP6"].neighbour_ff) == ("TP5", pytest.approx(0.1))
    assert (nets["TN6"].neighbour, nets["TN6"].neighbour_ff) == ("TN7", pytest.approx(0.1))


def test_cells_inner_coupling_is_not_wiring(tmp_path):
    # a wire to a cell's inner net adds to the total but the layout's inner nets are never named
    rows, _ = measured(ring_case(tmp_path, valued("CHP8", "1.5f")))
    nets = by_net(rows)
    assert nets["TP8"].own_ff == pytest.approx(8.1)
    assert nets["TP8"].coupling_ff == pytest.approx(1.6)
    assert nets["TP8"].neighbour == "TN8"


@pytest.mark.parametrize("bump, beyond", [(0.29, False), (0.31, True)])
def test_aim_edge(tmp_path, bump, beyond):
    # TP5 up and TP9 down by the same step leave the mean of position 1 at 1.2 fF
    edit = lambda text: valued("CWP9", f"{1.4 - bump:g}f")(valued("CWP5", f"{1.4 + bump:g}f")(text))
    rows, groups = measured(ring_case(tmp_path, edit))
    nets = by_net(rows)
    assert groups[1].mean_ff == pytest.approx(1.2)
    assert nets["TP5"].deviation_ff == pytest.approx(bump)
    assert nets["TP9"].deviation_ff == pytest.approx(-bump)
    assert nets["TP5"].beyond_aim is beyond and nets["TP9"].beyond_aim is beyond
    assert len(groups[1].misses) == (2 if beyond else 0)
    assert sum(len(group.misses) for group in groups) == (2 if beyond else 0)


@pytest.mark.parametrize("up, down, worst, deviation", [
    (0.2, 0.25, "TP9", -0.25 + 0.05 / 11),
    (0.25, 0.2, "TP5", 0.25 - 0.05 / 11),
])
def test_worst_deviation_both_orders(tmp_path, up, down, worst, deviation):
    edit = lambda text: valued("CWP9", f"{1.4 - down:g}f")(valued("CWP5", f"{1.4 + up:g}f")(text))
    rows, groups = measured(ring_case(tmp_path, edit))
    assert groups[1].worst.net == worst
    assert groups[1].worst.deviation_ff == pytest.approx(deviation)
    assert worst in wirecap.summary(groups)


def test_missing_tap_net(tmp_path):
    drop = lambda text: text.replace(" TP16 TP17 TP18 ", " TP16 TP18 ")
    with pytest.raises(MapleError, match="no port TP17 on .subckt maple_ring"):
        measured(ring_case(tmp_path, drop))
    capacitors = lambda text: "\n".join(line for line in text.splitlines()
                                        if not (line.startswith("C") and " TP17 " in f" {line} ")) + "\n"
    with pytest.raises(MapleError, match="no capacitor on tap net TP17"):
        measured(ring_case(tmp_path, capacitors))


def test_missing_files(tmp_path):
    with pytest.raises(MapleError, match="absent.spice: cannot read"):
        measured(tmp_path / "absent.spice")
    for cell in ("maple_delay", "maple_cntbuf", "maple_bias"):
        (tmp_path / f"{cell}.spice").write_text((CASES / f"{cell}.spice").read_text())
    with pytest.raises(MapleError, match="maple_interp.spice: cannot read"):
        measured(CASES / "maple_ring.spice", extracted=tmp_path)


def test_cell_port_without_capacitor(tmp_path):
    for cell in wirecap.DRAWN:
        (tmp_path / f"{cell}.spice").write_text((CASES / f"{cell}.spice").read_text())
    text = (CASES / "maple_interp.spice").read_text()
    (tmp_path / "maple_interp.spice").write_text(text.replace("C4 P4 VSS 0.2f\n", ""))
    with pytest.raises(MapleError, match="no capacitor on port P4, which XI10 joins to TN0"):
        measured(CASES / "maple_ring.spice", extracted=tmp_path)

    # ports swapped in the extraction would subtract the wrong cell nets
    (tmp_path / "maple_interp.spice").write_text(text.replace("P0 P1 P2 P3 P4 N0", "P1 P0 P2 P3 P4 N0"))
    with pytest.raises(MapleError, match="differ from the schematic's"):
        measured(CASES / "maple_ring.spice", extracted=tmp_path)


def test_ports_on_one_net(tmp_path):
    # the 0.3 fF between the buffer's inputs vanishes when both join one net, in the ring as in the share
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "maple_cntbuf.spice").write_text((ROOT / "cells" / "maple_cntbuf.spice").read_text())
    (tmp_path / "cells" / "maple_ring.spice").write_text(
        ".subckt maple_ring T CNT_CLK VDD VSS\nXCNT T T CNT_CLK VDD VSS maple_cntbuf\n.ends maple_ring\n")
    (tmp_path / "maple_cntbuf.spice").write_text(
        (CASES / "maple_cntbuf.spice").read_text().replace("C4 OUT VSS 1f", "C4 OUT VSS 1f\nC5 INP INN 0.3f"))
    _, share, joins = wirecap.cells_share(tmp_path / "cells" / "maple_ring.spice", tmp_path)
    assert share["T"] == {"VSS": pytest.approx(0.8), "XCNT_AP": pytest.approx(0.2), "XCNT_AN": pytest.approx(0.2)}
    assert [(instance, port) for instance, port, _ in joins["T"]] == [("XCNT", "INP"), ("XCNT", "INN")]


# ------------------------------------------------------------------------------
# Estimate and command
# ------------------------------------------------------------------------------
def test_estimate_per_net():
    plan = wiring.Plan(12.5, 5, 7.0, 10.0, 60.0, 10.0, 7.5, 1.25, 0.25)
    from maple import design
    values = wirecap.estimate(design.load(ROOT / "design" / "maple_ring.yaml"), plan)
    assert len(values) == 88
    assert values["TP0"] == pytest.approx(7.75) and values["TN40"] == pytest.approx(7.5)
    assert values["TN43"] == pytest.approx(1.25)


def boxes(folder):
    """Stand-in GDS of the two cells that the wiring estimate measures, at the sizes of test_wiring."""
    import klayout.db as db

    folder.mkdir()
    for cell, (width, height) in {"maple_delay": (7100, 16480), "maple_interp": (50270, 7010)}.items():
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(cell)
        top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, width, height))
        layout.write(str(folder / f"{cell}.gds"))
    return folder


def wirecap_command(tmp_path, netlist, *more):
    return subprocess.run([sys.executable, "-m", "maple.cli", "wirecap", str(netlist), "--extracted", str(CASES),
                           "--gds", str(boxes(tmp_path / "gds")), *more],
                          capture_output=True, text=True, cwd=ROOT, env=HERE)


def test_command_table_and_ratios(tmp_path):
    done = wirecap_command(tmp_path, CASES / "maple_ring.spice", "--csv", str(tmp_path / "taps.csv"))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()

    # kit metal2 at 0.1156 fF/um: stage output 62.645 um = 7.2425 fF, inner tap 10.515 um = 1.2157 fF,
    # stub 5 um = 0.5781 fF on TP0 and TN0, so P0 holds 7.2425 + 0.5781 / 11 = 7.2951 fF
    assert "wiring estimate: stage output 7.242 fF, inner tap 1.216 fF, buffer stub on TP0 and TN0 0.578 fF" in lines
    assert re.search(r"^P0 +7\.295 +7\.100 +0\.97$", done.stdout, re.M)
    assert re.search(r"^P3 +1\.216 +1\.150 +0\.95$", done.stdout, re.M)
    assert "extracted over estimated wiring: stage outputs 0.97, inner taps 0.99" in lines
    assert lines[-2].startswith("aim of 0.3 fF from the position mean met on all 88 tap nets")

    rows = (tmp_path / "taps.csv").read_text().splitlines()
    assert len(rows) == 89
    assert rows[0].split(",")[:3] == ["net", "stage", "position"]
    assert rows[6] == "TP5,1,1,1.500,0.300,1.200,1.100,0.100,TP6,0.100,1.200,+0.000,within,1.216"


def test_command_reports_a_miss_and_succeeds(tmp_path):
    edit = lambda text: valued("CWN13", "1.09f")(valued("CWN9", "1.71f")(text))
    done = wirecap_command(tmp_path, ring_case(tmp_path, edit))
    assert done.returncode == 0, done.stderr
    assert "MISSED on 2 of 88 tap nets (TN9 +0.310, TN13 -0.310)" in done.stdout.splitlines()[-1]


@pytest.mark.parametrize("edit, words", [
    (valued("CWP5", "22.5pz"), "garbled value '22.5pz'"),
    (lambda text: text.replace(".subckt maple_ring", ".subckt maple_rung"), "no .subckt maple_ring"),
    (lambda text: text.replace("CWP17 TP17 VSS", "CWP17 TP16 VSS").replace("CC17 TP17", "CC17 TP16"),
     "no capacitor on tap net TP17"),
])
def test_command_refuses_with_one_line(tmp_path, edit, words):
    done = wirecap_command(tmp_path, ring_case(tmp_path, edit), "--csv", str(tmp_path / "taps.csv"))
    assert done.returncode == 1
    assert len(done.stderr.strip().splitlines()) == 1 and words in done.stderr
    assert not (tmp_path / "taps.csv").exists()


def test_command_missing_netlist(tmp_path):
    done = wirecap_command(tmp_path, tmp_path / "absent.spice")
    assert done.returncode == 1
    assert len(done.stderr.strip().splitlines()) == 1 and "absent.spice: cannot read" in done.stderr
