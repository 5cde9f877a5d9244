# ------------------------------------------------------------------------------
# test_oppoint.py: secant search of the operating point and crossing slope
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from maple import MapleError, cli, oppoint

TARGET = oppoint.TARGET


def ring(period_at, calls=None):
    """A ring whose period follows period_at(vctrl) and whose current rises with Vctrl."""
    def evaluate(vctrl):
        if calls is not None:
            calls.append(vctrl)
        return oppoint.Point(vctrl, period_at(vctrl), 1e-3 + 2e-3 * vctrl, 1.0, 3e9)
    return evaluate


def exponential(vctrl):
    return 3e-9 * math.exp(-2 * (vctrl - 0.5))


EXACT = 0.5 + math.log(3 / 1.98) / 2


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------
def test_finds_the_exponential_ring():
    found = oppoint.secant(ring(exponential), 0.3, 0.9, 0.6, 0.7)
    assert abs(found.vctrl - EXACT) < 1e-3
    assert abs(found.current - (1e-3 + 2e-3 * EXACT)) < 2e-6
    assert abs(found.points[-1].period - TARGET) <= oppoint.TOLERANCE * TARGET


@pytest.mark.parametrize("start", [(0.6, 0.7), (0.7, 0.6), (0.4, 0.9)])
def test_start_order_does_not_matter(start):
    found = oppoint.secant(ring(exponential), 0.3, 0.9, *start)
    assert abs(found.vctrl - EXACT) < 1e-3


def test_exponential_ring_by_hand():
    # 2.2 ns at 0.5 V, falling by e a volt: 1.98 ns at 0.5 + ln(2.2 / 1.98) = 0.60536 V, the
    # first secant on the logarithm of the period
    calls = []
    found = oppoint.secant(ring(lambda v: 2.2e-9 * math.exp(-(v - 0.5)), calls), 0.3, 0.9, 0.5, 0.6)
    assert calls == pytest.approx([0.5, 0.6, 0.60536], abs=1e-5)
    assert found.vctrl == pytest.approx(0.60536, abs=1e-5)


def test_linear_ring_converges():
    found = oppoint.secant(ring(lambda v: 2.2e-9 - 1e-9 * (v - 0.5)), 0.3, 0.9, 0.5, 0.6)
    assert found.vctrl == pytest.approx(0.72, abs=1e-3)


def test_tolerance_edges():
    inside = TARGET * (1 + 0.0019)
    outside = TARGET * (1 + 0.0021)
    assert len(oppoint.secant(ring(lambda v: inside), 0.3, 0.9, 0.6, 0.6, runs=2).points) == 2
    with pytest.raises(MapleError, match="after 2 runs"):
        oppoint.secant(ring(lambda v: outside), 0.3, 0.9, 0.6, 0.6, runs=2)


def test_not_reached_at_the_top_of_the_range():
    with pytest.raises(MapleError, match="not reached.*2.3.* ns at 0.9 V"):
        oppoint.secant(ring(lambda v: 2.5e-9 - 0.2e-9 * v), 0.3, 0.9, 0.6, 0.7)


def test_not_reached_at_the_bottom_of_the_range():
    with pytest.raises(MapleError, match="not reached.* at 0.3 V"):
        oppoint.secant(ring(lambda v: 1.5e-9 - 0.2e-9 * v), 0.3, 0.9, 0.6, 0.7)


def test_flat_period_fails():
    with pytest.raises(MapleError, match="alike"):
        oppoint.secant(ring(lambda v: 2.5e-9), 0.3, 0.9, 0.6, 0.7)


def test_bad_ranges_fail():
    with pytest.raises(MapleError, match="outside"):
        oppoint.secant(ring(exponential), 0.3, 0.9, 0.2, 0.7)
    with pytest.raises(MapleError, match="empty"):
        oppoint.secant(ring(exponential), 0.9, 0.3)
    with pytest.raises(MapleError, match="at least 2"):
        oppoint.secant(ring(exponential), 0.3, 0.9, runs=1)


def test_dead_point_stops_the_search():
    def evaluate(vctrl):
        raise MapleError(f"Vctrl {vctrl:g} V: TP0-TN0 never crosses zero")
    with pytest.raises(MapleError, match="never crosses"):
        oppoint.secant(evaluate, 0.3, 0.9)


# ------------------------------------------------------------------------------
# Slope at the crossing
# ------------------------------------------------------------------------------
def test_sine_slope_by_hand():
    # amplitude 0.5 V, 2 ns: 2 pi 0.5 / 2 ns = 1.571 V/ns at every zero crossing
    time = np.arange(0, 10e-9, 1e-12)
    vd = 0.5 * np.sin(2 * np.pi * time / 2e-9 + 0.3)
    assert oppoint.slope_at_zero(time, vd) == pytest.approx(np.pi * 0.5e9, rel=1e-3)


@pytest.mark.parametrize("rise, fall", [(1e-10, 3e-10), (3e-10, 1e-10)])
def test_unequal_edges_give_their_mean(rise, fall):
    # trapezoid of 1 V peak to peak, edges of unequal length, in both orders
    step = 1e-12
    one = np.concatenate([np.linspace(-0.5, 0.5, int(rise / step), endpoint=False), np.full(500, 0.5),
                          np.linspace(0.5, -0.5, int(fall / step), endpoint=False), np.full(500, -0.5)])
    vd = np.tile(one, 4)
    time = np.arange(len(vd)) * step
    expected = (1 / rise + 1 / fall) / 2
    assert oppoint.slope_at_zero(time, vd) == pytest.approx(expected, rel=0.02)


def test_no_crossing_fails():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MapleError, match="never crosses"):
        oppoint.slope_at_zero(time, np.full(100, 0.3))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("arguments, message", [
    (["op", "--corners", "nokit"], "unknown corner 'nokit'"),
    (["op", "--corners", "tt", "--start", "0.6"], "two Vctrl points"),
    (["op", "--corners", "tt", "--start", "0.6,0.7z"], "not a value|bad unit"),
    (["op", "--corners", "tt", "--jobs", "0"], "at least 1"),
    (["op", "--design", "nosuch.yaml"], "nosuch.yaml"),
    (["op", "--corner-file", "nosuch.toml"], "nosuch.toml"),
])
def test_command_refuses(arguments, message, capsys, tmp_path):
    assert cli.main([*arguments, "--out", str(tmp_path / "op")]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert __import__("re").search(message, error)
    assert not (tmp_path / "op").exists()


# ------------------------------------------------------------------------------
# One run's figures
# ------------------------------------------------------------------------------
def test_measure_reads_the_probe_file_once(tmp_path, monkeypatch):
    from pathlib import Path

    from maple import design, probe, wave
    from synthetic import CODES, LSB, tap_waves, write_wrdata

    loaded = design.load(Path(__file__).resolve().parents[1] / "design" / "maple_ring.yaml")
    write_wrdata(tmp_path / "probe.dat", *tap_waves(np.full(CODES, LSB), periods=3), supply=2.25e-3)
    reads = []
    reader = wave.read_wrdata
    monkeypatch.setattr(wave, "read_wrdata", lambda path, *rest: reads.append(path) or reader(path, *rest))
    point = oppoint.measure(tmp_path, loaded, 0.6)
    assert reads == [tmp_path / "probe.dat"]

    # the same figures as the probe's own reading of the file
    _, period, current, _ = probe.measure(tmp_path, loaded)
    assert (point.vctrl, point.period, point.current) == (0.6, period, current)
    assert point.period == pytest.approx(CODES * LSB, rel=1e-9) and point.current == pytest.approx(2.25e-3, rel=1e-9)
    assert point.swing > 0 and point.slope > 0 and len(point.positions) == loaded.taps
