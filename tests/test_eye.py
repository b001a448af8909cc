import numpy as np
import pytest

from puctapline import eye


def test_channel_file():
    target, edge = eye.load_channel("mmf5db")
    assert target == 5.0
    assert edge == pytest.approx(20e-12)


def test_unknown_channel():
    with pytest.raises(RuntimeError, match="mmf5db"):
        eye.load_channel("nokit")


def test_garbled_channel(tmp_path, monkeypatch):
    monkeypatch.setattr(eye, "CHANNELS", tmp_path)
    (tmp_path / "odd.toml").write_text('shape = "gaussian"\nisi_db = "five"\nedge_ps = 20\n')
    (tmp_path / "flat.toml").write_text('shape = "flat"\nisi_db = 5\nedge_ps = 20\n')
    with pytest.raises(RuntimeError):
        eye.load_channel("odd")
    with pytest.raises(RuntimeError):
        eye.load_channel("flat")


def test_pulse_error_of_a_scaled_tap():
    freq = np.linspace(0, 50e9, 1001)
    transistors = 0.4 / (1 + 1j * freq / 15e9)
    assert eye.pulse_error(freq, 0.9 * transistors, transistors, 45e-12, 20e-12) == pytest.approx(10.0, rel=1e-6)
    assert eye.pulse_error(freq, 1.05 * transistors, transistors, 45e-12, 20e-12) == pytest.approx(5.0, rel=1e-6)
    # the transistors are the reference, so the two orders differ
    assert eye.pulse_error(freq, transistors, 0.9 * transistors, 45e-12, 20e-12) == pytest.approx(100 / 9, rel=1e-6)


def test_pulse_error_of_an_inverted_tap():
    freq = np.linspace(0, 50e9, 1001)
    transistors = -0.4 / (1 + 1j * freq / 15e9)
    assert eye.pulse_error(freq, transistors, transistors, 45e-12, 20e-12) == pytest.approx(0.0, abs=1e-9)
    assert eye.pulse_error(freq, -transistors, transistors, 45e-12, 20e-12) == pytest.approx(200.0, rel=1e-6)


def test_pulse_error_refuses_a_zero_reference():
    freq = np.linspace(0, 50e9, 1001)
    with pytest.raises(ValueError):
        eye.pulse_error(freq, np.ones(1001), np.zeros(1001), 45e-12, 20e-12)
