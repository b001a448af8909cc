"""Small-signal measurements: group delay, bandwidth and Fourier gain."""

import numpy as np


def _checked(freq, response):
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.size < 3 or freq.shape != response.shape:
        raise ValueError("need matching 1-D frequency and response arrays of 3 or more points")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(response)):
        raise ValueError("frequency or response holds a non-finite value")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must rise")
    return freq, response


def group_delays(freq, response):
    """Group delay -d(phase)/d(omega) in seconds at every point of the sweep."""
    freq, response = _checked(freq, response)
    phase = np.unwrap(np.angle(response))
    return -np.gradient(phase, 2 * np.pi * freq)


def group_delay(freq, response, at):
    """Group delay -d(phase)/d(omega) in seconds at one frequency."""
    freq, response = _checked(freq, response)
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at} Hz lies outside the sweep")
    return float(np.interp(at, freq, group_delays(freq, response)))


def bandwidth(freq, response, reference=100e6, drop_db=3.0):
    """First frequency above the reference where the gain falls drop_db below its value there."""
    freq, response = _checked(freq, response)
    if not freq[0] <= reference < freq[-1]:
        raise ValueError(f"reference {reference} Hz lies outside the sweep")
    gain = 20 * np.log10(np.abs(response))
    level = np.interp(reference, freq, gain) - drop_db
    above = freq > reference
    below = np.nonzero(above & (gain < level))[0]
    if below.size == 0:
        raise ValueError("the gain never falls by drop_db inside the sweep")
    last = below[0]
    first = last - 1
    span = (level - gain[first]) / (gain[last] - gain[first])
    return float(np.exp(np.log(freq[first]) + span * (np.log(freq[last]) - np.log(freq[first]))))


def fourier_amplitude(time, signal, freq):
    """Amplitude of the component at freq over a whole number of periods of a uniform record."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 8 or not np.all(np.isfinite(signal)):
        raise ValueError("need matching finite time and signal arrays")
    periods = np.floor((time[-1] - time[0]) * freq + 1e-9)
    if periods < 1:
        raise ValueError("the record holds less than one period")
    keep = time <= time[0] + periods / freq + 1e-15
    time, signal = time[keep], signal[keep]
    step = np.diff(time)
    if np.ptp(step) > 1e-3 * step.mean():
        raise ValueError("the record must be uniformly sampled")
    time, signal = time[:-1], signal[:-1]
    phasor = np.exp(-2j * np.pi * freq * time)
    return float(2 * np.abs(np.mean(signal * phasor)))


def gain_change_db(large_in, large_out, small_in, small_out):
    """Large-signal gain against small-signal gain, in dB, from four amplitudes."""
    for value in (large_in, large_out, small_in, small_out):
        if not value > 0:
            raise ValueError("amplitudes must be positive")
    return float(20 * np.log10((large_out / large_in) / (small_out / small_in)))
