# ------------------------------------------------------------------------------
# test_polarity.py: string ends crossing together
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from maple import MapleError, polarity, taps

STAGES, TAPS = 11, 4
DELAY = 90e-12
PERIOD = 2 * STAGES * DELAY


def ring_waves(time, stages=STAGES):
    """Outputs of an ideal inverting ring: out(k) = (-1)^k s(t - k td), outN = -outP."""
    waves = {}
    for stage in range(stages):
        shape = np.tanh(4 * np.sin(2 * np.pi * (time - stage * DELAY) / PERIOD)) * (-1) ** stage
        waves[f"TP{stage * TAPS}"] = 0.9 + 0.3 * shape
        waves[f"TN{stage * TAPS}"] = 0.9 - 0.3 * shape
    return waves


TIME = np.arange(0, 8 * PERIOD, 2e-12)


def test_ring_wiring_passes():
    assert polarity.check(TIME, ring_waves(TIME), taps.strings(STAGES, TAPS), DELAY) == []


def test_same_polarity_strings_fail():
    wrong = [taps.String(s.stage, s.polarity, (s.start, taps.output(s.stage + 1, s.polarity, STAGES, TAPS)))
             for s in taps.strings(STAGES, TAPS)]
    problems = polarity.check(TIME, ring_waves(TIME), wrong, DELAY)
    assert len(problems) == len(wrong)
    assert all("other way" in problem for problem in problems)


@pytest.mark.parametrize("lag, passes", [(1.0, True), (1.04, True), (1.06, False)])
def test_lag_limit(lag, passes):
    start = 0.9 + 0.3 * np.tanh(4 * np.sin(2 * np.pi * TIME / PERIOD))
    end = 0.9 + 0.3 * np.tanh(4 * np.sin(2 * np.pi * (TIME - lag * DELAY) / PERIOD))
    string = taps.String(0, "P", ("A", "B"))
    problems = polarity.check(TIME, {"A": start, "B": end}, [string], DELAY)
    assert (problems == []) == passes


def test_stopped_string_fails():
    flat = np.full_like(TIME, 0.9)
    problems = polarity.check(TIME, {"A": flat, "B": flat}, [taps.String(0, "P", ("A", "B"))], DELAY)
    assert problems and "no crossing" in problems[0]


def test_missing_wave_and_bad_delay():
    with pytest.raises(MapleError):
        polarity.check(TIME, {}, taps.strings(STAGES, TAPS), DELAY)
    with pytest.raises(MapleError):
        polarity.check(TIME, ring_waves(TIME), taps.strings(STAGES, TAPS), 0)


def test_garbled_file(tmp_path):
    path = tmp_path / "tune_0.6.dat"
    path.write_text(" time v(tp0)\n 0 1 2\n")
    with pytest.raises(MapleError):
        polarity.waves_from_wrdata(path)
    with pytest.raises(MapleError):
        polarity.waves_from_wrdata(tmp_path / "absent.dat")
