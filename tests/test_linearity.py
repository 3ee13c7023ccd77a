import numpy as np
import pytest

from betapipe.linearity import code_density


def ramp_codes(edges, samples=200000):
    """Codes of a linear ramp through a quantizer with the given 255 transition levels."""
    levels = np.linspace(edges[0] - 2, edges[-1] + 2, samples)
    return np.searchsorted(edges, levels, side="right")


def test_ideal_ramp_has_no_dnl():
    figures = code_density(ramp_codes(np.arange(1, 256) - 0.5), 8)
    assert figures["dnl_max"] < 0.01
    assert figures["missing"] == []


def test_one_wide_code_shows_its_dnl_with_sign():
    edges = np.arange(1, 256) - 0.5
    edges[100:] += 0.5
    dnl = code_density(ramp_codes(edges), 8)["dnl"]
    assert dnl[100 - 1] == pytest.approx(0.5, abs=0.02)
    assert abs(dnl[99 - 1]) < 0.02 and abs(dnl[101 - 1]) < 0.02


def test_missing_code_is_found():
    edges = np.arange(1, 256) - 0.5
    edges[60] = edges[59]
    figures = code_density(ramp_codes(edges), 8)
    assert figures["missing"] == [60]
    assert figures["dnl"][60 - 1] == pytest.approx(-1.0)


def test_sine_histogram_of_ideal_quantizer():
    count = 2 ** 20
    phase = 2 * np.pi * 4093 * np.arange(count) / count
    codes = np.clip(np.floor(128 + 130 * np.sin(phase)), 0, 255).astype(int)
    figures = code_density(codes, 8, "sine")
    assert figures["dnl_max"] < 0.05
    assert figures["missing"] == []


@pytest.mark.parametrize("codes", [[], [1.5, 2.0], [0, 300], [[1, 2], [3, 4]]])
def test_garbled_codes_fail(codes):
    with pytest.raises(ValueError):
        code_density(codes, 8)
