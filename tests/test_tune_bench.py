# ------------------------------------------------------------------------------
# test_tune_bench.py: pauses and run lengths of the tune testbench
# ------------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "src"))

from maple import bench, design, kit, tune, wave  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DESIGN = design.load(ROOT / "design" / "maple_ring.yaml")
FIRST_PAUSE = bench.first_pause_ns(DESIGN, 0.3) * 1e-9
STEP = 5e-12
HALF = 0.6
AMPLITUDE = 0.5

# The deck stamps an edge at the first sample of TP0-TN0 over 25 mV, this fraction of a period after
# the zero crossing of the synthetic sine, whose differential amplitude is twice AMPLITUDE.
ARMED = math.asin(0.025 / (2 * AMPLITUDE)) / (2 * math.pi)


def tuned(vctrl, slope=-4.0):
    return SimpleNamespace(tuning=SimpleNamespace(vctrl=vctrl, slope=slope))


def at_period(period):
    """A tuning entry whose expected period at 0.3 V is period."""
    return tuned(0.3 - math.log(period / tune.TARGET_PERIOD) / -4.0)


# ------------------------------------------------------------------------------
# Pause arithmetic
# ------------------------------------------------------------------------------
def test_first_pause_of_the_design_file():
    expected = tune.TARGET_PERIOD * math.exp(DESIGN.tuning.slope * (0.3 - DESIGN.tuning.vctrl))
    assert bench.expected_period(DESIGN, 0.3) == pytest.approx(expected)
    assert bench.first_pause_ns(DESIGN, 0.3) == math.ceil(7 * expected * 1e9)
    assert f"let fallback = {bench.first_pause_ns(DESIGN, 0.3)}n" in bench.tune(DESIGN).splitlines()


@pytest.mark.parametrize("offset, held", [(-0.001, False), (0.0, True), (0.001, True)])
def test_expected_period_held_above_the_tuning_point(offset, held):
    found = bench.expected_period(tuned(0.5), 0.5 + offset)
    assert (found == tune.TARGET_PERIOD) == held
    assert found >= tune.TARGET_PERIOD


@pytest.mark.parametrize("pause_ns, first_ns", [(30.0, 30), (30.01, 31), (129.9, 130), (130.1, 130), (400.0, 130)])
def test_first_pause_rounds_up_and_stops_at_the_longest(pause_ns, first_ns):
    period = pause_ns * 1e-9 / bench.PAUSE_PERIODS
    assert bench.first_pause_ns(at_period(period), 0.3) == first_ns


def test_counts_follow_the_liveness_rule():
    assert bench.RISES_NEEDED == tune.SETTLE_PERIODS + tune.MEASURE_PERIODS + 1 == 12
    assert bench.PAUSE_PERIODS < bench.RISES_NEEDED - 1
    assert bench.TAIL_PERIODS == 0.5


# ------------------------------------------------------------------------------
# Control script
# ------------------------------------------------------------------------------
def control(deck):
    lines = deck.splitlines()
    return lines[lines.index(".control"):lines.index(".endc") + 1]


def test_control_lines():
    lines = [line.strip() for line in control(bench.tune(DESIGN))]
    assert "foreach point 0.3 0.4 0.5 0.6 0.7 0.8 0.9" in lines
    assert [line for line in lines if line.startswith("tran")] == ["tran 5p 130n"]
    assert lines.count("resume") == 1 and "if resumes < 20" in lines
    assert [line for line in lines if line.startswith("stop")] == ["stop when v(elapsed) > $&mark"] * 2
    assert lines.count("delete all") == 2
    assert "let missing = 12 - rises" in lines and "let goal = latest + (missing + 0.5) * seen" in lines
    assert "let pause = 7 * seen" in lines and "if seen >= 500p" in lines
    assert lines.count("let goal = 130n") == 1 and lines.count("let pause = 130n") == 1
    durations = {word for line in lines for word in line.split() if re.fullmatch(r"[0-9.]+n", word)}
    assert durations == {f"{bench.first_pause_ns(DESIGN, 0.3)}n", "130n"}


def test_elapsed_source_in_the_deck():
    assert bench.ELAPSED in bench.tune(DESIGN).splitlines()
    assert bench.ELAPSED == "velapsed elapsed 0 pwl(0 0 130n 130)"


def test_single_point_deck_starts_from_its_own_point():
    assert "let fallback = 14n" in bench.tune(DESIGN, points=("0.9",)).splitlines()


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
    lines = ["* synthetic ring", bench.ELAPSED, "vsup vdd 0 1.2", "rsup vdd 0 1k", "vctl vctrl 0 0.6", "rclk cnt_clk 0 1k"]
    for stage in range(tune.STAGES):
        phase = f"2*pi*(time - {stage}*{period}/22)/{period}"
        lines.append(f"bp{stage} tp{stage * tune.TAPS} 0 v = {HALF} - {amplitude}*sin({phase})")
        lines.append(f"bn{stage} tn{stage * tune.TAPS} 0 v = {HALF} + {amplitude}*sin({phase})")
    return "\n".join(lines + control(bench.tune(DESIGN, points=points)) + [".end", ""])


def sweep(folder, periods, amplitudes=None, points=bench.VCTRL_POINTS):
    log = kit.run_ngspice(synthetic_deck(periods, amplitudes, points), folder)
    return {float(point): tune.read_point(folder / f"tune_{point}.dat") for point in points}, log


def tail(record):
    """Periods from the last rising crossing of TP0-TN0 to the end of the record."""
    rising = wave.rising_crossings(record.time, record.vd)
    return (record.time[-1] - rising[-1]) / float(np.mean(np.diff(rising)))


def test_falling_sweep_ends_each_point_after_its_twelfth_edge(tmp_path):
    periods = {0.3: 4.0e-9, 0.4: 2.7e-9, 0.5: 1.8e-9, 0.6: 1.4e-9, 0.7: 1.2e-9, 0.8: 1.1e-9, 0.9: 1.06e-9}
    records, log = sweep(tmp_path, periods)

    # one transient a point, paused once before its 12th edge and resumed once
    assert log.count("Initial Transient Solution") == len(periods)
    assert log.count("condition met") == 2 * len(periods)
    for point, record in records.items():
        assert len(wave.rising_crossings(record.time, record.vd)) == bench.RISES_NEEDED, point
        assert 0.5 + ARMED <= tail(record) <= 0.5 + ARMED + 2 * STEP / periods[point], point
        found = tune.judge(record)
        assert found.live, (point, found.reason)
        assert found.period == pytest.approx(periods[point], rel=1e-4)


def test_slow_first_point_is_resumed_not_run_again(tmp_path):
    records, log = sweep(tmp_path, {0.3: 6.0e-9, 0.4: 5.0e-9}, points=("0.3", "0.4"))
    assert log.count("Initial Transient Solution") == 2
    first = records[0.3]
    assert 6.0e-9 * bench.RISES_NEEDED > FIRST_PAUSE
    assert first.time[-1] == pytest.approx(6.0e-9 * (bench.RISES_NEEDED + ARMED), abs=2 * STEP)
    assert tune.judge(first).live

    # the point after pauses at 7 of the 6 ns periods, before its own 12th edge at 57.5 ns
    assert records[0.4].time[-1] == pytest.approx(5.0e-9 * (bench.RISES_NEEDED + ARMED), abs=2 * STEP)
    stops = [float(value) for value in re.findall(r"condition met: stop  when v\(elapsed\) > (\S+)", log)]
    assert len(stops) == 4 and stops[2] == pytest.approx(42, abs=0.01)


def test_point_after_a_stopped_ring_pauses_where_the_first_did(tmp_path):
    records, _ = sweep(tmp_path, {0.3: 4.0e-9, 0.4: 1.4e-9}, amplitudes={0.3: 0.0}, points=("0.3", "0.4"))
    assert not tune.judge(records[0.3]).live
    assert records[0.3].time[-1] == pytest.approx(FIRST_PAUSE, abs=2 * STEP)
    assert records[0.4].time[-1] == pytest.approx(FIRST_PAUSE, abs=2 * STEP)
    assert tune.judge(records[0.4]).live


def test_one_edge_goes_on_to_the_first_pause_only(tmp_path):
    # a 0.4 V point at 40 ns holds no rising edge at its first pause of 7 x 0.64 ns, and is resumed
    # to the sweep's first pause, where it holds one
    records, _ = sweep(tmp_path, {0.3: 0.64e-9, 0.4: 40e-9}, points=("0.3", "0.4"))
    assert records[0.4].time[-1] == pytest.approx(FIRST_PAUSE, abs=2 * STEP)
    assert len(wave.rising_crossings(records[0.4].time, records[0.4].vd)) == 1


@pytest.mark.parametrize("seen, length", [(0.49e-9, FIRST_PAUSE), (0.51e-9, 0.44e-9 * (12 + ARMED))])
def test_period_just_past_the_shortest_live_one(tmp_path, seen, length):
    records, _ = sweep(tmp_path, {0.3: seen, 0.4: 0.44e-9}, points=("0.3", "0.4"))
    assert records[0.4].time[-1] == pytest.approx(length, abs=2 * STEP)


@pytest.mark.parametrize("period, length, rises", [(10.8e-9, 10.8e-9 * (12 + ARMED), 12), (10.9e-9, 130e-9, 12),
                                                   (11.4e-9, 130e-9, 11)])
def test_run_just_past_the_longest(tmp_path, period, length, rises):
    records, _ = sweep(tmp_path, {0.3: period}, points=("0.3",))
    record = records[0.3]
    assert record.time[-1] == pytest.approx(length, abs=2 * STEP)
    assert len(wave.rising_crossings(record.time, record.vd)) == rises


@pytest.mark.parametrize("seen, pause", [(18.5e-9, 129.5e-9), (18.6e-9, 130e-9)])
def test_pause_just_past_the_longest(tmp_path, seen, pause):
    records, _ = sweep(tmp_path, {0.3: seen, 0.4: 9.0e-9}, points=("0.3", "0.4"))
    assert records[0.4].time[-1] == pytest.approx(pause, abs=2 * STEP)


@pytest.mark.parametrize("limit, live", [(1, True), (0, False)])
def test_resume_limit_just_past(tmp_path, limit, live):
    # the 6 ns point needs exactly one resume after its first pause
    deck = synthetic_deck({0.3: 6.0e-9}, points=("0.3",))
    assert deck.count(f"if resumes < {bench.RESUMES}") == 1
    kit.run_ngspice(deck.replace(f"if resumes < {bench.RESUMES}", f"if resumes < {limit}"), tmp_path)
    record = tune.read_point(tmp_path / "tune_0.3.dat")
    assert tune.judge(record).live == live
    length = 6.0e-9 * (bench.RISES_NEEDED + ARMED) if live else FIRST_PAUSE
    assert record.time[-1] == pytest.approx(length, abs=2 * STEP)
