import numpy as np
import pytest

from puctapline import ac

FREQ = np.linspace(0.1e9, 30e9, 600)


def test_group_delay_of_a_pure_delay():
    response = np.exp(-2j * np.pi * FREQ * 37e-12)
    assert ac.group_delay(FREQ, response, 5e9) == pytest.approx(37e-12, rel=1e-3)


def test_group_delay_sign_follows_lag_not_lead():
    lead = np.exp(2j * np.pi * FREQ * 10e-12)
    assert ac.group_delay(FREQ, lead, 5e9) == pytest.approx(-10e-12, rel=1e-3)


def test_group_delay_outside_sweep_fails():
    with pytest.raises(ValueError):
        ac.group_delay(FREQ, np.ones_like(FREQ), 50e9)


def test_bandwidth_of_a_single_pole():
    response = 1 / (1 + 1j * FREQ / 7e9)
    assert ac.bandwidth(FREQ, response) == pytest.approx(7e9, rel=0.01)


def test_bandwidth_takes_the_first_crossing():
    dip = np.where(FREQ < 10e9, 1 / (1 + 1j * FREQ / 5e9), 1.0)
    assert ac.bandwidth(FREQ, dip) == pytest.approx(5e9, rel=0.01)


@pytest.mark.parametrize("bad", [np.ones(5), np.full(600, np.nan)])
def test_bandwidth_rejects_garbled_input(bad):
    with pytest.raises(ValueError):
        ac.bandwidth(FREQ, bad)


def test_bandwidth_fails_when_the_gain_never_drops():
    with pytest.raises(ValueError):
        ac.bandwidth(FREQ, np.ones_like(FREQ))


def test_fourier_amplitude_ignores_harmonics_and_offset():
    time = np.arange(0, 3e-9, 5e-12)
    signal = 0.5 + 0.3 * np.sin(2 * np.pi * 1e9 * time + 0.4) + 0.05 * np.sin(6 * np.pi * 1e9 * time)
    assert ac.fourier_amplitude(time, signal, 1e9) == pytest.approx(0.3, rel=1e-6)


def test_fourier_amplitude_rejects_uneven_sampling():
    time = np.sort(np.random.default_rng(1).uniform(0, 3e-9, 400))
    with pytest.raises(ValueError):
        ac.fourier_amplitude(time, np.sin(2 * np.pi * 1e9 * time), 1e9)


def test_gain_change_of_a_compressing_stage():
    assert ac.gain_change_db(0.4, 0.09, 0.02, 0.005) == pytest.approx(20 * np.log10(0.9), abs=1e-9)
    assert ac.gain_change_db(0.02, 0.005, 0.4, 0.09) == pytest.approx(-20 * np.log10(0.9), abs=1e-9)


def test_gain_change_rejects_a_zero_amplitude():
    with pytest.raises(ValueError):
        ac.gain_change_db(0.4, 0.0, 0.02, 0.005)
