import numpy as np
import pytest

from puctapline.isi import isi_by_phase, isi_db


def cursors_at(phases):
    """A pulse of 4 unit intervals of 2 samples whose cursors are given for each phase."""
    pulse = np.zeros(8)
    for phase, values in enumerate(phases):
        pulse[phase::2] = values
    return pulse


def test_isi_of_known_cursors():
    pulse = cursors_at([[0.1, 1.0, -0.05, 0.0], [0.0, 0.5, 0.4, 0.0]])
    assert isi_by_phase(pulse, 2)[0] == pytest.approx(20 * np.log10(1 / 0.85))


def test_best_phase_in_both_orders():
    good, poor = [0.1, 1.0, -0.05, 0.0], [0.0, 0.6, 0.3, 0.0]
    value, phase = isi_db(cursors_at([good, poor]), 2)
    assert (value, phase) == (pytest.approx(20 * np.log10(1 / 0.85)), 0)
    value, phase = isi_db(cursors_at([poor, good]), 2)
    assert (value, phase) == (pytest.approx(20 * np.log10(1 / 0.85)), 1)


def test_inverted_pulse_has_the_same_isi():
    pulse = cursors_at([[0.1, 1.0, -0.05, 0.0], [0.0, 0.5, 0.4, 0.0]])
    assert isi_db(-pulse, 2)[0] == pytest.approx(isi_db(pulse, 2)[0])


def test_closed_eye_is_infinite():
    assert isi_db(cursors_at([[0.6, 1.0, 0.5, 0.0], [0.6, 1.0, 0.5, 0.0]]), 2)[0] == np.inf


@pytest.mark.parametrize("bad", [np.zeros(3), np.array([1.0, np.nan, 0.1, 0.0])])
def test_garbled_pulse_fails(bad):
    with pytest.raises(ValueError):
        isi_db(bad, 2)
