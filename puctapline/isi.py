"""Intersymbol interference of a single-bit response at its best sampling phase."""

import numpy as np


def isi_by_phase(pulse, samples_per_ui):
    """ISI in dB at each sampling phase; inf where the eye is closed."""
    pulse = np.asarray(pulse, dtype=float)
    if samples_per_ui < 1 or pulse.ndim != 1 or pulse.size < 2 * samples_per_ui:
        raise ValueError("need a 1-D pulse of at least two unit intervals")
    if not np.all(np.isfinite(pulse)):
        raise ValueError("the pulse holds a non-finite value")
    usable = pulse.size - pulse.size % samples_per_ui
    cursors = np.abs(pulse[:usable].reshape(-1, samples_per_ui))
    main = cursors.max(axis=0)
    if not np.any(main > 0):
        raise ValueError("the pulse is zero")
    opening = np.where(main > 0, 2 * main - cursors.sum(axis=0), 0.0)
    with np.errstate(divide="ignore"):
        return np.where(opening > 0, 20 * np.log10(main / np.where(opening > 0, opening, 1)), np.inf)


def isi_db(pulse, samples_per_ui):
    """ISI in dB at the best phase, and that phase in samples."""
    values = isi_by_phase(pulse, samples_per_ui)
    phase = int(np.argmin(values))
    return float(values[phase]), phase
