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
