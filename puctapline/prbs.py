"""PRBS7 and recovery of the single-bit response from one period of it."""

import numpy as np


def prbs7(seed=0x7F):
    """One period (127 bits) of x^7 + x^6 + 1, as 0 and 1."""
    if not 0 < seed < 128:
        raise ValueError("seed must be a nonzero 7-bit value")
    state = seed
    bits = []
    for _ in range(127):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state & 1)
        state = ((state << 1) | new) & 0x7F
    return np.array(bits, dtype=int)


def symbols(bits):
    return 2 * np.asarray(bits, dtype=float) - 1


def recover_pulse(samples, bits, samples_per_ui, cursors=100):
    """Single-bit response (one cursor row per bit) from one period of a periodic NRZ response.

    samples holds len(bits) * samples_per_ui values taken from the start of a period. The response
    to a +1 bit on a zero baseline is solved by least squares with a DC offset, assuming that it has
    died out after the given number of cursors.
    """
    bits = np.asarray(bits)
    samples = np.asarray(samples, dtype=float)
    period = bits.size
    if samples.shape != (period * samples_per_ui,):
        raise ValueError(f"need exactly {period * samples_per_ui} samples, got {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the record holds a non-finite value")
    if not 0 < cursors < period:
        raise ValueError("cursors must be fewer than the period")
    sequence = symbols(bits)
    rows = np.arange(period)[:, None]
    matrix = np.hstack([sequence[(rows - np.arange(cursors)[None, :]) % period], np.ones((period, 1))])
    if np.linalg.matrix_rank(matrix) < cursors + 1:
        raise ValueError("the bit pattern cannot separate the cursors")
    solution, *_ = np.linalg.lstsq(matrix, samples.reshape(period, samples_per_ui), rcond=None)
    return solution[:cursors].reshape(-1)
