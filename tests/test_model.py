import numpy as np
import pytest

from puctapline import model


def test_capacitance_of_a_pure_capacitor():
    freq = np.geomspace(0.1e9, 20e9, 50)
    admittance = 1e-6 + 1j * 2 * np.pi * freq * 12e-15
    assert model.capacitance(freq, admittance) == pytest.approx(12e-15, rel=1e-9)


def test_path_fit_finds_gain_and_poles():
    freq = np.geomspace(0.1e9, 20e9, 60)
    response = model.path(freq, -11e-3, 22e9, 1.2)
    gain, natural, quality = model.fit_path(freq, response)
    assert gain == pytest.approx(-11e-3, rel=1e-4)
    assert natural == pytest.approx(22e9, rel=1e-3)
    assert quality == pytest.approx(1.2, rel=1e-3)


def test_path_fit_keeps_the_sign():
    freq = np.geomspace(0.1e9, 20e9, 60)
    assert model.fit_path(freq, model.path(freq, 5e-3, 15e9, 0.6))[0] > 0


def test_path_fit_refuses_a_zero_or_short_transfer():
    freq = np.geomspace(0.1e9, 20e9, 60)
    with pytest.raises(ValueError):
        model.fit_path(freq, np.zeros(60))
    with pytest.raises(ValueError):
        model.fit_path(freq[:4], np.ones(4))


def test_fundamental_of_a_known_tone():
    time = np.linspace(0, 6e-9, 3001)
    signal = 0.3 + 2.5e-3 * np.sin(2 * np.pi * 1e9 * time + 0.4) + 1e-3 * np.sin(2 * np.pi * 3e9 * time)
    assert model.fundamental(time, signal, 1e9) == pytest.approx(2.5e-3, rel=1e-3)


def test_fundamental_needs_whole_cycles():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        model.fundamental(time, np.sin(2 * np.pi * 1e9 * time), 1e9)


def test_limit_voltage_inverts_the_compression():
    # tanh x = x - x^3 / 3 puts a fundamental of a (1 - a^2 / (4 V_L^2)) on a sine of amplitude a
    assert model.tanh_ratio(0.2, 1.0) == pytest.approx(1 - 0.04 / 4, rel=1e-3)
    assert model.limit_voltage(0.2, model.tanh_ratio(0.2, 0.7)) == pytest.approx(0.7, rel=1e-4)
    assert model.limit_voltage(0.2, 1.001) == model.LARGEST_VL


def fit_blocks():
    freq = np.geomspace(0.1e9, 20e9, 60)
    time = np.linspace(0, 6e-9, 3001)
    forward = model.path(freq, -11e-3, 22e9, 1.2) * model.FULL_WEIGHT
    large = 0.9 * model.AMPLITUDE * abs(np.interp(model.TONE, freq, np.abs(forward))) * np.sin(2 * np.pi * 1e9 * time)
    return [
        {"common": np.array([5.6e-3]), "level": np.array([2.37])},
        {"frequency": freq, "forward": forward, "input": 1j * 2 * np.pi * freq * 9e-15},
        {"frequency": freq, "output": 1j * 2 * np.pi * freq * 260e-15},
        {"frequency": freq, "feedthrough": np.full(60, 4e-8 + 0j)},
        {"time": time, "large": large},
    ]


def test_fit_reads_each_block():
    parameters, level, compression = model.fit(fit_blocks())
    assert parameters["g"] == pytest.approx(-11e-3, rel=1e-3)
    assert parameters["cin"] == pytest.approx(9e-15, rel=1e-6)
    assert parameters["cout"] == pytest.approx(260e-15, rel=1e-6)
    assert parameters["icm"] == pytest.approx(5.6e-3)
    assert parameters["gf"] == pytest.approx(4e-8)
    assert level == pytest.approx(2.37)
    assert compression == pytest.approx(20 * np.log10(0.9), abs=1e-3)
    swing = model.AMPLITUDE * abs(model.path(model.TONE, 1.0, parameters["fn"], parameters["q"]))
    assert model.tanh_ratio(swing, parameters["vl"]) == pytest.approx(0.9, rel=1e-4)


def test_fit_refuses_blocks_out_of_order():
    blocks = fit_blocks()
    blocks[1], blocks[2] = blocks[2], blocks[1]
    with pytest.raises(ValueError):
        model.fit(blocks)
    with pytest.raises(ValueError):
        model.fit(fit_blocks()[:4])


def test_card_round_trip_and_check():
    parameters, level, _ = model.fit(fit_blocks())
    card = model.model_card(parameters, level, "typical")
    model.check_card(card)
    with pytest.raises(RuntimeError):
        model.check_card(card.replace(" q=", " f2="))
    with pytest.raises(RuntimeError):
        model.check_card("* empty\n")


def test_unknown_corner():
    with pytest.raises(RuntimeError):
        model.check_corner("nokit")
