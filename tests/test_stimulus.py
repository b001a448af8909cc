import numpy as np
import pytest

from puctapline import channel
from puctapline.filterbench import SAMPLES, STEP, UI, source_waveform
from puctapline.isi import isi_db
from puctapline.prbs import prbs7, recover_pulse, symbols


def test_sharp_channel_gives_the_bits_at_their_centres():
    bits = prbs7()
    wave = source_waveform(1e-12, bits)
    centres = wave[SAMPLES // 2 + 5::SAMPLES]
    assert np.allclose(centres, symbols(bits), atol=1e-3)


def test_pattern_carries_the_channel_pulse():
    bits = prbs7()
    sigma = 40e-12
    delayed = np.roll(source_waveform(sigma, bits), 10 * SAMPLES)
    recovered = recover_pulse(delayed, bits, SAMPLES, cursors=60)
    freq = np.linspace(0, 200e9, 2001)
    expected = channel.pulse(freq, np.ones_like(freq), sigma, UI, STEP)[10 * SAMPLES:70 * SAMPLES]
    assert np.allclose(recovered[:40 * SAMPLES], expected[:40 * SAMPLES], atol=2e-3)
    assert isi_db(recovered, SAMPLES)[0] == pytest.approx(isi_db(expected, SAMPLES)[0], abs=0.01)


@pytest.mark.parametrize("delay_bits", [0, 3])
def test_record_isi_does_not_depend_on_the_delay(delay_bits):
    from puctapline.filterbench import PRBS_START, recovered_isi

    bits = prbs7()
    sigma = 40e-12
    period = source_waveform(sigma, bits)
    wave = np.roll(np.tile(period, 2), delay_bits * SAMPLES)
    time = PRBS_START + STEP * np.arange(wave.size)
    freq = np.linspace(0, 200e9, 2001)
    expected = isi_db(channel.pulse(freq, np.ones_like(freq), sigma, UI, STEP), SAMPLES)[0]
    assert recovered_isi(time, wave, bits) == pytest.approx(expected, abs=0.01)


def test_record_too_short_fails():
    from puctapline.filterbench import PRBS_START, recovered_isi

    bits = prbs7()
    period = source_waveform(40e-12, bits)
    time = PRBS_START + STEP * np.arange(period.size)
    with pytest.raises(ValueError):
        recovered_isi(time, period, bits)



def pwl_on_grid(points, samples):
    """The straight lines between the PWL points, on the 2 ps grid."""
    from puctapline.filterbench import SOURCE_STEP

    corners = SOURCE_STEP * np.arange(points.size + 1)
    return np.interp(STEP * np.arange(samples), corners, np.append(points, points[0]))


def through_port(wave):
    """A periodic record through a port with one pole at 15 GHz, as the input ladder's pins see it."""
    grid = np.fft.rfftfreq(wave.size, STEP)
    return np.fft.irfft(np.fft.rfft(wave) / (1 + 1j * grid / 15e9), wave.size)


def port_isi(wave, bits):
    from puctapline.filterbench import PRBS_START, recovered_isi

    time = PRBS_START + STEP * np.arange(2 * wave.size)
    return recovered_isi(time, np.tile(through_port(wave), 2), bits)


def test_pwl_points_carry_the_channel_through_a_port():
    from puctapline.filterbench import source_points

    bits = prbs7()
    sigma = 35e-12
    ideal = source_waveform(sigma, bits)
    joined = pwl_on_grid(source_points(sigma, bits), ideal.size)
    assert np.max(np.abs(joined - ideal)) < 0.01
    freq = np.linspace(0, 200e9, 4001)
    expected = isi_db(channel.pulse(freq, 1 / (1 + 1j * freq / 15e9), sigma, UI, STEP), SAMPLES)[0]
    assert port_isi(ideal, bits) == pytest.approx(expected, abs=0.005)
    assert port_isi(joined, bits) == pytest.approx(expected, abs=0.005)


def test_plain_samples_of_the_waveform_add_isi_through_a_port():
    from puctapline.filterbench import SOURCE_STEP

    bits = prbs7()
    sigma = 35e-12
    ideal = source_waveform(sigma, bits)
    plain = pwl_on_grid(ideal[:: int(round(SOURCE_STEP / STEP))], ideal.size)
    assert port_isi(plain, bits) > port_isi(ideal, bits) + 0.03
