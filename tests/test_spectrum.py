import math

import numpy as np
import pytest

from betapipe.spectrum import sine_figures


def sine(cycles, count, amplitude=1.0, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)


def test_sine_with_one_harmonic_at_minus_40_db():
    record = sine(29, 64) + 0.01 * sine(3 * 29 % 64, 64, phase=1.1)
    figures = sine_figures(record, 29)
    assert figures["sndr_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=0.01)


def test_harmonic_amplitude_twice_as_large_is_6_db_worse():
    record = sine(29, 64) + 0.02 * sine(5, 64)
    assert sine_figures(record, 29)["sndr_db"] == pytest.approx(20 * math.log10(50), abs=0.01)


def test_ideal_8_bit_quantizer_at_minus_1_dbfs():
    # 64 coherent samples of an ideal 8-bit quantizer give 49.1 dB +/- 0.5 dB
    full_scale = 128 * 10 ** (-1 / 20)
    codes = np.clip(np.floor(128 + sine(29, 64, full_scale)), 0, 255)
    figures = sine_figures(codes, 29)
    assert 48.0 < figures["sndr_db"] < 50.5
    assert figures["signal_dbfs"] == pytest.approx(-1.0, abs=0.1)


def test_signal_in_the_wrong_bin_is_not_counted_as_signal():
    record = sine(27, 64) + 0.01 * sine(29, 64)
    assert sine_figures(record, 29)["sndr_db"] == pytest.approx(-40.0, abs=0.01)


@pytest.mark.parametrize("record, cycles", [
    ([1.0, 2.0, 3.0], 1),
    (list(sine(29, 64)[:-1]) + [float("nan")], 29),
    (list(sine(16, 64)), 16),
    (list(sine(29, 64)), 40),
])
def test_garbled_input_fails(record, cycles):
    with pytest.raises(ValueError):
        sine_figures(record, cycles)
