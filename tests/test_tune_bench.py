# ------------------------------------------------------------------------------
# test_tune_bench.py: run lengths of the tune testbench
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "src"))

from maple import bench, design, kit, tune, wave  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DESIGN = design.load(ROOT / "design" / "maple_ring.yaml")
FIRST_RUN = bench.first_run_ns(DESIGN, 0.3) * 1e-9
HALF = 0.6
AMPLITUDE = 0.5


def tuned(vctrl, slope=-4.0):
    return SimpleNamespace(tuning=SimpleNamespace(vctrl=vctrl, slope=slope))


def at_period(period):
    """A tuning entry whose expected period at 0.3 V is period."""
    return tuned(0.3 - math.log(period / tune.TARGET_PERIOD) / -4.0)


# ------------------------------------------------------------------------------
# Sizing arithmetic
# ------------------------------------------------------------------------------
def test_first_run_of_the_design_file():
    expected = tune.TARGET_PERIOD * math.exp(DESIGN.tuning.slope * (0.3 - DESIGN.tuning.vctrl))
    assert bench.expected_period(DESIGN, 0.3) == pytest.approx(expected)
    assert bench.first_run_ns(DESIGN, 0.3) == math.ceil(12 * 1.3 * expected * 1e9)
    assert f"set runlength = {bench.first_run_ns(DESIGN, 0.3)}n" in bench.tune(DESIGN).splitlines()


@pytest.mark.parametrize("offset, held", [(-0.001, False), (0.0, True), (0.001, True)])
def test_expected_period_held_above_the_tuning_point(offset, held):
    found = bench.expected_period(tuned(0.5), 0.5 + offset)
    assert (found == tune.TARGET_PERIOD) == held
    assert found >= tune.TARGET_PERIOD


@pytest.mark.parametrize("run_ns, first_ns", [(60.0, 60), (60.01, 61), (129.9, 130), (130.1, 130), (400.0, 130)])
def test_first_run_rounds_up_and_stops_at_the_longest(run_ns, first_ns):
    period = run_ns * 1e-9 / (bench.RUN_PERIODS * bench.SLOW_CORNER)
    assert bench.first_run_ns(at_period(period), 0.3) == first_ns


def test_run_periods_follow_the_liveness_rule():
    assert bench.RISES_NEEDED == tune.SETTLE_PERIODS + tune.MEASURE_PERIODS + 1 == 12
    assert bench.RUN_PERIODS == 12


# ------------------------------------------------------------------------------
# Control script
# ------------------------------------------------------------------------------
def control(deck):
    lines = deck.splitlines()
    return lines[lines.index(".control"):lines.index(".endc") + 1]


def test_control_lines():
    lines = [line.strip() for line in control(bench.tune(DESIGN))]
    assert "foreach point 0.3 0.4 0.5 0.6 0.7 0.8 0.9" in lines
    assert [line for line in lines if line.startswith("tran")] == ["tran 5p $runlength", "tran 5p $&stop"]
    assert "if rises < 12" in lines and "if rises > 1" in lines
    assert "let stop = 12.5 * time[count-1] / (rises - 1)" in lines
    assert "let next = 12 * seen" in lines and "if seen >= 500p" in lines
    assert lines.count("let next = 130n") == 1 and lines.count("let stop = 130n") == 1
    assert not any(word in ("20n", "30n") for line in lines for word in line.split())


def test_single_point_deck_starts_from_its_own_point():
    assert "set runlength = 31n" in bench.tune(DESIGN, points=("0.9",)).splitlines()


# ------------------------------------------------------------------------------
# Control script on a synthetic ring
# ------------------------------------------------------------------------------
def table(values, default):
    """Nested conditional on v(vctrl) that gives values[point] at each sweep point."""
    text = f"{default:g}"
    for point, value in sorted(values.items(), reverse=True):
        text = f"(v(vctrl) < {point + 0.05:g} ? {value:g} : {text})"
    return text


def synthetic_deck(periods, amplitudes=None, points=bench.VCTRL_POINTS):
    """The tune deck's control script on sine halves whose period and amplitude follow Vctrl.

    TP0-TN0 starts downwards, so its first rising crossing comes half a period in, as after the
    deck's kick. Each stage lags the one before by a twenty-second of the period.
    """
    period = table(periods, 1e-9)
    amplitude = table(amplitudes or {}, AMPLITUDE)
    lines = ["* synthetic ring", "vsup vdd 0 1.2", "rsup vdd 0 1k", "vctl vctrl 0 0.6", "rclk cnt_clk 0 1k"]
    for stage in range(tune.STAGES):
        phase = f"2*pi*(time - {stage}*{period}/22)/{period}"
        lines.append(f"bp{stage} tp{stage * tune.TAPS} 0 v = {HALF} - {amplitude}*sin({phase})")
        lines.append(f"bn{stage} tn{stage * tune.TAPS} 0 v = {HALF} + {amplitude}*sin({phase})")
    return "\n".join(lines + control(bench.tune(DESIGN, points=points)) + [".end", ""])


def sweep(folder, periods, amplitudes=None, points=bench.VCTRL_POINTS):
    kit.run_ngspice(synthetic_deck(periods, amplitudes, points), folder)
    return {float(point): tune.read_point(folder / f"tune_{point}.dat") for point in points}


def test_falling_sweep_runs_each_point_once(tmp_path):
    periods = {0.3: 4.0e-9, 0.4: 2.7e-9, 0.5: 1.8e-9, 0.6: 1.4e-9, 0.7: 1.2e-9, 0.8: 1.1e-9, 0.9: 1.06e-9}
    records = sweep(tmp_path, periods)

    # the first point runs from the tuning entry, every later one 12 periods of the one before
    planned = [FIRST_RUN] + [12 * periods[point] for point in list(periods)[:-1]]
    for (point, record), length in zip(records.items(), planned):
        assert record.time[-1] == pytest.approx(length, rel=1e-3), point
        assert len(wave.rising_crossings(record.time, record.vd)) >= bench.RISES_NEEDED
        found = tune.judge(record)
        assert found.live, (point, found.reason)
        assert found.period == pytest.approx(periods[point], rel=1e-4)


def test_slow_first_point_is_run_again(tmp_path):
    records = sweep(tmp_path, {0.3: 6.0e-9, 0.4: 5.0e-9}, points=("0.3", "0.4"))
    first = records[0.3]
    assert first.time[-1] > FIRST_RUN
    assert tune.judge(first).live
    assert records[0.4].time[-1] == pytest.approx(72e-9, rel=1e-3)


def test_point_after_a_stopped_ring_runs_as_long_as_the_first(tmp_path):
    records = sweep(tmp_path, {0.3: 4.0e-9, 0.4: 1.5e-9}, amplitudes={0.3: 0.0}, points=("0.3", "0.4"))
    assert not tune.judge(records[0.3]).live
    assert records[0.4].time[-1] == pytest.approx(FIRST_RUN, rel=1e-3)
    assert tune.judge(records[0.4]).live


@pytest.mark.parametrize("seen, length", [(0.49e-9, FIRST_RUN), (0.51e-9, 12 * 0.51e-9)])
def test_period_just_past_the_shortest_live_one(tmp_path, seen, length):
    records = sweep(tmp_path, {0.3: seen, 0.4: 0.45e-9}, points=("0.3", "0.4"))
    assert records[0.4].time[-1] == pytest.approx(length, rel=1e-3)


@pytest.mark.parametrize("seen, length", [(10.8e-9, 12 * 10.8e-9), (10.9e-9, 130e-9)])
def test_next_run_just_past_the_longest(tmp_path, seen, length):
    records = sweep(tmp_path, {0.3: seen, 0.4: 9.0e-9}, points=("0.3", "0.4"))
    assert records[0.4].time[-1] == pytest.approx(length, rel=1e-3)
