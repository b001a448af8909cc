import numpy as np
import pytest

from puctapline.prbs import prbs7, recover_pulse, symbols


def test_prbs7_is_maximal_length():
    bits = prbs7()
    assert bits.size == 127 and bits.sum() == 64
    windows = {tuple(np.roll(bits, -n)[:7]) for n in range(127)}
    assert len(windows) == 127
    assert all(bits[(n + 7) % 127] == bits[(n + 1) % 127] ^ bits[n] for n in range(127))


def test_prbs7_rejects_a_zero_seed():
    with pytest.raises(ValueError):
        prbs7(0)


def periodic_response(pulse_rows, bits, offset=0.0):
    period, phases = bits.size, pulse_rows.shape[1]
    out = np.full((period, phases), offset)
    for lag, row in enumerate(pulse_rows):
        out += np.roll(symbols(bits), lag)[:, None] * row[None, :]
    return out.reshape(-1)


def test_recovers_an_asymmetric_pulse_and_offset():
    bits = prbs7()
    pulse = np.zeros((10, 4))
    pulse[3] = [0.2, 0.9, 1.0, 0.7]
    pulse[4] = [0.3, 0.1, -0.05, 0.0]
    pulse[2] = [0.0, 0.0, 0.05, 0.1]
    recovered = recover_pulse(periodic_response(pulse, bits, offset=0.3), bits, 4, cursors=40)
    expected = np.zeros(160)
    expected[:40] = pulse.reshape(-1)
    assert np.allclose(recovered, expected, atol=1e-9)


def test_recovery_knows_the_direction_of_time():
    bits = prbs7()
    pulse = np.zeros((10, 1))
    pulse[3, 0], pulse[4, 0] = 1.0, 0.4
    recovered = recover_pulse(periodic_response(pulse, bits), bits, 1, cursors=20)
    assert recovered[4] == pytest.approx(0.4) and recovered[2] == pytest.approx(0.0, abs=1e-9)


def test_recovery_rejects_a_short_record():
    with pytest.raises(ValueError):
        recover_pulse(np.zeros(100), prbs7(), 1)
