import math

import pytest

from betapipe.noise import input_referred, ktc_differential


def test_stage_1_sampled_noise_at_85_c():
    # C1 = C2 = 200 fF per side samples kT/C differential with C = 200 fF: about 157 uV at 85 C
    sampled = ktc_differential(400e-15, 85)
    assert math.sqrt(sampled) == pytest.approx(157.2e-6, rel=0.005)


def test_stage_1_alone_divides_amplification_noise_by_4():
    # 234 uV of OTA noise at the stage output is 117 uV at the input
    assert input_referred([(0.0, (234e-6) ** 2)]) == pytest.approx(117e-6, rel=1e-6)
    assert input_referred([((157e-6) ** 2, 0.0)]) == pytest.approx(157e-6, rel=1e-6)


def test_later_stages_are_divided_by_their_gain():
    first = input_referred([(1e-8, 0.0), (0.0, 0.0)])
    second = input_referred([(0.0, 0.0), (1e-8, 0.0)])
    assert second == pytest.approx(first / 2, rel=1e-9)
    flash = input_referred([(0.0, 0.0)] * 6, flash_variance=4 ** 6 * 1e-8)
    assert flash == pytest.approx(1e-4, rel=1e-9)


@pytest.mark.parametrize("stages", [[], [(-1e-9, 0.0)], [(float("nan"), 0.0)]])
def test_garbled_stages_fail(stages):
    with pytest.raises(ValueError):
        input_referred(stages)


def test_zero_capacitance_fails():
    with pytest.raises(ValueError):
        ktc_differential(0.0, 27)
