import pytest

from betapipe import sizing


def test_scale_factors_follow_alpha_to_the_floor():
    assert sizing.STAGE_K == pytest.approx([1, 0.6, 0.36, 0.3, 0.3, 0.3])


def test_floor_stage_output_scale_by_hand():
    # stage 4 drives stage 5 at k = 0.3 (120 fF), two comparators and wiring (54 fF), and its own
    # C1 = 60 fF in series with C2 plus 15 % input parasitic (69 fF), 32.1 fF
    # stage 1 drives 240 + 54 fF and 200 fF in series with 230 fF, 107.0 fF
    assert sizing.output_scale(4) == pytest.approx((120 + 54 + 60 * 69 / 129) / (294 + 200 * 230 / 430), abs=1e-3)
    assert sizing.output_scale(1) == 1


def test_last_stage_drives_three_comparators():
    assert sizing.next_load_ff(6) == (0.0, 3 * 12 + 30)


def test_mim_units_hold_their_capacitance_and_the_minimum():
    # a 3 um by 7.66 um unit is 2 fF/um2 x 22.98 um2 + 0.19 fF/um x 21.32 um, about 50 fF
    assert sizing.mim_ff(3.0, (50 - 1.14) / 6.38) == pytest.approx(50.0, abs=0.1)
    for number in range(1, 7):
        for _, w, l in sizing.mim_units(sizing.STAGE_K[number - 1], sizing.output_scale(number)):
            assert min(w, l) >= sizing.MIM_MIN_SIDE
