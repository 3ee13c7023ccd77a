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


def test_stage_1_beta_and_ota_noise_by_hand():
    # beta = 200 / (400 + 30); 2 kT gamma (1 + 0.5) / (beta Cc) at 85 C, gamma 2/3, Cc 350 fF
    assert sizing.stage1_beta() == pytest.approx(200 / 430)
    kt = 1.380649e-23 * 358.15
    expected = 2 * kt * (2 / 3) * 1.5 / (200 / 430 * 350e-15)
    assert sizing.ota_output_noise(400e-6, 200e-6, 85) == pytest.approx(expected, rel=1e-9)
    assert expected ** 0.5 == pytest.approx(246e-6, rel=0.01)


def test_tracking_error_by_hand():
    # 200 fF through 100 ohm and twice 50 ohm is 40 ps; 0.5 V x 2 pi x 4.53 MHz x 40 ps = 0.569 mV
    assert sizing.tracking_error(200, 100, 50) == pytest.approx(0.5 * 2 * 3.14159265 * 4.53e6 * 40e-12, rel=1e-6)


def test_switch_widths_read_from_the_cells_at_k():
    widths = sizing.switch_widths(sizing.ROOT / "cells/mdac.sp", 0.5, 0.25)
    n_input, p_input = widths["I"]
    assert p_input == pytest.approx(2 * n_input)
    assert widths["RS"][0] == pytest.approx(sizing.switch_widths(sizing.ROOT / "cells/mdac.sp", 0.5, 1)["RS"][0] / 4)
    assert set(widths) == set(sizing.SWITCH_GROUPS)


def test_density_interpolation_on_a_known_curve():
    # gm/id = 20 at 1 uA/um falling to 5 at 100 uA/um, linear in log density
    curves = {"density": sizing.np.array([1e-6, 1e-5, 1e-4]), "gm_id": sizing.np.array([20.0, 12.5, 5.0])}
    assert sizing.at_density(curves, 1e-5, "gm_id") == pytest.approx(12.5)
    assert sizing.at_density(curves, 10 ** -5.5, "gm_id") == pytest.approx(16.25)
    with pytest.raises(sizing.SizingError):
        sizing.at_density(curves, 1e-3, "gm_id")


def test_unreadable_width_fails(tmp_path):
    cell = tmp_path / "cell.sp"
    cell.write_text("XNI1P a ph1 b vssa sky130_fd_pr__nfet_01v8_lvt w={6*q} l=0.15\n")
    with pytest.raises(sizing.SizingError):
        sizing.switch_widths(cell)
