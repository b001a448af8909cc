import numpy as np
import pytest

from puctapline import eye
from puctapline.wrdata import read_blocks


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


SIGMA = 45.9e-12
EDGE = 20e-12


def sweep():
    return np.linspace(10e6, 50e9, 1000)


def tap_transfer(freq, delay=150e-12):
    """A tap's port transfer: a pole at 15 GHz behind a line delay."""
    return 0.12 * np.exp(-2j * np.pi * freq * delay) / (1 + 1j * freq / 15e9)


def late(freq, response, delay):
    return response * np.exp(-2j * np.pi * freq * delay)


def test_pulse_error_of_a_correct_tap():
    freq = sweep()
    transistors = tap_transfer(freq)
    assert eye.pulse_error(freq, transistors, transistors, SIGMA, EDGE) == pytest.approx(0.0, abs=1e-9)
    assert eye.pulse_error(freq, late(freq, transistors, 1e-12), transistors, SIGMA, EDGE) < 0.1


def test_pulse_error_of_a_late_tap():
    # 25 ps off the peak of the 5 dB channel's pulse reads about 9% low, either way
    freq = sweep()
    transistors = tap_transfer(freq)

    def error(delay):
        return eye.pulse_error(freq, late(freq, transistors, delay), transistors, SIGMA, EDGE)

    assert error(25e-12) == pytest.approx(9.3, abs=0.5)
    assert error(-25e-12) == pytest.approx(8.9, abs=0.5)
    assert error(10e-12) == pytest.approx(1.6, abs=0.2)
    later = late(freq, transistors, 25e-12)
    assert eye.peak_shift(freq, later, transistors, SIGMA, EDGE) == pytest.approx(25e-12, abs=2e-12)
    assert eye.peak_shift(freq, transistors, later, SIGMA, EDGE) == pytest.approx(-25e-12, abs=2e-12)


def test_pulse_error_of_a_scaled_tap():
    freq = sweep()
    transistors = tap_transfer(freq)
    assert eye.pulse_error(freq, 0.9 * transistors, transistors, SIGMA, EDGE) == pytest.approx(10.0, rel=1e-6)
    assert eye.pulse_error(freq, 1.05 * transistors, transistors, SIGMA, EDGE) == pytest.approx(5.0, rel=1e-6)
    # the transistors are the reference, so the two orders differ
    assert eye.pulse_error(freq, transistors, 0.9 * transistors, SIGMA, EDGE) == pytest.approx(100 / 9, rel=1e-6)


def test_pulse_error_of_an_inverted_tap():
    freq = sweep()
    transistors = -tap_transfer(freq)
    assert eye.pulse_error(freq, transistors, transistors, SIGMA, EDGE) == pytest.approx(0.0, abs=1e-9)
    assert eye.pulse_error(freq, -transistors, transistors, SIGMA, EDGE) == pytest.approx(200.0, rel=1e-6)


def test_pulse_error_refuses_a_zero_reference():
    freq = sweep()
    with pytest.raises(ValueError):
        eye.pulse_error(freq, np.ones(1000), np.zeros(1000), SIGMA, EDGE)


def four_taps(freq):
    return [tap_transfer(freq, 150e-12 + 50e-12 * tap) for tap in range(4)]


def test_worst_of_four_taps_in_both_orders():
    freq = sweep()
    transistors = four_taps(freq)
    model = [transistors[0], 0.9 * transistors[1], late(freq, transistors[2], 25e-12), transistors[3]]
    errors = eye.pulse_errors(freq, model, transistors, SIGMA, EDGE)
    assert errors[0] < 0.01 and errors[3] < 0.01
    assert errors[1] == pytest.approx(10.0, rel=1e-6)
    assert eye.worst_tap(errors) == 1

    model = [late(freq, transistors[0], 25e-12), transistors[1], transistors[2], 0.9 * transistors[3]]
    errors = eye.pulse_errors(freq, model, transistors, SIGMA, EDGE)
    assert eye.worst_tap(errors) == 3
    model = [0.95 * transistors[0], transistors[1], transistors[2], late(freq, transistors[3], 25e-12)]
    errors = eye.pulse_errors(freq, model, transistors, SIGMA, EDGE)
    assert eye.worst_tap(errors) == 3 and errors[3] > 5


def test_worst_tap_picks_the_largest():
    assert eye.worst_tap([0.2, 7.0, 3.0, 1.0]) == 1
    assert eye.worst_tap([1.0, 3.0, 0.2, 7.0]) == 3
    assert eye.worst_tap([7.0, 3.0, 0.2, 1.0]) == 0


def test_worst_tap_refuses_missing_or_garbled_errors():
    with pytest.raises(ValueError):
        eye.worst_tap([0.2, 7.0, 3.0])
    with pytest.raises(ValueError):
        eye.worst_tap([0.2, np.nan, 3.0, 1.0])


def test_pulse_errors_need_four_taps():
    freq = sweep()
    transistors = four_taps(freq)
    with pytest.raises(ValueError):
        eye.pulse_errors(freq, transistors[:3], transistors[:3], SIGMA, EDGE)


def test_pulse_error_refuses_a_garbled_response():
    freq = sweep()
    garbled = tap_transfer(freq)
    garbled[200] = np.nan
    with pytest.raises(ValueError):
        eye.pulse_error(freq, tap_transfer(freq), garbled, SIGMA, EDGE)


def compare_record(tmp_path, blocks):
    """A wrdata file of output responses, one block a tap."""
    text = ""
    for freq, response in blocks:
        text += " frequency output output\n"
        text += "".join(f" {f:.8e} {value.real:.8e} {value.imag:.8e}\n" for f, value in zip(freq, response))
    path = tmp_path / "compare.dat"
    path.write_text(text)
    return path


def test_transistor_responses_read_four_taps(tmp_path):
    freq = sweep()
    path = compare_record(tmp_path, [(freq, response) for response in four_taps(freq)])
    responses = eye.transistor_responses(read_blocks(path), freq)
    assert len(responses) == 4
    assert responses[3] == pytest.approx(four_taps(freq)[3], rel=1e-6)


def test_transistor_responses_refuse_a_missing_tap(tmp_path):
    freq = sweep()
    path = compare_record(tmp_path, [(freq, response) for response in four_taps(freq)[:3]])
    with pytest.raises(RuntimeError):
        eye.transistor_responses(read_blocks(path), freq)


def test_transistor_responses_refuse_another_sweep(tmp_path):
    freq = sweep()
    blocks = [(freq, response) for response in four_taps(freq)]
    blocks[2] = (2 * freq, blocks[2][1])
    with pytest.raises(RuntimeError):
        eye.transistor_responses(read_blocks(compare_record(tmp_path, blocks)), freq)
    with pytest.raises(RuntimeError):
        eye.transistor_responses([{"frequency": freq, "input": blocks[0][1]}] * 4, freq)


def test_garbled_transistor_record_fails(tmp_path):
    path = tmp_path / "compare.dat"
    path.write_text(" frequency output output\n 1.0e7 0.1 0.0\n 2.0e7 0.1\n")
    with pytest.raises(ValueError):
        read_blocks(path)


def test_compare_deck_sets_each_tap_alone():
    body = eye.compare_body(19.975976e9)
    assert body.count("wrdata compare.dat output") == 4
    assert body.count("ac lin 400 10meg 1.997597600e+10") == 4
    assert ".param code0=31 code1=0 code2=0 code3=0" in body
    for tap in range(1, 4):
        assert body.count(f"alterparam code{tap} = 31") == 1
        assert body.index(f"alterparam code{tap} = 31") < body.index(f"* tap {tap + 1}" if tap < 3 else ".endc")
        assert body.index(f"alterparam code{tap - 1} = 0") < body.index(f"alterparam code{tap} = 31")
    assert "alterparam code3 = 0" not in body
    assert "gmin=1e-11" in body and "optran 0 1 1 0 1n 0" in body
