# ------------------------------------------------------------------------------
# test_density.py: crossings, code widths, DNL and INL
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from maple import MapleError, density, wave

from synthetic import CODES, COUNT, LSB, STAGES, TAPS, events, tap_waves, write_wrdata


def widths_with(changes):
    """Code widths of 22.5 ps with some codes changed by a number of LSB."""
    widths = np.full(CODES, LSB)
    for code, lsb in changes.items():
        widths[code] += lsb * LSB
    return widths


def measured(widths, periods=3):
    time, waves = tap_waves(widths, periods=periods)
    found, count = density.code_widths(density.tap_crossings(time, waves), COUNT)
    return found, count


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("phase", [0.0, 0.123, 0.5, 0.777])
def test_sine_crossings_are_half_a_period_apart(phase):
    period = 1.98e-9
    time = np.arange(0, 10 * period, 5e-12)
    vd = 0.4 * np.sin(2 * np.pi * (time / period - phase))
    rising = wave.rising_crossings(time, vd)
    falling = wave.falling_crossings(time, vd)
    falling = falling[falling > rising[0]]
    count = min(len(rising), len(falling))
    assert count >= 8
    assert falling[:count] - rising[:count] == pytest.approx(np.full(count, period / 2), rel=0, abs=1e-18)


def test_crossings_are_sorted_with_their_taps():
    widths = widths_with({})
    time, waves = tap_waves(widths, periods=2)
    found = density.tap_crossings(time, waves)
    assert (np.diff(found.times) >= 0).all()
    expected, _ = events(widths)
    first = np.flatnonzero((found.taps == 0) & found.rising)[0]
    assert list(found.taps[first:first + CODES]) == [tap for _, tap, _ in expected]
    assert list(found.rising[first:first + CODES]) == [rising for _, _, rising in expected]


# ------------------------------------------------------------------------------
# Hand calculation on a synthetic ring
# ------------------------------------------------------------------------------
def test_hand_calculation():
    # +0.3 and -0.3 LSB at codes 5 and 6; +0.2 LSB at code 10 taken back at code 54
    widths = widths_with({5: 0.3, 6: -0.3, 10: 0.2, 54: -0.2})
    found, periods = measured(widths)
    assert periods == 3
    assert found == pytest.approx(widths, abs=1e-16)

    result = density.linearity(found, STAGES, TAPS)
    assert result.lsb == pytest.approx(22.5e-12)
    assert result.dnl[5] == pytest.approx(0.3, abs=1e-6)
    assert result.dnl[6] == pytest.approx(-0.3, abs=1e-6)
    assert result.dnl_max == pytest.approx(0.3, abs=1e-6)

    # INL(k) is DNL(0) + ... + DNL(k)
    assert result.inl[4] == pytest.approx(0, abs=1e-6)
    assert result.inl[5] == pytest.approx(0.3, abs=1e-6)
    assert result.inl[9] == pytest.approx(0, abs=1e-6)
    assert result.inl[10] == pytest.approx(0.2, abs=1e-6)
    assert result.inl[53] == pytest.approx(0.2, abs=1e-6)
    assert result.inl[54] == pytest.approx(0, abs=1e-6)
    assert result.inl_max == pytest.approx(0.3, abs=1e-6)

    # mean INL (0.3 + 44 x 0.2) / 88; the worst after removing it is at code 5
    assert result.inl_fit_max == pytest.approx(0.3 - 9.1 / 88, abs=1e-6)

    # first half 4.5 ps long, second half 4.5 ps short: 9 ps = 0.4 LSB, and INL(43) is half of it
    assert result.half_difference == pytest.approx(0.4, abs=1e-6)
    assert result.inl[43] == pytest.approx(result.half_difference / 2, abs=1e-9)

    # code 5 against the mean of tap position 1 over the 22 half stages
    assert result.stage_bins.shape == (2 * STAGES, TAPS)
    assert result.stage_bins[1, 1] == pytest.approx(widths[5], rel=1e-9)
    assert result.dnl_sys == pytest.approx(0.3 * 21 / 22, abs=1e-6)


@pytest.mark.parametrize("shift_lsb, expected", [(0.2, 0.2 * 20 / 22), (0.1, 0.1 * 20 / 22)])
def test_systematic_dnl_of_one_shifted_string(shift_lsb, expected):
    # the three inner taps of the string of stage 3 cross later by shift_lsb in both halves, so
    # its first bin widens and its last narrows; 20/22 of the shift stands out of the mean
    changes = {}
    for half in (0, COUNT):
        changes[half + 3 * TAPS] = shift_lsb
        changes[half + 3 * TAPS + 3] = -shift_lsb
    found, _ = measured(widths_with(changes))
    result = density.linearity(found, STAGES, TAPS)
    assert result.dnl_sys == pytest.approx(expected, abs=1e-6)
    assert result.dnl_max == pytest.approx(shift_lsb, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.4, -0.5), (-0.5, 0.4)])
def test_worst_dnl_in_either_order(first, second):
    result = density.linearity(widths_with({3: first, 7: second, 20: -first, 30: -second}), STAGES, TAPS)
    assert result.dnl_max == pytest.approx(0.5)


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_inl_in_either_sense(sign):
    changes = {10: 0.6 * sign, 40: 0.6 * sign, 60: -0.9 * sign, 70: -0.3 * sign}
    result = density.linearity(widths_with(changes), STAGES, TAPS)
    assert result.inl_max == pytest.approx(1.2)
    assert result.inl[40] == pytest.approx(1.2 * sign)


def test_widths_are_averaged_over_whole_periods():
    widths = widths_with({12: 0.25, 13: -0.25})
    found, periods = measured(widths, periods=5)
    assert periods == 5
    assert found == pytest.approx(widths, abs=1e-16)


def test_from_wrdata(tmp_path):
    widths = widths_with({5: 0.3, 6: -0.3})
    write_wrdata(tmp_path / "probe.dat", *tap_waves(widths, periods=2))
    result = density.from_wrdata(tmp_path / "probe.dat", STAGES, TAPS)
    assert result.dnl[5] == pytest.approx(0.3, abs=1e-4)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_less_than_one_period_fails():
    widths = widths_with({})
    time, waves = tap_waves(widths, periods=1, offset=0.5e-9)
    keep = time < 1.4e-9
    with pytest.raises(MapleError, match="whole periods"):
        density.code_widths(density.tap_crossings(time[keep], [vd[keep] for vd in waves]), COUNT)


def test_glitch_fails():
    time, waves = tap_waves(widths_with({}), periods=3)
    # tap pair 17 flips for 200 ps on one of its plateaus: two more crossings in that period
    middle = (time > 3.0e-9) & (time < 3.2e-9)
    assert (np.abs(waves[17][middle]) == 0.5).all()
    waves[17][middle] = -waves[17][middle]
    with pytest.raises(MapleError, match="crossings, expected 88|tap pair 17"):
        density.code_widths(density.tap_crossings(time, waves), COUNT)


@pytest.mark.parametrize("widths, message", [
    (np.full(87, LSB), "87 code widths"),
    (np.concatenate([np.full(87, LSB), [-1e-12]]), "not negative"),
    (np.concatenate([np.full(87, LSB), [np.nan]]), "finite"),
    (np.zeros(88), "all zero"),
])
def test_bad_widths(widths, message):
    with pytest.raises(MapleError, match=message):
        density.linearity(widths, STAGES, TAPS)


def test_missing_file_and_column(tmp_path):
    with pytest.raises(MapleError, match="missing"):
        density.from_wrdata(tmp_path / "absent.dat", STAGES, TAPS)
    path = tmp_path / "probe.dat"
    write_wrdata(path, *tap_waves(widths_with({}), periods=2))
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(tn43)", "v(tn99)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MapleError, match="header lacks v\\(tn43\\)"):
        density.from_wrdata(path, STAGES, TAPS)


def test_garbled_number(tmp_path):
    path = tmp_path / "probe.dat"
    write_wrdata(path, *tap_waves(widths_with({}), periods=2))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "q-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MapleError, match=":101: not a number"):
        density.from_wrdata(path, STAGES, TAPS)


# ------------------------------------------------------------------------------
# Load on one tap pair
# ------------------------------------------------------------------------------
def _moved(widths, code, delta):
    """Widths with the crossing that starts code moved later by delta."""
    moved = np.array(widths, dtype=float)
    moved[code - 1] += delta
    moved[code] -= delta
    return moved


@pytest.mark.parametrize("tap, codes", [(0, [0, 43, 44, 87]), (5, [4, 5, 48, 49])])
def test_neighbour_shift_by_hand(tap, codes):
    bare = np.full(88, 22.5e-12)
    loaded = _moved(bare, tap, 0.1 * 22.5e-12)
    shift = density.neighbour_shift(loaded, bare, 11, 4, tap)
    assert sorted(shift) == codes
    assert shift[(tap - 1) % 88] == pytest.approx(0.1) and shift[tap] == pytest.approx(-0.1)
    assert shift[tap + 43] == pytest.approx(0.0) and shift[tap + 44] == pytest.approx(0.0)


@pytest.mark.parametrize("first, second", [(0.02, 0.06), (0.06, 0.02)])
def test_neighbour_shift_both_crossings_and_orders(first, second):
    bare = np.full(88, 22.5e-12)
    # the rising crossing moved by first, the falling one by second; code -1 is code 87
    loaded = _moved(_moved(bare, 0, first * 22.5e-12), 44, second * 22.5e-12)
    shift = density.neighbour_shift(loaded, bare, 11, 4)
    assert max(abs(value) for value in shift.values()) == pytest.approx(max(first, second))
    reverse = density.neighbour_shift(bare, loaded, 11, 4)
    assert all(reverse[code] == pytest.approx(-shift[code]) for code in shift)


def test_neighbour_shift_refuses_bad_input():
    bare = np.full(88, 22.5e-12)
    with pytest.raises(MapleError, match="outside"):
        density.neighbour_shift(bare, bare, 11, 4, tap=44)
    with pytest.raises(MapleError, match="87 code widths"):
        density.neighbour_shift(bare[:87], bare, 11, 4)
