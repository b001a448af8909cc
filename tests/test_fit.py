import numpy as np
import pytest

from puctapline.fit import combine, fit_codes, pins
from puctapline.isi import isi_db

SPU = 2


def taps_of(cursors):
    """Four tap pulses half a unit interval apart, from a channel's cursors at integer times."""
    length = 12 * SPU
    base = np.zeros(length)
    for index, value in enumerate(cursors):
        base[(3 + index) * SPU] = value
    return np.array([np.roll(base, tap) for tap in range(4)])


def test_post_cursor_channel_gets_known_codes():
    codes, isi = fit_codes(taps_of([1.0, 0.5]), SPU)
    assert codes == [31, 0, -12, 0]
    assert isi < isi_db(taps_of([1.0, 0.5])[0], SPU)[0]


def test_pre_cursor_channel_puts_the_negative_tap_first():
    codes, _ = fit_codes(taps_of([0.5, 1.0]), SPU)
    assert codes[0] < 0 and codes[2] == 31


def test_combine_scales_by_code():
    pulses = taps_of([1.0])
    assert combine(pulses, [16, 0, -8, 0])[3 * SPU] == pytest.approx(0.5)
    assert combine(pulses, [16, 0, -8, 0])[4 * SPU] == pytest.approx(-0.25)


def test_pins_of_a_negative_code():
    assert pins(-5) == ([1, 0, 1, 0, 0], 1)
    assert pins(31) == ([1, 1, 1, 1, 1], 0)


def test_out_of_range_code_fails():
    with pytest.raises(ValueError):
        pins(32)


def test_garbled_pulses_fail():
    with pytest.raises(ValueError):
        fit_codes(np.full((4, 24), np.nan), SPU)
