import numpy as np
import pytest

from puctapline import model


def test_capacitance_of_a_pure_capacitor():
    freq = np.geomspace(0.1e9, 20e9, 50)
    admittance = 1e-6 + 1j * 2 * np.pi * freq * 12e-15
    assert model.capacitance(freq, admittance) == pytest.approx(12e-15, rel=1e-9)


def test_group_delay_of_a_pure_delay():
    freq = np.geomspace(0.1e9, 20e9, 47)
    assert model.group_delay(freq, np.exp(-2j * np.pi * freq * 7e-12)) == pytest.approx(np.full(47, 7e-12), rel=1e-9)


def test_all_pass_keeps_the_gain_and_adds_its_delay():
    freq = np.geomspace(0.1e9, 20e9, 47)
    plain = model.path(freq, 1.0, 25e9, 0.8)
    delayed = model.path(freq, 1.0, 25e9, 0.8, delay=4e-12)
    assert np.abs(delayed) == pytest.approx(np.abs(plain), rel=1e-12)
    extra = model.group_delay(freq, delayed) - model.group_delay(freq, plain)
    assert extra[0] == pytest.approx(4e-12, rel=1e-3)


def test_path_fit_finds_gain_poles_zero_and_delay():
    freq = np.geomspace(0.1e9, 20e9, 47)
    response = model.path(freq, -11e-3, 27e9, 0.6, 14e9, 3e-12)
    gain, natural, quality, zero, delay = model.fit_path(freq, response)
    assert gain == pytest.approx(-11e-3, rel=1e-4)
    assert natural == pytest.approx(27e9, rel=1e-3)
    assert quality == pytest.approx(0.6, rel=1e-3)
    assert zero == pytest.approx(14e9, rel=1e-3)
    assert delay == pytest.approx(3e-12, rel=1e-3)


def test_path_fit_follows_a_late_transfer():
    # A transfer 10 ps late has the same gain; the fitted path must carry the 10 ps too.
    freq = np.geomspace(0.1e9, 20e9, 47)
    base = model.path(freq, -11e-3, 22e9, 1.2)
    late = base * np.exp(-2j * np.pi * freq * 10e-12)
    fitted = model.path(freq, *model.fit_path(freq, late))
    band = freq <= 5e9
    assert model.group_delay(freq, fitted)[band] == pytest.approx(model.group_delay(freq, late)[band], abs=0.5e-12)
    assert np.abs(fitted)[band] == pytest.approx(np.abs(late)[band], rel=0.02)


def test_path_fit_keeps_the_sign():
    freq = np.geomspace(0.1e9, 20e9, 60)
    assert model.fit_path(freq, model.path(freq, 5e-3, 15e9, 0.6))[0] > 0
    assert model.fit_path(freq, model.path(freq, -5e-3, 15e9, 0.6))[0] < 0


def test_path_fit_refuses_a_zero_short_or_garbled_transfer():
    freq = np.geomspace(0.1e9, 20e9, 60)
    with pytest.raises(ValueError):
        model.fit_path(freq, np.zeros(60))
    with pytest.raises(ValueError):
        model.fit_path(freq[:4], np.ones(4))
    garbled = model.path(freq, -11e-3, 22e9, 1.2)
    garbled[30] = np.nan
    with pytest.raises(ValueError):
        model.fit_path(freq, garbled)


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
    forward = model.path(freq, -11e-3, 27e9, 0.6, 14e9, 3e-12) * model.FULL_WEIGHT
    large = 0.9 * model.AMPLITUDE * abs(np.interp(model.TONE, freq, np.abs(forward))) * np.sin(2 * np.pi * 1e9 * time)
    return [
        {"common": np.array([5.6e-3]), "level": np.array([2.37])},
        {"frequency": freq, "forward": forward, "input": 1j * 2 * np.pi * freq * 9e-15},
        {"frequency": freq, "output": 1j * 2 * np.pi * freq * 260e-15},
        {"time": time, "large": large},
        {"frequency": freq, "feedthrough": np.full(60, 4e-8 + 0j)},
    ]


def test_fit_reads_each_block():
    parameters, level, compression = model.fit(fit_blocks())
    assert parameters["g"] == pytest.approx(-11e-3, rel=1e-3)
    assert parameters["fz"] == pytest.approx(14e9, rel=1e-3)
    assert parameters["tau"] == pytest.approx(3e-12, rel=1e-3)
    assert parameters["cin"] == pytest.approx(9e-15, rel=1e-6)
    assert parameters["cout"] == pytest.approx(260e-15, rel=1e-6)
    assert parameters["icm"] == pytest.approx(5.6e-3)
    assert parameters["gf"] == pytest.approx(4e-8)
    assert level == pytest.approx(2.37)
    assert compression == pytest.approx(20 * np.log10(0.9), abs=1e-3)
    swing = model.AMPLITUDE * abs(model.path(model.TONE, 1.0, parameters["fn"], parameters["q"],
                                                   parameters["fz"], parameters["tau"]))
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
    # a card written before the path had its zero and delay
    older = " ".join(field for field in card.split(" ") if not field.startswith(("fz=", "tau=")))
    with pytest.raises(RuntimeError):
        model.check_card(older)
    with pytest.raises(RuntimeError):
        model.check_card("* empty\n")


def test_path_delays_of_a_fitted_card():
    blocks = fit_blocks()
    parameters, _, _ = model.fit(blocks)
    tap, fitted = model.path_delays(blocks[1], parameters)
    # 1 / (q wn) - 1 / wz + tau is 1.46 ps at low frequency
    assert tap[0] == pytest.approx(1.5e-12, abs=0.1e-12)
    assert fitted == pytest.approx(tap, abs=0.05e-12)


def test_unknown_corner():
    with pytest.raises(RuntimeError):
        model.check_corner("nokit")
