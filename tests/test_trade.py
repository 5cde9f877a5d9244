# ------------------------------------------------------------------------------
# test_trade.py: current, half-period spread and stage offset arithmetic
# ------------------------------------------------------------------------------
import math
import shutil
from pathlib import Path

import pytest

from maple import MapleError, design, kit
from maple.size import offset, trade

ROOT = Path(__file__).resolve().parents[1]
DESIGN = design.load(ROOT / "design" / "maple_ring.yaml")


# ------------------------------------------------------------------------------
# Current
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


def test_perturbed_copies():
    _, vt = offset._perturbed(DESIGN, "MINP", "vt")
    assert "VSHIFT INP_SHIFT INP -0.001" in vt and "XMINP OUTP INP_SHIFT TAIL" in vt
    _, vt = offset._perturbed(DESIGN, "MLBN", "vt")
    assert "VSHIFT VBP_SHIFT VBP 0.001" in vt
    diode, tail = DESIGN.mos["delay.load_diode"], DESIGN.mos["delay.tail"]
    _, length = offset._perturbed(DESIGN, "MLDP", "l")
    assert f"XMLDP OUTP OUTP VDD VDD sg13_lv_pmos w=" in length
    assert f"l={(diode.l * 1e-6 + 2e-9):.6g} ng={diode.ng}" in length
    _, width = offset._perturbed(DESIGN, "MTAIL", "w")
    assert f"w={tail.w * 1e-6 * 1.01:.6g}" in width


def values_for(gain=-1.8, pair=1.8e-3):
    found = {"cm": 0.93, "refp": 0.95, "refn": 0.95, "gop": 0.95 + gain * 5e-4, "gon": 0.95 - gain * 5e-4}
    for group in offset.GROUPS.values():
        for device in group:
            for kind in offset.KINDS:
                found[f"o_{device.lower()}_{kind}_p"] = 0.95
                found[f"o_{device.lower()}_{kind}_n"] = 0.95
    found["o_minp_vt_p"] += pair / 2
    found["o_minp_vt_n"] -= pair / 2
    return found


def test_pair_offset_from_values():
    mismatch = offset.kit_mismatch()
    found = offset.from_values(DESIGN, values_for(), mismatch)
    assert found.gain == pytest.approx(-1.8)
    # MINP alone moved: 1.8 mV out a mV over a gain of 1.8 is 3.9 mV / sqrt(W L) at the input
    pair = DESIGN.mos["delay.pair"]
    assert found.groups["pair"] == pytest.approx(0.0039 / math.sqrt(pair.w * pair.l), rel=1e-6)
    assert found.groups["load_bias"] == 0.0


def test_missing_or_flat_values_fail():
    values = values_for()
    del values["o_mlbn_w_n"]
    with pytest.raises(MapleError, match="o_mlbn_w_n"):
        offset.from_values(DESIGN, values, offset.kit_mismatch())
    with pytest.raises(MapleError, match="no gain"):
        offset.from_values(DESIGN, values_for(gain=0.0), offset.kit_mismatch())
    with pytest.raises(MapleError, match="unreadable"):
        offset.parse("v(cm) = 0.9z3")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_pair_threshold_acts_as_an_input_step(tmp_path):
    # a 1 mV threshold shift of MINP moves the outputs as a 1 mV input step does, within 1 %
    corner = kit.corners()["ss_1v08"]
    values = offset.parse(kit.run_ngspice(offset.deck(DESIGN, corner, 0.889), tmp_path))
    gain, common_mode, devices = offset.sensitivities(DESIGN, values)
    assert abs(devices["MINP"]["vt"]) / offset.STEP["vt"] == pytest.approx(abs(gain), rel=0.01)
    assert devices["MINN"]["vt"] == pytest.approx(-devices["MINP"]["vt"], rel=0.01)
    assert abs(devices["MTAIL"]["vt"]) < 0.01 * abs(devices["MINP"]["vt"])
    assert 0.8 < common_mode < corner.vdd
