import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import erf

from puctapline import channel
from puctapline.isi import isi_db

UI, STEP = 100e-12, 2e-12


def analytic_isi(sigma):
    """ISI of a Gaussian-filtered ideal NRZ bit, from the error function."""
    best = np.inf
    for phase in np.arange(0, UI, STEP):
        time = phase + UI * np.arange(-20, 21)
        cursors = np.abs(0.5 * (erf(time / (np.sqrt(2) * sigma)) - erf((time - UI) / (np.sqrt(2) * sigma))))
        main = cursors.max()
        opening = 2 * main - cursors.sum()
        if opening > 0:
            best = min(best, 20 * np.log10(main / opening))
    return best


def test_gaussian_width():
    assert channel.gaussian(1 / (2 * np.pi * 10e-12), 10e-12) == pytest.approx(np.exp(-0.5))


def test_pulse_matches_the_error_function():
    freq = np.linspace(0, 200e9, 2001)
    pulse = channel.pulse(freq, np.ones_like(freq), 40e-12, UI, STEP, edge=0.0)
    assert pulse.max() == pytest.approx(0.5 * (erf(50e-12 / (np.sqrt(2) * 40e-12)) * 2), rel=2e-3)
    assert isi_db(pulse, 50)[0] == pytest.approx(analytic_isi(40e-12), abs=0.02)


def test_solved_sigma_gives_the_target_on_a_flat_port():
    freq = np.linspace(0, 200e9, 2001)
    sigma = channel.solve_sigma(freq, np.ones_like(freq), 5.0, edge=0.0)
    assert sigma == pytest.approx(brentq(lambda s: analytic_isi(s) - 5.0, 10e-12, 100e-12), rel=0.01)


def test_a_lossy_port_needs_a_narrower_channel():
    freq = np.linspace(0, 200e9, 2001)
    flat = channel.solve_sigma(freq, np.ones_like(freq))
    lossy = channel.solve_sigma(freq, 1 / (1 + 1j * freq / 8e9))
    assert lossy < flat - 2e-12


def test_gain_and_delay_of_the_port_leave_sigma_alone():
    freq = np.linspace(0, 200e9, 2001)
    flat = channel.solve_sigma(freq, np.ones_like(freq))
    scaled = channel.solve_sigma(freq, 0.4 * np.exp(-2j * np.pi * freq * 130e-12))
    assert scaled == pytest.approx(flat, rel=1e-3)


def test_delay_in_the_port_moves_the_pulse_later():
    freq = np.linspace(0, 200e9, 2001)
    early = channel.pulse(freq, np.ones_like(freq), 30e-12)
    late = channel.pulse(freq, np.exp(-2j * np.pi * freq * 200e-12), 30e-12)
    assert np.argmax(late) - np.argmax(early) == 100
    assert np.argmax(early) == 20 * 50 + 25 + 5


def test_garbled_transfer_fails():
    with pytest.raises(ValueError):
        channel.pulse(np.array([1e9, 0.5e9]), np.ones(2), 30e-12)


def test_sweep_that_starts_above_the_first_bin_fails():
    with pytest.raises(ValueError, match="first bin"):
        channel.pulse(np.linspace(100e6, 50e9, 500), np.ones(500), 30e-12)
    low = np.linspace(10e6, 50e9, 2000)
    assert np.isfinite(channel.pulse(low, np.ones_like(low), 30e-12)).all()


def test_sweep_from_10_mhz_keeps_the_isi_of_a_shelved_port():
    freq = np.linspace(0, 50e9, 8001)
    shelf = 0.5 + 0.1 / (1 + 1j * freq / 400e6)
    true_isi = isi_db(channel.pulse(freq, shelf, 35e-12), 50)[0]
    low = freq >= 10e6
    assert isi_db(channel.pulse(freq[low], shelf[low], 35e-12), 50)[0] == pytest.approx(true_isi, abs=0.01)
