# ------------------------------------------------------------------------------
# test_probe.py: device groups, sample figures and the mismatch switch
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from maple import MapleError, design, kit, netlist, probe

from synthetic import CODES, COUNT, LSB, tap_waves, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
DESIGN = design.load(ROOT / "design" / "maple_ring.yaml")
SOURCE_COUPLED = design.load(ROOT / "tests" / "cases" / "source_coupled.yaml")

# instance lines in the form of signoff's extraction of maple_delay
EXTRACTED_DELAY = """\
.subckt maple_delay INP INN OUTP OUTN VBN VBP VDD VSS
X0 head VBP VDD VDD sg13_lv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=6u l=0.13u pre_layout=0
X1 OUTP OUTN head VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=0.6u l=0.13u pre_layout=0
X2 VSS VBN tail VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=6u l=0.13u pre_layout=0
X5 tail INP OUTP VSS sg13_lv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=3u l=0.13u pre_layout=0
Cw0 INN INP 2.449e-16
.ends maple_delay
"""


def schematic_cells(loaded=DESIGN):
    return {cell: netlist.render(cell, loaded) for cell in netlist.CELLS}


# ------------------------------------------------------------------------------
# Device groups
# ------------------------------------------------------------------------------
def groups_of(loaded):
    cells = schematic_cells(loaded)
    groups = {}
    for cell in ("maple_delay", "maple_bias", "maple_interp", "maple_cntbuf"):
        for line in cells[cell].splitlines():
            if line.startswith("X"):
                groups.setdefault(probe.group_of(cell, line, loaded.architecture), []).append(line.split()[0])
    return groups


def test_schematic_groups():
    groups = groups_of(DESIGN)
    assert sorted(groups["inverter"]) == ["XMNN", "XMNP", "XMPN", "XMPP"]
    assert groups["tail"] == ["XMTAIL"] and groups["header"] == ["XMHEAD"]
    assert sorted(groups["keeper"]) == ["XMKNN", "XMKNP", "XMKPN", "XMKPP"]
    assert len(groups["bias"]) == 11 + DESIGN.res["bias.degeneration"].units + DESIGN.res["bias.floor"].units
    assert len(groups["interp"]) == 20
    assert len(groups["cntbuf"]) == 10
    assert set(groups) == set(probe.GROUPS["complementary"])


def test_source_coupled_groups():
    groups = groups_of(SOURCE_COUPLED)
    assert sorted(groups["pair"]) == ["XMINN", "XMINP"]
    assert groups["tail"] == ["XMTAIL"]
    assert sorted(groups["load_diode"]) == ["XMLDN", "XMLDP"]
    assert sorted(groups["load_bias"]) == ["XMLBN", "XMLBP"]
    assert len(groups["bias"]) == 7 + SOURCE_COUPLED.res["bias.degeneration"].units + SOURCE_COUPLED.res["bias.floor"].units
    assert len(groups["cntbuf"]) == 9
    assert set(groups) == set(probe.GROUPS["source_coupled"])


def test_extracted_groups():
    found = [probe.group_of("maple_delay", line) for line in EXTRACTED_DELAY.splitlines()[1:5]]
    assert found == ["header", "keeper", "tail", "inverter"]
    found = [probe.group_of("maple_delay", line, "source_coupled") for line in EXTRACTED_DELAY.splitlines()[1:5]]
    assert found == ["load_bias", "load_diode", "tail", "pair"]


@pytest.mark.parametrize("cell, line", [
    ("maple_delay", "X9 OUTP TAIL VSS VSS sg13_lv_nmos w=1u l=0.13u"),
    ("maple_delay", "X9 OUTP INP TAIL VSS rppd w=1u l=1u"),
    ("maple_interp", "X9 P0 PA VSS sg13_lv_nmos w=1u l=0.13u"),
    ("maple_cntbuf", "X9 OUT INV VSS rppd w=1u l=1u"),
    ("nokit_cell", "X9 A B VSS rppd w=1u l=1u"),
])
def test_unknown_device_fails(cell, line):
    with pytest.raises(MapleError, match="no device group"):
        probe.group_of(cell, line)


@pytest.mark.parametrize("loaded, keep", [(loaded, keep) for loaded in (DESIGN, SOURCE_COUPLED)
                                           for keep in probe.GROUPS[loaded.architecture]])
def test_restrict_keeps_one_group(loaded, keep):
    restricted = probe.restrict(schematic_cells(loaded), keep, loaded.architecture)
    for cell in ("maple_delay", "maple_bias", "maple_interp", "maple_cntbuf"):
        for line in restricted[cell].splitlines():
            if line.startswith("X"):
                kept = probe.group_of(cell, line.replace(" mm_ok=0", ""), loaded.architecture) == keep
                assert line.endswith("mm_ok=0") != kept, line
    assert restricted["maple_ring"] == schematic_cells(loaded)["maple_ring"]


def test_group_of_the_other_architecture_is_refused():
    with pytest.raises(MapleError, match="unknown device group 'pair'"):
        probe.restrict(schematic_cells(), "pair")
    with pytest.raises(MapleError, match="unknown device group 'keeper'"):
        probe.restrict(schematic_cells(SOURCE_COUPLED), "keeper", "source_coupled")


def test_restrict_extracted_lines():
    cells = dict(schematic_cells(), maple_delay=EXTRACTED_DELAY)
    lines = probe.restrict(cells, "inverter")["maple_delay"].splitlines()
    assert lines[4].startswith("X5 ") and "mm_ok" not in lines[4]
    assert all(line.endswith("mm_ok=0") for line in lines[1:4])
    assert lines[5] == "Cw0 INN INP 2.449e-16"


def test_restrict_all_none_and_bad_groups():
    cells = schematic_cells()
    assert probe.restrict(cells, "all") == cells
    for cell, text in probe.restrict(cells, "none").items():
        devices = [line for line in text.splitlines() if line.startswith("X")]
        assert all(line.endswith("mm_ok=0") for line in devices) or cell == "maple_ring"
    with pytest.raises(MapleError, match="unknown device group"):
        probe.restrict(cells, "nokit")
    cells["maple_delay"] = cells["maple_delay"].replace("ng=1\n", "ng=1 mm_ok=1\n", 1)
    with pytest.raises(MapleError, match="mm_ok already set"):
        probe.restrict(cells, "tail")


# ------------------------------------------------------------------------------
# Sample figures against the specification's DNL and INL rows
# ------------------------------------------------------------------------------
def sample_file(folder, widths, supply=1e-3):
    folder.mkdir(parents=True, exist_ok=True)
    write_wrdata(folder / "probe.dat", *tap_waves(widths, periods=3), supply=supply)
    return folder


def widths_with(changes):
    widths = np.full(CODES, LSB)
    for code, lsb in changes.items():
        widths[code] += lsb * LSB
    return widths


@pytest.mark.parametrize("dnl, ok", [(0.59, True), (0.61, False)])
def test_dnl_limit(tmp_path, dnl, ok):
    folder = sample_file(tmp_path, widths_with({5: dnl, 6: -dnl}))
    found, period, current, passed = probe.measure(folder, DESIGN)
    assert found.dnl_max == pytest.approx(dnl, abs=1e-4)
    assert passed == ok
    assert kit.limit("dnl") == 0.6


@pytest.mark.parametrize("inl, ok", [(1.49, True), (1.51, False)])
def test_inl_limit(tmp_path, inl, ok):
    # every code of the first half wider by inl / 44 LSB, every code of the second narrower
    step = inl / COUNT
    folder = sample_file(tmp_path, widths_with({code: step if code < COUNT else -step for code in range(CODES)}))
    found, period, current, passed = probe.measure(folder, DESIGN)
    assert found.inl_max == pytest.approx(inl, abs=1e-4)
    assert found.half_difference == pytest.approx(2 * inl, abs=1e-4)
    assert passed == ok


def test_period_and_current(tmp_path):
    folder = sample_file(tmp_path, widths_with({}), supply=2.25e-3)
    _, period, current, _ = probe.measure(folder, DESIGN)
    assert period == pytest.approx(CODES * LSB, rel=1e-9)
    assert current == pytest.approx(2.25e-3, rel=1e-9)


def test_missing_sample_file(tmp_path):
    with pytest.raises(MapleError, match="missing"):
        probe.measure(tmp_path, DESIGN)


@pytest.mark.parametrize("order", [1, -1])
def test_summary(order):
    samples = [
        probe.Sample(1, 2e-9, 0.3, 1.6, 1.0, 3.0, 2e-3, False),
        probe.Sample(2, 2e-9, 0.2, 0.5, 0.5, -1.0, 2e-3, True),
        probe.Sample(3, 2e-9, 0.7, 0.4, 0.4, 1.0, 2e-3, False),
        probe.Sample(4, note="ngspice failed"),
    ][::order]
    found = probe.summary(samples)
    assert found["samples"] == 4 and found["passing"] == 1 and found["failed_runs"] == 1
    assert found["yield"] == 0.25
    assert found["half_mean_lsb"] == pytest.approx(1.0)
    assert found["half_sd_lsb"] == pytest.approx(2.0)
    assert found["dnl_worst_lsb"] == 0.7 and found["inl_worst_lsb"] == 1.6
    assert any("run failed: ngspice failed" in line for line in probe.table(samples))


def test_summary_of_nothing():
    with pytest.raises(MapleError):
        probe.summary([])
    found = probe.summary([probe.Sample(1, note="no run")])
    assert found["yield"] == 0 and math.isnan(found["half_sd_lsb"])


# ------------------------------------------------------------------------------
# The mismatch switch on the ring's schematic
# ------------------------------------------------------------------------------
def test_mismatch_follows_the_group(tmp_path):
    # seed 9 at ss_1v08 on the central cells before their rework is a sample whose half periods
    # differ by about 3 LSB with every device drawn; with only the string resistors drawn the
    # difference must all but vanish
    case = design.load(ROOT / "tests" / "cases" / "central_cells.yaml")
    corner = kit.corners()["ss_1v08"]
    cells = {cell: netlist.render(cell, case) for cell in netlist.CELLS}
    everything = probe.run(case, corner, probe.restrict(cells, "all", case.architecture), 0.715, [9], tmp_path / "all")[0]
    strings = probe.run(case, corner, probe.restrict(cells, "interp", case.architecture), 0.715, [9],
                        tmp_path / "interp")[0]
    assert not everything.note and not strings.note, everything.note or strings.note
    assert abs(everything.half_difference) > 1.5
    assert abs(strings.half_difference) < 0.1
    assert everything.period == pytest.approx(strings.period, rel=0.1)


# ------------------------------------------------------------------------------
# Command: seeds and the operating point
# ------------------------------------------------------------------------------
def fake_probe_run(calls):
    def run(design_, corner, cells, vctrl, seeds, folder, jobs=1, klu=False):
        calls.append({"vctrl": vctrl, "seeds": list(seeds), "folder": folder, "cells": cells})
        return [probe.Sample(seed, 2e-9, 0.2, 0.5, 0.4, 0.1, 2e-3, True, positions=(22.5e-12,) * 4) for seed in seeds]
    return run


@pytest.mark.parametrize("option", ["--seed", "--first-seed"])
def test_probe_seeds_start_at_the_first_seed(option, tmp_path, monkeypatch, capsys):
    from maple import cli
    calls = []
    monkeypatch.setattr(probe, "run", fake_probe_run(calls))
    assert cli.main(["probe", "--vctrl", "0.6672", option, "41", "--samples", "3", "--out", str(tmp_path / "p")]) == 0
    assert calls[0]["seeds"] == [41, 42, 43] and calls[0]["vctrl"] == pytest.approx(0.6672)
    assert "seeds 41 to 43" in capsys.readouterr().out


def test_probe_last_seed_at_the_limit(tmp_path, monkeypatch, capsys):
    from maple import cli
    calls = []
    monkeypatch.setattr(probe, "run", fake_probe_run(calls))
    assert cli.main(["probe", "--vctrl", "0.6", "--seed", str(probe.MAX_SEED), "--samples", "1",
                     "--out", str(tmp_path / "p")]) == 0
    assert calls[0]["seeds"] == [2**31 - 1]
    assert cli.main(["probe", "--vctrl", "0.6", "--seed", str(probe.MAX_SEED - 1), "--samples", "3",
                     "--out", str(tmp_path / "p")]) == 1
    assert "last seed 2147483648" in capsys.readouterr().err and len(calls) == 1


def test_probe_default_seeds(tmp_path, monkeypatch):
    from maple import cli
    calls = []
    monkeypatch.setattr(probe, "run", fake_probe_run(calls))
    assert cli.main(["probe", "--vctrl", "0.6", "--samples", "40", "--out", str(tmp_path / "p")]) == 0
    assert calls[0]["seeds"] == list(range(1, 41))


def test_probe_without_vctrl_takes_the_operating_point(tmp_path, monkeypatch, capsys):
    # the search of maple op at the probe's corner, from the design file's tuning entry, on the
    # cells without mismatch restricted; the probe then runs at its Vctrl to 0.1 mV
    from maple import cli, oppoint
    searches, calls = [], []

    def search(design_, corners, cells, folder, jobs=1, klu=False, first=None, second=None, slope=None):
        searches.append({"corners": [corner.name for corner in corners], "folder": folder, "first": first,
                         "slope": slope, "cells": cells})
        return {"ss_1v08": oppoint.Result((), 0.667234, 2.1e-3, 1.08, 5e9, (22.5e-12,) * 4)}

    monkeypatch.setattr(oppoint, "run", search)
    monkeypatch.setattr(probe, "run", fake_probe_run(calls))
    out = tmp_path / "p"
    assert cli.main(["probe", "--samples", "2", "--mismatch", "inverter", "--out", str(out)]) == 0
    assert searches[0]["corners"] == ["ss_1v08"] and searches[0]["folder"] == f"{out}-op"
    assert searches[0]["first"] == DESIGN.tuning.vctrl and searches[0]["slope"] == DESIGN.tuning.slope
    assert "mm_ok" not in searches[0]["cells"]["maple_delay"] and "mm_ok" in calls[0]["cells"]["maple_delay"]
    assert calls[0]["vctrl"] == 0.6672
    assert "Vctrl 0.6672 V" in capsys.readouterr().out


def test_probe_without_operating_point_refuses(tmp_path, monkeypatch, capsys):
    from maple import cli, oppoint
    calls = []
    monkeypatch.setattr(oppoint, "run", lambda *_, **__: {"ss_1v08": MapleError("1.98 ns is not reached")})
    monkeypatch.setattr(probe, "run", fake_probe_run(calls))
    assert cli.main(["probe", "--out", str(tmp_path / "p")]) == 1
    error = capsys.readouterr().err
    assert error == "maple: no operating point at ss_1v08: 1.98 ns is not reached\n"
    assert not calls
