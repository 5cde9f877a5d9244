# ------------------------------------------------------------------------------
# test_cal.py: maple cal arithmetic and its refusals
# ------------------------------------------------------------------------------
import pytest

from maple import cli


def run(capsys, *arguments):
    status = cli.main(["cal", *arguments])
    out, err = capsys.readouterr()
    return status, out, err


def test_reference_calibration(capsys):
    status, out, err = run(capsys, "--period", "25ns", "--mean-code", "1844.94")
    assert (status, out, err) == (0, "13.551 ps\n", "")


def test_interval_in_other_prefixes(capsys):
    assert run(capsys, "--period", "0.025us", "--mean-code", "1844.94")[1] == "13.551 ps\n"
    assert run(capsys, "--period", "25000ps", "--mean-code", "1844.94")[1] == "13.551 ps\n"


def test_one_code_more_moves_the_bin(capsys):
    assert run(capsys, "--period", "25ns", "--mean-code", "1845.94")[1] == "13.543 ps\n"


@pytest.mark.parametrize("arguments, words", [
    (("--period", "22.5pz", "--mean-code", "1844.94"), "bad unit"),
    (("--period", "25", "--mean-code", "1844.94"), "needs a unit"),
    (("--period", "25ns", "--mean-code", "0"), "positive count"),
    (("--period", "25ns", "--mean-code", "-1844.94"), "positive count"),
    (("--period", "25ns", "--mean-code", "1844.94x"), "bad unit"),
    (("--period", "0ns", "--mean-code", "1844.94"), "positive time"),
    (("--period=-25ns", "--mean-code", "1844.94"), "positive time"),
    (("--period", "25ns"), "required"),
    (("--mean-code", "1844.94"), "required"),
    (("--period", "nan", "--mean-code", "1844.94"), "not a value"),
])
def test_bad_input_fails_with_one_line(capsys, arguments, words):
    status, out, err = run(capsys, *arguments)
    assert status == 1 and out == ""
    assert err.count("\n") == 1 and words in err
