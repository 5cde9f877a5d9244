# ------------------------------------------------------------------------------
# test_tune.py: tune sweep liveness, figures and bad files
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "src"))

from maple import MapleError, tune  # noqa: E402
from synthetic import trapezoid  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STEP = 5e-12
SWEEP = (3.0, 2.6, 2.2, 1.9, 1.7, 1.5, 1.4)
VDD = 1.2
STAGE_DELAYS = 2 * tune.STAGES


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------
def ring(period_ns, swing_mv=400, cycles=14, late_swing_mv=None, last_swing_mv=None, decay=1.0):
    """A sine vd with rising zero crossings at 1 to cycles - 1 periods.

    The last four of the eight measured periods carry late_swing_mv and the last one
    last_swing_mv; decay scales the amplitude by that factor every period.
    """
    period = period_ns * 1e-9
    time = np.arange(0, cycles * period, STEP)
    cycle = np.floor(time / period + 1e-9)
    late = swing_mv if late_swing_mv is None else late_swing_mv
    last = late if last_swing_mv is None else last_swing_mv
    amplitude = np.where(cycle >= cycles - 2, last, np.where(cycle >= cycles - 5, late, swing_mv))
    amplitude = amplitude * decay ** cycle * 1e-3 / 2
    return time, amplitude * np.sin(2 * np.pi * time / period)


def counter_clock(time, vd, vdd=VDD, high=1.0, low=0.0, delay=100e-12):
    """CNT_CLK as the buffer drives it: vd's sign, delayed, with 50 ps edges, between low and high of vdd."""
    shifted = np.interp(time - delay, time, vd, left=vd[0])
    share = np.clip(shifted / 0.05 + 0.5, 0.0, 1.0)
    return vdd * (low + (high - low) * share)


def write_columns(path, time, halves, next_halves, clock=None, supply=None, vdd=VDD):
    """A tune point's file, columns in the testbench's order; CNT_CLK follows TP0 - TN0 unless given."""
    supply = np.full_like(time, 1e-3) if supply is None else supply
    clock = counter_clock(time, halves[0] - halves[1], vdd) if clock is None else clock
    names = tune.COLUMNS
    columns = (time, *halves, *next_halves, clock, np.full_like(time, vdd), -supply)
    rows = [" " + " ".join(f"{name:<16}" for name in names)]
    rows += [" " + "  ".join(f"{value:.8e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def write_wrdata(path, time, vd, period, common=0.6, supply=None, clock=None, vdd=VDD):
    """Sine record. The halves are common +- vd / 2, so they cross VDD/2 together with vd, and
    the next stage's output is vd inverted and one stage delay (period / 22) later."""
    next_vd = -np.interp(time - period / STAGE_DELAYS, time, vd, left=vd[0])
    write_columns(path, time, (common + vd / 2, common - vd / 2), (common + next_vd / 2, common - next_vd / 2),
                  clock, supply, vdd)


def write_sweep(folder, periods_ns, dead=(), stuck=()):
    """Supply current (1 + Vctrl) mA, 50 % higher before the last four periods, which must not count;
    CNT_CLK stays at VDD at the points in stuck."""
    for vctrl, period in zip(tune.VCTRL, periods_ns):
        time, vd = ring(period, swing_mv=100 if vctrl in dead else 400)
        supply = (1 + vctrl) * 1e-3 * np.where(time < 9 * period * 1e-9, 1.5, 1.0)
        clock = np.full_like(time, VDD) if vctrl in stuck else None
        write_wrdata(folder / f"tune_{vctrl:g}.dat", time, vd, period * 1e-9, supply=supply, clock=clock)


def run_post(folder):
    env = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "benches/tune_post.py"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        if "=" in line:
            name, value = line.split("=")
            found[name.strip()] = float(value)
    return found


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
def test_crossings_of_a_sine():
    time, vd = ring(2.0)
    rising = tune.rising_crossings(time, vd)
    assert np.allclose(rising, np.arange(1, 14) * 2e-9, atol=1e-15)


def test_crossing_is_the_last_zero_before_the_threshold():
    time = np.arange(8) * 1e-10
    vd = np.array([-0.1, 0.01, -0.01, 0.01, 0.02, 0.1, 0.1, 0.1])
    assert tune.rising_crossings(time, vd) == pytest.approx([2.5e-10])


def test_dip_inside_hysteresis_is_not_a_crossing():
    time = np.arange(7) * 1e-10
    vd = np.array([-0.1, 0.1, -0.02, 0.1, -0.1, 0.1, 0.1])
    assert tune.rising_crossings(time, vd) == pytest.approx([0.5e-10, 4.5e-10])


# ------------------------------------------------------------------------------
# Liveness limits
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("swing_mv, reason", [(199, "swing 199.0 mV under 200 mV"), (201, "")])
def test_swing_limit(swing_mv, reason):
    point = tune.measure(*ring(2.0, swing_mv=swing_mv))
    assert point.live == (not reason) and reason in point.reason


@pytest.mark.parametrize("last_mv, reason", [(199, "last-period swing 199.0 mV under 200 mV"), (201, "")])
def test_last_period_swing_limit(last_mv, reason):
    point = tune.measure(*ring(2.0, swing_mv=210, last_swing_mv=last_mv))
    assert point.live == (not reason) and reason in point.reason


@pytest.mark.parametrize("late_mv, reason", [
    (400 * 1.049, ""), (400 * 1.051, "drifts +5.1 %"),
    (400 * 0.951, ""), (400 * 0.949, "drifts -5.1 %"),
])
def test_swing_drift_limit(late_mv, reason):
    point = tune.measure(*ring(2.0, late_swing_mv=late_mv))
    assert point.live == (not reason) and reason in point.reason


def test_windows_do_not_overlap():
    # a swing that changes only in the last four periods must show as drift
    early = tune.measure(*ring(2.0, late_swing_mv=400 * 0.94))
    assert not early.live and "drifts -6.0 %" in early.reason


@pytest.mark.parametrize("kick_mv", [1200, 4000])
def test_decaying_ring_is_dead(kick_mv):
    # stage gain 1.03 against the 1.042 that 11 stages need: about 22 % less swing every period.
    # The 4 V kick keeps 200 mV in the last period, so only the drift rule can catch it.
    time, vd = ring(2.0, swing_mv=kick_mv, decay=0.78)
    point = tune.measure(time, vd)
    assert not point.live
    if kick_mv == 4000:
        assert tune.swing(time, vd, 12 * 2e-9, 13 * 2e-9) > 0.2
        assert "drifts" in point.reason


@pytest.mark.parametrize("decay, live", [(0.9875, True), (0.9870, False)])
def test_slow_decay_just_past_the_drift_limit(decay, live):
    # the 4-period windows are 4 periods apart, so the drift is decay ** 4 - 1
    point = tune.measure(*ring(2.0, decay=decay))
    assert point.live == live, point.reason


@pytest.mark.parametrize("period_ns, reason", [
    (0.49, "period outside"), (0.51, ""), (9.9, ""), (10.1, "period outside"),
])
def test_period_limits(period_ns, reason):
    point = tune.measure(*ring(period_ns))
    assert point.period == pytest.approx(period_ns * 1e-9, rel=1e-4)
    assert point.live == (not reason) and reason in point.reason


@pytest.mark.parametrize("cycles, reason", [(12, "11 rising crossings, needs 12"), (13, "")])
def test_needs_twelve_rising_crossings(cycles, reason):
    point = tune.measure(*ring(2.0, cycles=cycles))
    assert point.live == (not reason) and reason in point.reason


def test_chatter_around_zero_is_dead():
    time = np.arange(0, 50e-9, STEP)
    vd = 0.003 * np.sin(2 * np.pi * time / 7e-12)
    assert len(tune.rising_crossings(time, vd, hysteresis=0)) > 1000
    point = tune.measure(time, vd)
    assert not point.live
    assert point.reason.startswith("0 rising crossings")


def test_period_is_taken_over_the_eight_measured():
    time, vd = ring(2.0)
    slow = time > 10e-9
    time = np.where(slow, 10e-9 + (time - 10e-9) * 1.1, time)
    assert tune.measure(time, vd).period == pytest.approx(2.2e-9, rel=1e-6)


# ------------------------------------------------------------------------------
# Halves and mode
# ------------------------------------------------------------------------------
def halves(period_ns=2.0, cycles=14, tn_rise=0.75, tn_fall=0.25, ratio=STAGE_DELAYS, ramp=50e-12):
    """Rail-to-rail time, TP0, TN0, TP4 and TN4.

    TP0 passes VDD/2 upward a quarter period into each period and downward half a period later.
    TN0 passes it upward at tn_rise and downward at tn_fall, in periods, which by default makes it
    the complement of TP0. TP4 and TN4 are the complement of TP0 and TN0, period / ratio later.
    """
    period = period_ns * 1e-9
    time = np.arange(0, cycles * period, STEP)
    delay = period / ratio
    tp0 = trapezoid(time, period, 0.25 * period, 0.75 * period, 0.0, VDD, ramp)
    tn0 = trapezoid(time, period, tn_rise * period, tn_fall * period, 0.0, VDD, ramp)
    tp4 = trapezoid(time, period, 0.75 * period + delay, 0.25 * period + delay, 0.0, VDD, ramp)
    tn4 = trapezoid(time, period, 0.25 * period + delay, 0.75 * period + delay, 0.0, VDD, ramp)
    return time, tp0, tn0, tp4, tn4


def record(time, tp0, tn0, tp4, tn4):
    clock = counter_clock(time, tp0 - tn0)
    return tune.Record(time, tp0 - tn0, np.full_like(time, 1e-3), clock, VDD, tp0, tn0, tp4 - tn4)


def opposition(time, tp0, tn0, tp4, tn4):
    return tune.opposition_fault(time, tp0 - tn0, tp0, tn0, VDD)


def mode(time, tp0, tn0, tp4, tn4):
    return tune.mode_fault(time, tp0 - tn0, tp4 - tn4)


def test_complementary_halves_are_live(tmp_path):
    waves = halves()
    point = tune.judge(record(*waves))
    assert point.live, point.reason
    assert point.period == pytest.approx(2e-9, rel=1e-9)

    # the same through a file and the report
    write_columns(tmp_path / "tune_0.6.dat", waves[0], waves[1:3], waves[3:])
    lines, found = tune.report(tmp_path, (0.6,))
    assert found["dead_points"] == 0 and "live" in lines[1]


def test_halves_in_phase_are_dead():
    point = tune.judge(record(*halves(tn_rise=0.25, tn_fall=0.75)))
    assert not point.live and point.reason.startswith("0 rising crossings")


def test_lagging_halves_in_phase_are_dead():
    # TN0 follows TP0 an eighth of a period late, so TP0 - TN0 keeps its full swing
    waves = halves(tn_rise=0.375, tn_fall=0.875)
    time, tp0, tn0 = waves[:3]
    assert tune.measure(time, tp0 - tn0).live
    point = tune.judge(record(*waves))
    assert not point.live and "TP0 rise and TN0 fall 750.0 ps apart" in point.reason


def test_halves_in_quadrature_are_dead():
    waves = halves(tn_rise=1.0, tn_fall=0.5)
    time, tp0, tn0 = waves[:3]
    live = tune.measure(time, tp0 - tn0)
    assert live.live and live.swing == pytest.approx(2 * VDD, rel=1e-6)
    point = tune.judge(record(*waves))
    assert not point.live and "TP0 rise and TN0 fall 500.0 ps apart" in point.reason
    assert "over period/22 (90.9 ps) in the period from" in point.reason


@pytest.mark.parametrize("pair", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor, live", [(0.98, True), (1.02, False)])
def test_pair_skew_just_past_the_limit(pair, sign, factor, live):
    skew = sign * factor / STAGE_DELAYS
    moved = {"tn_fall": 0.25 + skew} if pair == "rise" else {"tn_rise": 0.75 + skew}
    fault = opposition(*halves(**moved))
    assert (fault == "") == live, fault
    if not live:
        other = "fall" if pair == "rise" else "rise"
        assert f"TP0 {pair} and TN0 {other} {factor * 2000 / 22:.1f} ps apart" in fault


@pytest.mark.parametrize("centre, live", [(4.25, True), (5.25, False), (12.75, False), (13.25, True)])
def test_pair_skew_in_one_period(centre, live):
    # The measured periods run from the rising crossing at 5.25 to the one at 13.25 periods. Their
    # rise pairs are those at 5.25 to 12.25 and their fall pairs those at 5.75 to 12.75.
    time, tp0, tn0, tp4, tn4 = halves()
    period = 2e-9
    skewed = halves(tn_fall=0.25 + 1.5 / STAGE_DELAYS, tn_rise=0.75 + 1.5 / STAGE_DELAYS)[2]
    near = np.abs(time - centre * period) < period / 4
    tn0 = np.where(near, skewed, tn0)
    fault = opposition(time, tp0, tn0, tp4, tn4)
    assert (fault == "") == live, fault


def test_glitch_in_one_period_is_dead():
    # TP0 dips to 0.3 V for 100 ps in the middle of its high half; TP0 - TN0 stays positive
    time, tp0, tn0, tp4, tn4 = halves()
    middle = 10.5 * 2e-9
    dip = VDD - (VDD - 0.3) * np.clip(1 - np.abs(time - middle) / 100e-12, 0, 1)
    tp0 = np.minimum(tp0, dip)
    assert tune.measure(time, tp0 - tn0).live
    point = tune.judge(record(time, tp0, tn0, tp4, tn4))
    assert not point.live
    assert point.reason == "TP0 makes 2 rises and TN0 1 falls through VDD/2 in the period from 20.500 ns"


def test_half_held_at_mid_rail_is_dead():
    # TP0 10 mV above VDD/2, inside the hysteresis, while TN0 swings rail to rail
    time, tp0, tn0, tp4, tn4 = halves()
    tp0 = np.full_like(time, VDD / 2 + 0.01)
    assert tune.measure(time, tp0 - tn0).live
    assert opposition(time, tp0, tn0, tp4, tn4).startswith("TP0 makes 0 rises and TN0 1 falls")


def test_three_edge_mode_is_dead():
    # three edges in the ring: a period of 22 / 3 stage delays
    waves = halves(ratio=STAGE_DELAYS / 3)
    time, tp0, tn0 = waves[:3]
    assert tune.measure(time, tp0 - tn0).live
    point = tune.judge(record(*waves))
    assert not point.live
    assert point.reason == "period 7.33 times the delay from TP0-TN0 to TP4-TN4, outside 20 to 24"


@pytest.mark.parametrize("ratio, live", [
    (20 * 0.99, False), (20 * 1.01, True), (24 * 0.99, True), (24 * 1.01, False),
])
def test_mode_ratio_just_past_each_limit(ratio, live):
    fault = mode(*halves(ratio=ratio))
    assert (fault == "") == live, fault
    if not live:
        assert f"period {ratio:.2f} times" in fault


@pytest.mark.parametrize("after_rise, after_fall, fault", [
    (1.5, 0.5, ""), (0.5, 1.5, ""), (4.0, 0.5, "period 9.78 times"), (0.5, 4.0, "period 9.78 times"),
])
def test_stage_delay_takes_both_directions(after_rise, after_fall, fault):
    # TP4 - TN4 lags each rise and each fall of TP0 - TN0 by the given stage delays. A mean of
    # 1.5 and 0.5 is one stage delay, where either alone would fail.
    time, tp0, tn0, _, _ = halves()
    period, delay = 2e-9, 2e-9 / STAGE_DELAYS
    tp4 = trapezoid(time, period, 0.75 * period + after_fall * delay, 0.25 * period + after_rise * delay,
                    0.0, VDD, 50e-12)
    found = mode(time, tp0, tn0, tp4, VDD - tp4)
    assert found.startswith(fault) and (found == "") == (fault == ""), found


def test_next_stage_that_never_crosses_is_dead():
    time, tp0, tn0, tp4, tn4 = halves()
    fault = mode(time, tp0, tn0, tp4, np.copy(tp4))
    assert fault.startswith("TP4-TN4 does not cross after")


@pytest.mark.parametrize("judge", [opposition, mode])
def test_halves_and_mode_need_the_measured_periods(judge):
    fault = judge(*halves(cycles=11))
    assert fault.startswith("11 rising crossings, too few")


@pytest.mark.parametrize("column", ["v(tp4)", "v(tn4)"])
def test_record_without_the_next_stage_fails(tmp_path, column):
    waves = halves()
    path = tmp_path / "tune_0.6.dat"
    write_columns(path, waves[0], waves[1:3], waves[3:])
    drop_column(path, column)
    with pytest.raises(MapleError, match=rf"tune_0\.6\.dat: header lacks v\({column[2:-1]}\)"):
        tune.report(tmp_path, (0.6,))


def test_post_figures_follow_the_new_rules(tmp_path):
    # the nominal point runs with its halves in quadrature and the slowest in a three-edge mode
    broken = {0.3: {"ratio": STAGE_DELAYS / 3}, 0.6: {"tn_rise": 1.0, "tn_fall": 0.5}}
    for vctrl, period in zip(tune.VCTRL, SWEEP):
        waves = halves(period, **broken.get(vctrl, {}))
        write_columns(tmp_path / f"tune_{vctrl:g}.dat", waves[0], waves[1:3], waves[3:],
                      supply=np.full_like(waves[0], (1 + vctrl) * 1e-3))
    result = run_post(tmp_path)
    found = figures(result)
    assert found["dead_points"] == 2
    assert found["period_max_ns"] == pytest.approx(2.6, rel=1e-6)
    assert found["period_min_ns"] == pytest.approx(1.4, rel=1e-6)
    assert "bin_nom_ps" not in found and "vctrl_op_v" not in found and "idd_op_ma" not in found
    table = result.stdout.splitlines()
    assert "dead" in table[1] and "period 7.33 times" in table[1]
    assert "dead" in table[4] and "TP0 rise and TN0 fall" in table[4]
    assert all(" live " in line for index, line in enumerate(table[1:8]) if index not in (0, 3))


# ------------------------------------------------------------------------------
# Sweep figures
# ------------------------------------------------------------------------------
def points(periods_ns, dead=()):
    return [tune.Point(index not in dead, "", period * 1e-9, 0.4)
            for index, period in enumerate(periods_ns)]


def test_vctrl_interpolation_by_hand():
    vctrl = tune.vctrl_at((0.5, 0.6), points((2.2, 1.9)))
    assert vctrl == pytest.approx(0.5 + 0.1 * (2.2 - 1.98) / (2.2 - 1.9))
    assert vctrl == pytest.approx(0.57333, abs=1e-5)


def test_vctrl_rising_periods():
    assert tune.vctrl_at((0.5, 0.6), points((1.9, 2.2))) == pytest.approx(0.5 + 0.1 * 0.08 / 0.3)


def test_vctrl_lowest_of_several_brackets():
    vctrl = tune.vctrl_at(tune.VCTRL, points((2.2, 1.9, 2.1, 1.8, 1.7, 1.6, 1.5)))
    assert vctrl == pytest.approx(0.3 + 0.1 * 0.22 / 0.3)


def test_vctrl_skips_a_pair_with_a_dead_point():
    sweep = points((2.2, 1.9, 1.8, 1.7, 1.6, 1.5, 1.4), dead=(1,))
    assert tune.vctrl_at(tune.VCTRL, sweep) is None


def test_vctrl_equal_periods_on_target():
    assert tune.vctrl_at((0.5, 0.6), points((1.98, 1.98))) == 0.5


def test_mean_supply_over_last_four_periods():
    time, vd = ring(2.0)
    supply = np.where(time < 9 * 2e-9, 3e-3, 1e-3)
    assert tune.mean_supply(time, vd, supply) == pytest.approx(1e-3, rel=1e-3)
    short_time, short_vd = ring(2.0, cycles=12)
    assert np.isnan(tune.mean_supply(short_time, short_vd, np.ones_like(short_time)))


def test_value_at_interpolates_and_refuses_gaps():
    assert tune.value_at((0.5, 0.6), (2.0, 3.0), 0.55) == pytest.approx(2.5)
    assert tune.value_at((0.5, 0.6), (3.0, 2.0), 0.55) == pytest.approx(2.5)
    assert tune.value_at((0.5, 0.6), (float("nan"), 2.0), 0.55) is None
    assert tune.value_at((0.5, 0.6), (2.0, 3.0), 0.65) is None


def test_bin_by_hand():
    assert tune.bin_ps(1.98e-9) == pytest.approx(22.5)


# ------------------------------------------------------------------------------
# Counter clock
# ------------------------------------------------------------------------------
def clock_fault(clock=None, **levels):
    time, vd = ring(2.0)
    clock = counter_clock(time, vd, **levels) if clock is None else clock
    return tune.clock_fault(time, vd, clock, VDD)


def test_full_swing_clock_passes():
    assert clock_fault() == ""


@pytest.mark.parametrize("high, low, passes", [
    (0.81, 0.0, True), (0.79, 0.0, False),
    (1.0, 0.19, True), (1.0, 0.21, False),
])
def test_clock_just_past_each_threshold(high, low, passes):
    assert (clock_fault(high=high, low=low) == "") == passes


def test_clock_stuck_high_fails():
    time, _ = ring(2.0)
    assert "0 rises and 0 falls" in clock_fault(clock=np.full_like(time, VDD))


def test_clock_between_the_thresholds_fails():
    # a buffer that swings from 0.6 V to 1.0 V at 1.2 V, as in the case of the design review
    assert "0 rises and 0 falls" in clock_fault(high=1.0 / 1.2, low=0.6 / 1.2)


def test_clock_glitch_in_one_period_fails():
    time, vd = ring(2.0)
    clock = counter_clock(time, vd)
    low = np.flatnonzero(clock < 0.1)
    middle = low[np.searchsorted(low, int(len(time) * 0.8))]
    clock[middle:middle + 4] = VDD
    assert "2 rises and 2 falls" in tune.clock_fault(time, vd, clock, VDD)


def test_clock_at_half_the_ring_frequency_fails():
    time, vd = ring(2.0)
    halved = np.sin(np.pi * time / 2e-9)
    assert "0 rises" in tune.clock_fault(time, vd, counter_clock(time, halved), VDD)


def test_clock_edges_by_hand():
    time = np.arange(0, 10e-9, 1e-12)
    clock = VDD * np.clip(np.sin(2 * np.pi * time / 4e-9) + 0.5, 0, 1)
    rises, falls = tune.clock_edges(time, clock, VDD)
    # under 0.24 V where sin passes -0.3, above 0.96 V where it passes 0.3; the first high
    # stretch follows no low one, so it is no rise
    assert rises[0] == pytest.approx((1 + np.arcsin(0.3) / (2 * np.pi)) * 4e-9, abs=2e-12)
    assert falls[0] == pytest.approx((0.5 + np.arcsin(0.3) / (2 * np.pi)) * 4e-9, abs=2e-12)


@pytest.mark.parametrize("stuck", [(0.3,), (0.9,), tune.VCTRL])
def test_post_counts_clock_fails_at_live_points(tmp_path, stuck):
    write_sweep(tmp_path, SWEEP, stuck=stuck)
    result = run_post(tmp_path)
    found = figures(result)
    assert found["cnt_clk_fails"] == len(stuck)
    assert found["dead_points"] == 0 and "vctrl_op_v" in found


def test_post_ignores_the_clock_of_a_dead_point(tmp_path):
    write_sweep(tmp_path, SWEEP, dead=(0.3,), stuck=(0.3, 0.5))
    found = figures(run_post(tmp_path))
    assert found["dead_points"] == 1
    assert found["cnt_clk_fails"] == 1


# ------------------------------------------------------------------------------
# Entry script
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [SWEEP, SWEEP[::-1]])
def test_post_figures(tmp_path, order):
    write_sweep(tmp_path, order)
    found = figures(run_post(tmp_path))
    assert found["period_min_ns"] == pytest.approx(1.4, rel=1e-5)
    assert found["period_max_ns"] == pytest.approx(3.0, rel=1e-5)
    assert found["dead_points"] == 0
    assert found["cnt_clk_fails"] == 0
    assert found["bin_nom_ps"] == pytest.approx(1.9e3 / 88, rel=1e-5)
    expected = 0.5 + 0.1 * 0.22 / 0.3 if order == SWEEP else 0.6 + 0.1 * 0.08 / 0.3
    assert found["vctrl_op_v"] == pytest.approx(expected, rel=1e-5)
    assert found["idd_op_ma"] == pytest.approx(1 + expected, rel=1e-3)


def test_post_bin_at_target(tmp_path):
    write_sweep(tmp_path, (3.0, 2.6, 2.2, 1.98, 1.7, 1.5, 1.4))
    found = figures(run_post(tmp_path))
    assert found["bin_nom_ps"] == pytest.approx(22.5, rel=1e-5)
    assert found["vctrl_op_v"] == pytest.approx(0.6, rel=1e-5)


def test_post_no_bracket(tmp_path):
    write_sweep(tmp_path, (1.9, 1.8, 1.7, 1.6, 1.5, 1.4, 1.3))
    found = figures(run_post(tmp_path))
    assert "vctrl_op_v" not in found
    assert found["period_max_ns"] == pytest.approx(1.9, rel=1e-5)


def test_post_dead_nominal(tmp_path):
    write_sweep(tmp_path, SWEEP, dead=(0.3, 0.6))
    result = run_post(tmp_path)
    found = figures(result)
    assert found["dead_points"] == 2
    assert "bin_nom_ps" not in found
    assert found["period_max_ns"] == pytest.approx(2.6, rel=1e-5)
    assert "swing 100.0 mV under 200 mV" in result.stdout


def test_post_all_dead(tmp_path):
    write_sweep(tmp_path, SWEEP, dead=tune.VCTRL)
    found = figures(run_post(tmp_path))
    assert found == {"dead_points": 7, "cnt_clk_fails": 0}


# ------------------------------------------------------------------------------
# Bad files
# ------------------------------------------------------------------------------
def spoil_missing(path):
    path.unlink()


def spoil_empty(path):
    path.write_text("")


def spoil_header_only(path):
    path.write_text(path.read_text().splitlines()[0] + "\n")


def spoil_garbled(path):
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-01", "e-0l", 1)
    path.write_text("\n".join(lines) + "\n")


def spoil_short_row(path):
    lines = path.read_text().splitlines()
    lines[40] = lines[40].split()[0] + "  " + lines[40].split()[1]
    path.write_text("\n".join(lines) + "\n")


def spoil_cut_off(path):
    path.write_text(path.read_text()[:-7])


def set_field(path, name, value):
    lines = path.read_text().splitlines()
    fields = lines[40].split()
    fields[tune.COLUMNS.index(name)] = value
    lines[40] = " " + "  ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def drop_column(path, name):
    index = tune.COLUMNS.index(name)
    rows = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(fields[:index] + fields[index + 1:]) for fields in rows) + "\n")


def spoil_nan(path):
    set_field(path, "v(tn0)", "nan")


def spoil_no_current(path):
    drop_column(path, "i(vsup)")


def spoil_no_clock(path):
    drop_column(path, "v(cnt_clk)")


def spoil_no_next_p(path):
    drop_column(path, "v(tp4)")


def spoil_no_next_n(path):
    drop_column(path, "v(tn4)")


def spoil_supply_voltage(path):
    set_field(path, "v(vdd)", f"{VDD * 0.9:.8e}")


def spoil_time(path):
    lines = path.read_text().splitlines()
    lines[40], lines[41] = lines[41], lines[40]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("spoil, message", [
    (spoil_missing, "missing"), (spoil_empty, "empty"), (spoil_header_only, "no data rows"),
    (spoil_garbled, "not a number"), (spoil_short_row, "fields, expected 8"), (spoil_cut_off, "cut off"),
    (spoil_nan, "NaN"), (spoil_time, "time does not increase"), (spoil_no_current, "lacks i(vsup)"),
    (spoil_no_clock, "lacks v(cnt_clk)"), (spoil_no_next_p, "lacks v(tp4)"), (spoil_no_next_n, "lacks v(tn4)"),
    (spoil_supply_voltage, "not a steady positive supply"),
])
def test_post_bad_file(tmp_path, spoil, message):
    write_sweep(tmp_path, SWEEP)
    spoil(tmp_path / "tune_0.7.dat")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert "tune_0.7.dat" in result.stderr and message in result.stderr


def test_repeated_time_keeps_the_later_row(tmp_path):
    # ngspice ends some transients with a step below the printed resolution
    time, vd = ring(2.0)
    write_wrdata(tmp_path / "tune_0.7.dat", time, vd, 2e-9)
    path = tmp_path / "tune_0.7.dat"
    lines = path.read_text().splitlines()
    fields = lines[-1].split()
    fields[1] = f"{float(fields[1]) + 0.001:.8e}"
    path.write_text("\n".join(lines + [" " + "  ".join(fields)]) + "\n")
    read_time, read_vd, _ = tune.read_wrdata(path)
    assert len(read_time) == len(time)
    assert read_vd[-1] == pytest.approx(vd[-1] + 0.001, abs=1e-9)


def test_post_without_folder():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "benches/tune_post.py"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
