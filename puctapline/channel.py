"""Gaussian channel and the solver for its width."""

import numpy as np
from scipy.optimize import brentq

from puctapline.isi import isi_db


def gaussian(freq, sigma):
    """Gaussian low-pass whose impulse response has a standard deviation of sigma seconds."""
    return np.exp(-0.5 * (2 * np.pi * np.asarray(freq) * sigma) ** 2)


def bit_spectrum(freq, ui, edge):
    """Spectrum of one NRZ bit of unit height with linear edges of 0 to 100% time edge."""
    freq = np.asarray(freq, dtype=float)
    return ui * np.sinc(freq * ui) * np.sinc(freq * edge) * np.exp(-1j * np.pi * freq * (ui + edge))


def on_grid(freq, response, grid):
    """A measured transfer interpolated onto an FFT grid, zero above its last point."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.shape != response.shape or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise ValueError("need a rising frequency sweep with one response value per point")
    if not np.all(np.isfinite(response)):
        raise ValueError("the transfer holds a non-finite value")
    # Below its first point the transfer is held, phase included, so a sweep that starts above
    # the grid's first bin puts a false slow tail on every pulse, which the summed cursors count.
    if grid.size > 1 and freq[0] > grid[1]:
        raise ValueError(f"the sweep starts at {freq[0]:.3g} Hz, above the grid's first bin at {grid[1]:.3g} Hz")
    magnitude = np.interp(grid, freq, np.abs(response), right=0.0)
    phase = np.interp(grid, freq, np.unwrap(np.angle(response)))
    return magnitude * np.exp(1j * phase)


def pulse(freq, response, sigma, ui=100e-12, step=2e-12, units=160, lead=20, edge=20e-12):
    """Single-bit response of the channel followed by a measured transfer.

    The record spans the given number of unit intervals and starts lead unit intervals before
    the bit is sent, so that precursors do not wrap onto the tail.
    """
    samples = int(round(ui / step))
    points = units * samples
    grid = np.fft.rfftfreq(points, step)
    spectrum = bit_spectrum(grid, ui, edge) * gaussian(grid, sigma) * on_grid(freq, response, grid)
    return np.roll(np.fft.irfft(spectrum, points) / step, lead * samples)


def solve_sigma(freq, response, target_db=5.0, ui=100e-12, step=2e-12, edge=20e-12):
    """Channel sigma that puts target_db of ISI on the single-bit response after the transfer."""
    samples = int(round(ui / step))

    def excess(sigma):
        return isi_db(pulse(freq, response, sigma, ui, step, edge=edge), samples)[0] - target_db

    low, high = 2e-12, 200e-12
    if excess(low) > 0 or excess(high) < 0:
        raise ValueError("no channel width between 2 and 200 ps gives the target ISI")
    return float(brentq(excess, low, high, xtol=1e-16))
