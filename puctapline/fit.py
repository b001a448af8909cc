"""Least-squares tap weights, rounded to DAC codes."""

import numpy as np

from puctapline.isi import isi_db

FULL_CODE = 31
STEPS = 32


def combine(tap_pulses, codes, offset=None):
    """Output pulse for signed codes, from the single-tap pulses at unit weight."""
    total = np.tensordot(np.asarray(codes, dtype=float) / STEPS, np.asarray(tap_pulses), axes=1)
    return total if offset is None else total + offset


def fit_codes(tap_pulses, samples_per_ui, offset=None):
    """Signed codes (-31..31) that least-squares fit a single clean cursor, best ISI after rounding."""
    pulses = np.asarray(tap_pulses, dtype=float)
    if pulses.ndim != 2 or pulses.shape[1] < 4 * samples_per_ui:
        raise ValueError("need one pulse row per tap, several unit intervals long")
    if not np.all(np.isfinite(pulses)):
        raise ValueError("a tap pulse holds a non-finite value")
    usable = pulses.shape[1] - pulses.shape[1] % samples_per_ui
    peak = int(np.argmax(np.abs(pulses).max(axis=0))) // samples_per_ui
    best = (np.inf, None)
    for phase in range(samples_per_ui):
        matrix = pulses[:, phase:usable:samples_per_ui].T
        for main in range(max(peak - 3, 0), min(peak + 4, matrix.shape[0])):
            target = np.zeros(matrix.shape[0])
            target[main] = 1.0
            weights, *_ = np.linalg.lstsq(matrix, target, rcond=None)
            if not np.any(weights):
                continue
            codes = np.clip(np.round(weights * FULL_CODE / np.abs(weights).max()), -FULL_CODE, FULL_CODE)
            isi, _ = isi_db(combine(pulses, codes, offset), samples_per_ui)
            if isi < best[0]:
                best = (isi, codes.astype(int))
    if best[1] is None:
        raise ValueError("no phase gave a usable fit")
    return [int(code) for code in best[1]], best[0]


def pins(code):
    """Magnitude bits (LSB first) and sign bit of one signed code."""
    if not -FULL_CODE <= code <= FULL_CODE:
        raise ValueError(f"code {code} is outside -31..31")
    magnitude = abs(int(code))
    return [(magnitude >> bit) & 1 for bit in range(5)], int(code < 0)
