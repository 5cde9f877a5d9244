# ------------------------------------------------------------------------------
# test_trade.py: current, half-period spread and stage offset arithmetic
# ------------------------------------------------------------------------------
import copy
import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
import yaml

from maple import MapleError, compose, design, kit
from maple.size import offset, trade

ROOT = Path(__file__).resolve().parents[1]
DESIGN = design.load(ROOT / "design" / "maple_ring.yaml")
SOURCE_COUPLED = design.load(ROOT / "tests" / "cases" / "source_coupled.yaml")
NGSPICE = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


# ------------------------------------------------------------------------------
# Current of the source-coupled stage
# ------------------------------------------------------------------------------
def test_ring_current_by_hand():
    # 90 ps a stage: 11 x 50 fF x 1 V / 90 ps = 6.111 mA, with 0.1 mA of bias
    assert trade.stage_delay(1.98e-9, 11) == pytest.approx(90e-12)
    assert trade.ring_current(50e-15, 1.0, 1.98e-9, 11, 1.0, 0.1e-3) == pytest.approx(6.2111e-3, rel=1e-4)
    assert trade.ring_current(50e-15, 1.0, 1.98e-9, 11, 2.0) == pytest.approx(3.0556e-3, rel=1e-4)


def test_load_round_trip():
    current = trade.ring_current(42e-15, 1.2, 1.98e-9, 11, 0.8, 70e-6)
    run = trade.Run(current, 1.2, 3e9)
    assert trade.load_of(run, 11, 0.8, 70e-6) == pytest.approx(42e-15)


def test_edge_from_two_runs():
    bare = trade.Run(trade.ring_current(40e-15, 1.3, 1.98e-9, 11, 0.8, 70e-6), 1.3, 3e9)
    loaded = trade.Run(trade.ring_current(50e-15, 1.25, 1.98e-9, 11, 0.8, 70e-6), 1.25, 3e9)
    edge = trade.calibrate_edge(bare, loaded, 10e-15, 11, 70e-6)
    assert edge == pytest.approx(0.8)
    assert trade.load_of(bare, 11, edge, 70e-6) == pytest.approx(40e-15)


def test_edge_needs_the_loaded_run_second():
    bare = trade.Run(2.9e-3, 1.3, 3e9)
    loaded = trade.Run(3.8e-3, 1.3, 3e9)
    assert trade.calibrate_edge(bare, loaded, 10e-15, 11) > 0
    with pytest.raises(MapleError, match="does not draw more"):
        trade.calibrate_edge(loaded, bare, 10e-15, 11)


def test_current_at_or_under_bias_fails():
    with pytest.raises(MapleError, match="not above the bias"):
        trade.load_of(trade.Run(70e-6, 1.0, 3e9), 11, 1.0, 70e-6)


# ------------------------------------------------------------------------------
# Current of the complementary stage
# ------------------------------------------------------------------------------
def switching(load, share, period, resistance, added=0.0, bias=50e-6, vdd=1.2, stages=11):
    """A run whose current the model gives exactly."""
    current = (2 * stages * (load + added) * vdd / period + share * 2 * vdd / resistance + bias)
    return trade.Switching(current, bias, vdd, resistance, added, period)


def test_switched_and_string_current_by_hand():
    # 2 x 11 x 80 fF x 1.2 V / 1.98 ns = 1.0667 mA; 0.2 x 2 x 1.2 V / 1.6 kohm = 0.3 mA
    assert trade.switched_current(80e-15, 1.2, 1.98e-9, 11) == pytest.approx(1.06667e-3, rel=1e-5)
    assert trade.string_current(0.2, 1.2, 1600.0) == pytest.approx(0.3e-3)
    assert trade.string_current(0.0, 1.2, 1600.0) == 0.0


def test_switching_current_by_hand():
    # 2 x 11 x (80 + 10) fF x 1.2 V / 1.98 ns = 1.2 mA, with 0.3 mA of strings and 50 uA of bias
    run = trade.Switching(1.6e-3, 50e-6, 1.2, 1600.0, 10e-15, 1.98e-9)
    assert trade.switching_current(trade.Fit(80e-15, 0.2), run, 11) == pytest.approx(1.55e-3)


def test_calibration_by_hand():
    # 22 x 1.2 V / 2 ns = 13.2 uA a fF and 2 x 1.2 V / 1.5 kohm = 1.6 mA: 85 fF and a share of
    # 0.15 give 1.122 + 0.24 + 0.05 = 1.412 mA; 10 fF more gives 1.544 mA; 3 kohm gives 1.292 mA
    runs = [trade.Switching(1.412e-3, 50e-6, 1.2, 1500.0, 0.0, 2e-9),
            trade.Switching(1.544e-3, 50e-6, 1.2, 1500.0, 10e-15, 2e-9),
            trade.Switching(1.292e-3, 50e-6, 1.2, 3000.0, 0.0, 2e-9)]
    fit = trade.calibrate(runs, 11)
    assert fit.load == pytest.approx(85e-15, rel=1e-6)
    assert fit.share == pytest.approx(0.15, rel=1e-6)


def test_calibration_round_trip_in_both_orders():
    runs = [switching(86e-15, 0.16, 1.98e-9, 1588.0), switching(86e-15, 0.16, 1.98e-9, 1588.0, added=10e-15),
            switching(86e-15, 0.16, 1.98e-9, 2615.0, bias=47e-6), switching(86e-15, 0.16, 1.98e-9, 1690.0, vdd=1.08)]
    for order in (runs, runs[::-1]):
        fit = trade.calibrate(order, 11)
        assert fit.load == pytest.approx(86e-15, rel=1e-6)
        assert fit.share == pytest.approx(0.16, rel=1e-6)
        assert all(trade.switching_current(fit, run, 11) == pytest.approx(run.current) for run in runs)


@pytest.mark.parametrize("ratio, fits", [(1.049, False), (1.051, True)])
def test_runs_must_differ_in_period_over_resistance(ratio, fits):
    # the loaded run alone differs from the base in period, by the ratio
    first = switching(86e-15, 0.16, 1.98e-9, 1588.0)
    second = switching(86e-15, 0.16, 1.98e-9 * ratio, 1588.0, added=10e-15)
    for order in ([first, second], [second, first]):
        if fits:
            assert trade.calibrate(order, 11).load == pytest.approx(86e-15, rel=1e-6)
        else:
            with pytest.raises(MapleError, match="spans 4.9%"):
                trade.calibrate(order, 11)


@pytest.mark.parametrize("load, share, words", [
    (0.5e-15, 0.16, None), (-0.5e-15, 0.16, "effective load"),
    (86e-15, 0.0, None), (86e-15, -0.002, "string share"),
])
def test_fitted_values_at_their_limits(load, share, words):
    # the bias is set high enough that every current stays above it
    runs = [switching(load, share, 1.98e-9, 1588.0, bias=1e-3), switching(load, share, 1.98e-9, 2615.0, bias=1e-3)]
    if words is None:
        fit = trade.calibrate(runs, 11)
        assert fit.load == pytest.approx(load, rel=1e-6)
        assert fit.share == pytest.approx(share, abs=1e-9)
    else:
        with pytest.raises(MapleError, match=words):
            trade.calibrate(runs, 11)


@pytest.mark.parametrize("call, words", [
    (lambda: trade.calibrate([switching(86e-15, 0.16, 1.98e-9, 1588.0)], 11), "at least 2 runs"),
    (lambda: trade.calibrate([], 11), "at least 2 runs"),
    (lambda: trade.calibrate([switching(86e-15, 0.16, 1.98e-9, 1588.0), (1.4e-3, 1.2, 2615.0)], 11), "Switching record"),
    (lambda: trade.Switching(50e-6, 50e-6, 1.2, 1588.0), "not above the bias"),
    (lambda: trade.Switching(1.4e-3, -1e-6, 1.2, 1588.0), "bias must be"),
    (lambda: trade.Switching(1.4e-3, True, 1.2, 1588.0), "bias must be"),
    (lambda: trade.Switching(1.4e-3, 50e-6, 1.2, "1.6k"), "resistance must be"),
    (lambda: trade.Switching(1.4e-3, 50e-6, float("nan"), 1588.0), "vdd must be"),
    (lambda: trade.Switching(1.4e-3, 50e-6, 1.2, 1588.0, added=-1e-15), "added must be"),
    (lambda: trade.Switching(1.4e-3, 50e-6, 1.2, 1588.0, period=0.0), "period must be"),
    (lambda: trade.string_current(-0.1, 1.2, 1588.0), "share must be"),
    (lambda: trade.switched_current(0.0, 1.2, 1.98e-9, 11), "load must be"),
])
def test_bad_switching_inputs_fail(call, words):
    with pytest.raises(MapleError, match=words):
        call()


def test_load_on_every_stage_output():
    cells = {"maple_ring": "* ring\n.subckt maple_ring VDD VSS\n.ends maple_ring\n"}
    loaded = trade.with_load(DESIGN, cells, 10e-15)["maple_ring"]
    added = [line.split() for line in loaded.splitlines() if line.startswith("CADD")]
    assert len(added) == 2 * DESIGN.stages
    assert ["CADDP1", "TP4", "VSS", "1e-14"] in added and ["CADDN10", "TN40", "VSS", "1e-14"] in added
    assert loaded.index("CADDN10") < loaded.index(".ends maple_ring")
    assert trade.with_load(DESIGN, cells, 0.0) == cells
    with pytest.raises(MapleError, match="added must be"):
        trade.with_load(DESIGN, cells, "10f")
    with pytest.raises(MapleError, match="no single .ends"):
        trade.with_load(DESIGN, {"maple_ring": "* ring\n"}, 10e-15)


@pytest.mark.parametrize("log, words", [
    ("i(vsup) = -4.6e-05\ni(vstring) = -7.5e-04\n", None),
    ("i(vsup) = -4.6e-05\n", "no readable i\\(vstring\\)"),
    ("i(vsup) = -4.6e-05\ni(vstring) = -7.5z-04\n", "no readable i\\(vstring\\)"),
    ("i(vsup) = \ni(vstring) = -7.5e-04\n", "no readable i\\(vsup\\)"),
    ("i(vsup) = -4.6e-05\ni(vstring) = 0\n", "no current through the string"),
])
def test_statics_from_the_log(monkeypatch, tmp_path, log, words):
    monkeypatch.setattr(trade.kit, "run_ngspice", lambda deck, folder: log)
    corner = kit.Corner("tt", "tt", 1.2, 27.0)
    if words is None:
        bias, resistance = trade.statics(compose.cells(DESIGN), corner, 0.45, tmp_path)
        assert bias == pytest.approx(46e-6)
        assert resistance == pytest.approx(1600.0)
    else:
        with pytest.raises(MapleError, match=words):
            trade.statics(compose.cells(DESIGN), corner, 0.45, tmp_path)


def variant(unit_length):
    data = copy.deepcopy(yaml.safe_load((ROOT / "design" / "maple_ring.yaml").read_text()))
    data["interp"]["unit"]["l"] = unit_length
    return design.Design(data, "strings.yaml")


@NGSPICE
def test_current_model_predicts_another_corner(tmp_path):
    # calibrated at tt and Vctrl 0.45 V on the schematic cells, then predicted at ss_1v08 and 0.62 V
    corners = kit.corners()
    strings = variant("1u")
    jobs = {
        "base":    (DESIGN, corners["tt"], 0.45, 0.0),
        "loaded":  (DESIGN, corners["tt"], 0.45, 10e-15),
        "strings": (strings, corners["tt"], 0.45, 0.0),
        "check":   (DESIGN, corners["ss_1v08"], 0.62, 0.0),
    }
    with ThreadPoolExecutor(4) as pool:
        futures = {name: pool.submit(trade.at_vctrl, sizes, corner, compose.cells(sizes), vctrl, tmp_path / name, added)
                   for name, (sizes, corner, vctrl, added) in jobs.items()}
        runs = {name: future.result()[0] for name, future in futures.items()}
    assert runs["strings"].resistance > 1.5 * runs["base"].resistance

    fit = trade.calibrate([runs["base"], runs["loaded"], runs["strings"]], DESIGN.stages)
    for name in ("base", "loaded", "strings"):
        assert trade.switching_current(fit, runs[name], DESIGN.stages) == pytest.approx(runs[name].current, rel=0.01)
    assert trade.switching_current(fit, runs["check"], DESIGN.stages) == pytest.approx(runs["check"].current, rel=0.15)


# ------------------------------------------------------------------------------
# Matching
# ------------------------------------------------------------------------------
def test_half_period_sd_by_hand():
    # 2 sqrt(11) x 10 mV / 3 V/ns = 22.11 ps, over a 22.5 ps bin
    assert trade.half_period_sd(10e-3, 3e9, 1.98e-9, 11, 88) == pytest.approx(0.98274, rel=1e-4)
    assert trade.offset_of(0.98274, 3e9, 1.98e-9, 11, 88) == pytest.approx(10e-3, rel=1e-4)


def test_sine_has_shape_one():
    assert trade.shape(trade.Run(3e-3, 1.3, math.pi * 1.3 / 1.98e-9)) == pytest.approx(1.0)


def test_product_does_not_depend_on_swing():
    small = trade.Run(0.0, 1.0, 3e9)
    large = trade.Run(0.0, 2.0, 6e9)
    assert trade.product(40e-15, 10e-3, small, 11, 88, 0.8) == pytest.approx(trade.product(40e-15, 10e-3, large, 11, 88, 0.8))
    assert trade.product(80e-15, 10e-3, small, 11, 88, 0.8) == pytest.approx(2 * trade.product(40e-15, 10e-3, small, 11, 88, 0.8))


def test_reduction_by_hand():
    # (2.35 - 0.07) x 1.0 / ((3.8 - 0.07) x 1.47) = 0.4158
    assert trade.reduction(3.8e-3, 1.47, 2.35e-3, 1.0, 0.07e-3) == pytest.approx(0.41582, rel=1e-4)
    assert trade.reduction(2.35e-3, 1.0, 2.35e-3, 1.0) == pytest.approx(1.0)


@pytest.mark.parametrize("call", [
    lambda: trade.ring_current(-1e-15, 1.0, 1.98e-9, 11, 1.0),
    lambda: trade.ring_current(40e-15, float("nan"), 1.98e-9, 11, 1.0),
    lambda: trade.half_period_sd(10e-3, 0.0, 1.98e-9, 11, 88),
    lambda: trade.half_period_sd(-1e-3, 3e9, 1.98e-9, 11, 88),
    lambda: trade.stage_delay("1.98n", 11),
    lambda: trade.reduction(3.8e-3, 1.47, 0.05e-3, 1.0, 0.07e-3),
])
def test_bad_numbers_fail(call):
    with pytest.raises(MapleError):
        call()


# ------------------------------------------------------------------------------
# Stage offset
# ------------------------------------------------------------------------------
def test_kit_mismatch_is_read():
    found = offset.kit_mismatch()
    assert found["nmos"].vt == pytest.approx(0.0039)
    assert found["pmos"].vt == pytest.approx(0.0022)
    assert found["nmos"].dl == pytest.approx(2e-9)


def test_garbled_or_missing_mismatch_fails(tmp_path):
    source = (kit.models() / offset.MISMATCH_FILE).read_text()
    missing = tmp_path / "missing.lib"
    missing.write_text(source.replace("sg13g2_lv_pmos_dl_mm", "sg13g2_lv_pmos_xx_mm"))
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(source.replace("sg13g2_lv_nmos_delvto_mm  = 0.0039", "sg13g2_lv_nmos_delvto_mm  = 3.9mz"))
    with pytest.raises(MapleError, match="no sg13g2_lv_pmos_dl_mm"):
        offset.kit_mismatch(missing)
    with pytest.raises(MapleError, match="3.9mz"):
        offset.kit_mismatch(garbled)
    with pytest.raises(MapleError, match="cannot read"):
        offset.kit_mismatch(tmp_path / "nosuch.lib")


def test_device_sd_by_hand():
    # vt 1.8 x 3.9 mV / sqrt(0.325) = 12.31 mV, l 2.5 mV, w 0.3 x sqrt(0.0016 %^2 + 0.5 %^2 / 0.325) = 2.674 mV
    mismatch = offset.Mismatch(0.0039, 0.005, 4e-9, 2e-9)
    size = design.Mos("pair", {"w": "2.5u", "l": "0.13u", "ng": 1})
    sensitivity = {"vt": 1.8e-3, "l": 2.5e-3, "w": 3e-3}
    assert offset.device_sd(sensitivity, size, mismatch) == pytest.approx(12.841e-3, rel=1e-3)


def test_fingers_apart_average_the_length_draw():
    mismatch = offset.Mismatch(0.0, 0.0, 0.0, 2e-9)
    size = design.Mos("load", {"w": "8u", "l": "0.13u", "ng": 2})
    sensitivity = {"vt": 0.0, "l": 2e-3, "w": 0.0}
    assert offset.device_sd(sensitivity, size, mismatch, fingers_apart=False) == pytest.approx(2e-3)
    assert offset.device_sd(sensitivity, size, mismatch, fingers_apart=True) == pytest.approx(2e-3 / math.sqrt(2))


# complementary cell
def test_devices_by_group():
    found = offset.devices(DESIGN)
    assert set(found) == {"MNP", "MNN", "MPP", "MPN", "MTAIL", "MHEAD", "MKNP", "MKNN", "MKPP", "MKPN"}
    assert (found["MNN"].group, found["MNN"].kind) == ("inverter_n", "nmos")
    assert (found["MPP"].group, found["MPP"].kind) == ("inverter_p", "pmos")
    assert (found["MHEAD"].group, found["MHEAD"].kind) == ("header", "pmos")
    assert (found["MKPN"].group, found["MKPN"].kind) == ("keeper_p", "pmos")
    assert found["MTAIL"].size is DESIGN.mos["delay.tail"]
    assert found["MKNP"].size is DESIGN.mos["delay.keeper_n"]
    assert offset.devices(SOURCE_COUPLED)["MLBN"].kind == "pmos"


def test_device_not_drawn_fails(monkeypatch):
    groups = copy.deepcopy(offset.GROUPS)
    groups["complementary"]["inverter_n"] = ("MNP", "MNQ")
    monkeypatch.setattr(offset, "GROUPS", groups)
    with pytest.raises(MapleError, match="no MOS device MNQ"):
        offset.devices(DESIGN)
    with pytest.raises(MapleError, match="no device MNQ"):
        offset._perturbed(DESIGN, "MNQ", "vt")


def test_perturbed_copies():
    _, vt = offset._perturbed(DESIGN, "MNP", "vt")
    assert "VSHIFT INP_SHIFT INP -0.001" in vt and "XMNP OUTP INP_SHIFT TAIL VSS" in vt
    assert "XMPP OUTP INP HEAD VDD" in vt
    _, vt = offset._perturbed(DESIGN, "MPN", "vt")
    assert "VSHIFT INN_SHIFT INN 0.001" in vt and "XMPN OUTN INN_SHIFT HEAD VDD" in vt
    _, vt = offset._perturbed(DESIGN, "MKNP", "vt")
    assert "VSHIFT OUTN_SHIFT OUTN -0.001" in vt and "XMKNP OUTP OUTN_SHIFT TAIL VSS" in vt
    header, tail = DESIGN.mos["delay.header"], DESIGN.mos["delay.tail"]
    _, length = offset._perturbed(DESIGN, "MHEAD", "l")
    assert "XMHEAD HEAD VBP VDD VDD sg13_lv_pmos w=" in length
    assert f"l={(header.l * 1e-6 + 2e-9):.6g} ng={header.ng}" in length
    _, width = offset._perturbed(DESIGN, "MTAIL", "w")
    assert f"w={tail.w * 1e-6 * 1.01:.6g}" in width


def values_for(sizes, moved=None, gain=-44.0, balance=0.0):
    found = {"cm": 0.54, "refp": 0.54 + balance / 2, "refn": 0.54 - balance / 2,
             "gop": 0.54 + gain * 5e-4, "gon": 0.54 - gain * 5e-4}
    for device in offset.devices(sizes):
        for kind in offset.KINDS:
            found[f"o_{device.lower()}_{kind}_p"] = found["refp"]
            found[f"o_{device.lower()}_{kind}_n"] = found["refn"]
    for (device, kind), change in (moved or {}).items():
        found[f"o_{device.lower()}_{kind}_p"] += change / 2
        found[f"o_{device.lower()}_{kind}_n"] -= change / 2
    return found


def test_inverter_offset_from_values():
    # MNP and MPP each moved by the gain a mV: 3.9 mV / sqrt(6 x 0.13) = 4.416 mV and
    # 2.2 mV / sqrt(12 x 0.13) = 1.761 mV at the input
    mismatch = offset.kit_mismatch()
    found = offset.from_values(DESIGN, values_for(DESIGN, {("MNP", "vt"): 44e-3, ("MPP", "vt"): -44e-3}), mismatch)
    assert found.gain == pytest.approx(-44.0)
    assert found.groups["inverter_n"] == pytest.approx(0.0039 / math.sqrt(6 * 0.13), rel=1e-6)
    assert found.groups["inverter_p"] == pytest.approx(0.0022 / math.sqrt(12 * 0.13), rel=1e-6)
    assert found.groups["inverter_n"] == pytest.approx(4.4159e-3, rel=1e-4)
    assert found.groups["keeper_n"] == found.groups["header"] == 0.0
    assert found.total == pytest.approx(math.hypot(found.groups["inverter_n"], found.groups["inverter_p"]))


@pytest.mark.parametrize("balance, settled", [(4.9e-3, True), (-4.9e-3, True), (5.1e-3, False), (-5.1e-3, False)])
def test_reference_must_settle_at_balance(balance, settled):
    values = values_for(DESIGN, balance=balance)
    if settled:
        assert offset.from_values(DESIGN, values, offset.kit_mismatch()).total == 0.0
    else:
        with pytest.raises(MapleError, match=re.escape(f"{balance * 1e3:+.1f} mV off balance")):
            offset.from_values(DESIGN, values, offset.kit_mismatch())


def test_missing_or_flat_values_fail():
    values = values_for(DESIGN)
    del values["o_mkpn_w_n"]
    with pytest.raises(MapleError, match="o_mkpn_w_n"):
        offset.from_values(DESIGN, values, offset.kit_mismatch())
    with pytest.raises(MapleError, match="no gain"):
        offset.from_values(DESIGN, values_for(DESIGN, gain=0.0), offset.kit_mismatch())
    with pytest.raises(MapleError, match="no pmos mismatch"):
        offset.from_values(DESIGN, values_for(DESIGN), {"nmos": offset.kit_mismatch()["nmos"]})
    with pytest.raises(MapleError, match="unreadable"):
        offset.parse("v(cm) = 0.9z3")


@NGSPICE
def test_inverter_thresholds_act_as_an_input_step(tmp_path):
    # MNP and MPP share the gate INP, so a 1 mV threshold shift of both, the nMOS up and the pMOS
    # down, moves the outputs as a 1 mV step of INP does, within 1 %
    corner = kit.corners()["ss_1v08"]
    values = offset.parse(kit.run_ngspice(offset.deck(DESIGN, corner, 0.62), tmp_path))
    gain, common_mode, moved = offset.sensitivities(DESIGN, values)
    assert abs(values["refp"] - values["refn"]) < 1e-3
    assert (moved["MNP"]["vt"] - moved["MPP"]["vt"]) / offset.STEP["vt"] == pytest.approx(-gain, rel=0.01)
    assert moved["MNN"]["vt"] == pytest.approx(-moved["MNP"]["vt"], rel=0.01)
    assert moved["MPN"]["vt"] == pytest.approx(-moved["MPP"]["vt"], rel=0.01)
    for device in ("MTAIL", "MHEAD"):
        assert abs(moved[device]["vt"]) < 0.01 * abs(moved["MNP"]["vt"])
    assert 0.3 * corner.vdd < common_mode < 0.7 * corner.vdd


@NGSPICE
def test_latched_reference_fails(tmp_path):
    # started with its outputs at the rails, the reference stays latched
    deck = offset.deck(DESIGN, kit.corners()["ss_1v08"], 0.62)
    balanced = ".nodeset v(cm)={vdd/2} v(refp)={vdd/2} v(refn)={vdd/2}"
    assert balanced in deck
    values = offset.parse(kit.run_ngspice(deck.replace(balanced, ".nodeset v(refp)={vdd} v(refn)=0"), tmp_path))
    with pytest.raises(MapleError, match="off balance .* latched by its keeper"):
        offset.from_values(DESIGN, values, offset.kit_mismatch())


# source-coupled cell of tests/cases/source_coupled.yaml
def test_perturbed_copies_source_coupled():
    _, vt = offset._perturbed(SOURCE_COUPLED, "MINP", "vt")
    assert "VSHIFT INP_SHIFT INP -0.001" in vt and "XMINP OUTP INP_SHIFT TAIL" in vt
    _, vt = offset._perturbed(SOURCE_COUPLED, "MLBN", "vt")
    assert "VSHIFT VBP_SHIFT VBP 0.001" in vt
    diode, tail = SOURCE_COUPLED.mos["delay.load_diode"], SOURCE_COUPLED.mos["delay.tail"]
    _, length = offset._perturbed(SOURCE_COUPLED, "MLDP", "l")
    assert "XMLDP OUTP OUTP VDD VDD sg13_lv_pmos w=" in length
    assert f"l={(diode.l * 1e-6 + 2e-9):.6g} ng={diode.ng}" in length
    _, width = offset._perturbed(SOURCE_COUPLED, "MTAIL", "w")
    assert f"w={tail.w * 1e-6 * 1.01:.6g}" in width


def test_pair_offset_from_values():
    # MINP alone moved: 1.8 mV out a mV over a gain of 1.8 is 3.9 mV / sqrt(W L) at the input
    found = offset.from_values(SOURCE_COUPLED, values_for(SOURCE_COUPLED, {("MINP", "vt"): 1.8e-3}, gain=-1.8),
                               offset.kit_mismatch())
    assert found.gain == pytest.approx(-1.8)
    pair = SOURCE_COUPLED.mos["delay.pair"]
    assert found.groups["pair"] == pytest.approx(0.0039 / math.sqrt(pair.w * pair.l), rel=1e-6)
    assert found.groups["load_bias"] == 0.0


@NGSPICE
def test_pair_threshold_acts_as_an_input_step(tmp_path):
    # a 1 mV threshold shift of MINP moves the outputs as a 1 mV input step does, within 1 %
    corner = kit.corners()["ss_1v08"]
    values = offset.parse(kit.run_ngspice(offset.deck(SOURCE_COUPLED, corner, 0.7963), tmp_path))
    gain, common_mode, moved = offset.sensitivities(SOURCE_COUPLED, values)
    assert abs(moved["MINP"]["vt"]) / offset.STEP["vt"] == pytest.approx(abs(gain), rel=0.01)
    assert moved["MINN"]["vt"] == pytest.approx(-moved["MINP"]["vt"], rel=0.01)
    assert abs(moved["MTAIL"]["vt"]) < 0.01 * abs(moved["MINP"]["vt"])
    assert 0.8 < common_mode < corner.vdd
