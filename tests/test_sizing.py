import math

import pytest

from betapipe import loops, sizing
from betapipe.netlist import evaluate, read_subcircuits, split_parameters


def test_floor_where_comparators_and_wiring_reach_a_third():
    # two comparators of 4.94 fF and 30 fF of wiring are 39.88 fF, a third of 400 fF x 0.299
    assert sizing.floor_scale() == pytest.approx(3 * 39.88 / 400)
    assert sizing.stage_scales(0.5, sizing.floor_scale())[2:] == pytest.approx([0.299] * 4)


def test_comparator_load_is_the_measured_worst():
    # c_amp_max_ff of the comparator load bench at ff_hot, not the 12 fF of the full gate
    assert sizing.COMPARATOR_INPUT_FF == pytest.approx(4.94)


def test_scale_factors_follow_alpha_to_the_floor():
    assert sizing.stage_scales(0.5, 0.405) == pytest.approx([1, 0.5, 0.405, 0.405, 0.405, 0.405])
    assert sizing.stage_scales(0.6, 0.3) == pytest.approx([1, 0.6, 0.36, 0.3, 0.3, 0.3])


def test_later_stages_by_hand():
    # stage 2 at k = 0.5 is 1 / (0.5 x 4) of stage 1, stage 3 at 0.25 is 1 / (0.25 x 16), and so on
    scales = [1, 0.5, 0.25, 0.125, 0.0625, 0.03125]
    assert sizing.later_stage_variance(1.0, scales) == pytest.approx(0.5 + 0.25 + 0.125 + 0.0625 + 0.03125)


def test_alpha_solved_inside_the_range():
    # With no floor in the way, stages 2 to 6 sum to V1 (1/(4 alpha) + ... + 1/(4 alpha)^5). At
    # alpha = 0.75 that is V1 x 0.5 x (1 - 3^-5), so a limit of V1 x (1 + 2 x that) at margin 2
    # must give back exactly 0.75.
    later = 0.5 * (1 - 3.0 ** -5)
    alpha, allowed, spent = sizing.solve_alpha(1.0, 0.01, limit=math.sqrt(1 + 2 * later), margin=2,
                                               bounds=(0.5, 1.0))
    assert alpha == pytest.approx(0.75, abs=1e-6)
    assert allowed == pytest.approx(later)
    assert spent == pytest.approx(later, rel=1e-6)


def test_alpha_takes_the_lower_bound_when_noise_allows_less():
    alpha, allowed, spent = sizing.solve_alpha((0.2e-3) ** 2, 0.405)
    assert alpha == 0.5
    assert spent < allowed


def test_alpha_fails_when_nothing_fits():
    with pytest.raises(sizing.SizingError):
        sizing.solve_alpha((0.59e-3) ** 2, 0.405)
    with pytest.raises(sizing.SizingError):
        sizing.solve_alpha((0.7e-3) ** 2, 0.405)


@pytest.mark.parametrize("variance", [-1e-8, 0.0, float("nan"), float("inf")])
def test_alpha_refuses_a_garbled_noise(variance):
    with pytest.raises(sizing.SizingError):
        sizing.solve_alpha(variance, 0.405)


def bench_figures(sampled_uv, amplified_uv):
    figures = {}
    for number, (sampled, amplified) in enumerate(zip(sampled_uv, amplified_uv), start=1):
        figures[f"s{number}_sampled_uv"], figures[f"s{number}_amplified_uv"] = sampled, amplified
    return figures


def test_stage_variances_read_from_the_bench():
    per_stage = sizing.stage_variances(bench_figures([180, 90, 100, 100, 100, 110], [574, 300, 330, 330, 330, 200]))
    assert per_stage[0] == pytest.approx(((180e-6) ** 2, (574e-6) ** 2))
    assert per_stage[5] == pytest.approx(((110e-6) ** 2, (200e-6) ** 2))
    # stage 1 at its input: 180 uV sampled and 574 uV / 2 amplified
    assert sizing.own_input_variance(*per_stage[0]) == pytest.approx((180e-6) ** 2 + (287e-6) ** 2)


@pytest.mark.parametrize("garble", ["missing", "nan", "zero", "negative"])
def test_garbled_bench_figures_fail(garble):
    figures = bench_figures([180] * 6, [500] * 6)
    if garble == "missing":
        del figures["s4_amplified_uv"]
    else:
        figures["s4_amplified_uv"] = {"nan": float("nan"), "zero": 0.0, "negative": -300.0}[garble]
    with pytest.raises(sizing.SizingError):
        sizing.stage_variances(figures)


def test_measured_stages_add_up_as_the_bench_does():
    # At the written scales each stage i is (sampled + amplified / 4) / 4^(i-1), as noise.input_referred
    from betapipe.noise import input_referred

    per_stage = [((180e-6) ** 2, (574e-6) ** 2), ((120e-6) ** 2, (330e-6) ** 2), ((130e-6) ** 2, (360e-6) ** 2),
                 ((130e-6) ** 2, (360e-6) ** 2), ((130e-6) ** 2, (360e-6) ** 2), ((130e-6) ** 2, (250e-6) ** 2)]
    written = [1, 0.5, 0.405, 0.405, 0.405, 0.405]
    later = sizing.measured_later_variance(per_stage, written, written)
    assert sizing.own_input_variance(*per_stage[0]) + later == pytest.approx(input_referred(per_stage) ** 2)
    # stage 2 alone: 120^2 + 330^2 / 4 over 4
    one = [per_stage[0], per_stage[1]] + [(1e-30, 1e-30)] * 4
    assert sizing.measured_later_variance(one, written, written) == pytest.approx(((120e-6) ** 2 + (330e-6) ** 2 / 4) / 4,
                                                                                 rel=1e-9)


def test_moved_stage_follows_its_capacitors():
    # Stage 2 measured at k = 0.5 and moved to 0.25: sampled noise doubles with C1 and C2, and
    # amplification noise grows by 2^0.75 with the Miller capacitor.
    tiny = (1e-30, 1e-30)
    per_stage = [tiny, (1e-8, 4e-8)] + [tiny] * 4
    written = [1, 0.5, 0.405, 0.405, 0.405, 0.405]
    moved = [1, 0.25, 0.405, 0.405, 0.405, 0.405]
    assert sizing.measured_later_variance(per_stage, written, moved) == pytest.approx((2e-8 + 2 ** 0.75 * 1e-8) / 4,
                                                                                     rel=1e-6)
    # a larger stage is quieter, never louder
    larger = [1, 1.0, 0.405, 0.405, 0.405, 0.405]
    assert sizing.measured_later_variance(per_stage, written, larger) < sizing.measured_later_variance(per_stage, written,
                                                                                                       written)
    with pytest.raises(sizing.SizingError):
        sizing.measured_later_variance(per_stage[:5], written[:5], moved[:5])
    with pytest.raises(sizing.SizingError):
        sizing.measured_later_variance(per_stage, written, [1, 0.0, 0.405, 0.405, 0.405, 0.405])


def test_alpha_from_measured_stages():
    # Stage 1 at 339 uV at its input and stages 2 to 6 at 272 uV with alpha = 0.5 leave 495 uV of
    # the 0.6 mV, of which half the variance (350 uV) is allowed, so alpha stays 0.5. Twice as
    # much later-stage noise no longer fits at 0.5, and alpha must rise.
    first = (339e-6) ** 2
    written = [1, 0.5, 0.405, 0.405, 0.405, 0.405]
    base = [(1e-30, 1e-30)] + [(4 ** index * (272e-6) ** 2 / 5, 1e-30) for index in range(1, 6)]

    def later(per_stage):
        return lambda scales: sizing.measured_later_variance(per_stage, written, scales)

    alpha, allowed, spent = sizing.solve_alpha(first, 0.405, later_variance=later(base))
    assert alpha == 0.5
    assert math.sqrt(allowed) == pytest.approx(math.sqrt((0.36e-6 - first) / 2), rel=1e-9)
    assert math.sqrt(spent) == pytest.approx(272e-6, rel=0.01)
    louder = [(sampled * 2, amplified) for sampled, amplified in base]
    alpha, allowed, spent = sizing.solve_alpha(first, 0.01, later_variance=later(louder))
    assert alpha > 0.5
    assert spent == pytest.approx(allowed, rel=1e-6)


def test_floor_stage_output_scale_by_hand():
    # Stage 4 drives stage 5 at k = 0.405 (162 fF), two comparators and the route (39.88 fF), stage 5's
    # bottom plates (22 + 28 fF x 1.405) and its own C1 = 81 fF in series with C2 plus 15 % input
    # parasitic (93.15 fF), and the fixed 31 fF of its output wiring. The fixed 29 fF on x1 adds
    # 29 (1 + C_L / Cc) with Cc = 350 x 0.405^0.75 fF. Stage 1 drives 200 + 39.88 + 50 x 1.5 fF, 200 fF
    # in series with 230 fF and 31 fF, with Cc = 350 fF. Stage 4 crosses over at 0.405^0.25 of
    # stage 1's frequency, so its ko is 0.405^0.25 times the ratio of the loads.
    scales = sizing.stage_scales(0.5, 0.405)
    kos = sizing.output_scales(scales)
    floor = 162 + 39.88 + 50 * 1.405 + 81 * 93.15 / 174.15 + 31
    first = 200 + 39.88 + 50 * 1.5 + 200 * 230 / 430 + 31
    cc = 350 * 0.405 ** 0.75
    expected = 0.405 ** 0.25 * (floor + 29 * (1 + floor / cc)) / (first + 29 * (1 + first / 350))
    assert kos[3] == pytest.approx(expected, abs=1e-3)
    assert kos[0] == 1


def test_last_stage_output_scale_is_held_at_its_k():
    # Stage 6 drives three comparators and its route alone, so the load ratio would put ko near
    # 0.22; it is held at k = 0.405.
    kos = sizing.output_scales(sizing.stage_scales(0.5, 0.405))
    assert kos[5] == 0.405


def test_miller_capacitor_follows_k_to_three_quarters():
    assert sizing.cc_ff(1.0) == 350
    assert sizing.cc_ff(0.405) == pytest.approx(350 * 0.405 ** 0.75)
    _, w, l = sizing.mim_units(0.405, 0.405)[-1]
    assert sizing.mim_ff(w, l) == pytest.approx(sizing.cc_ff(0.405), rel=0.01)


@pytest.mark.parametrize("k", [1.0, 0.5, 0.298])
def test_miller_capacitor_of_the_cell_matches_the_constants(k):
    # XCC1 as cells/ota.sp draws it, against mim_units and CC_FF k^CC_EXPONENT
    _, _, lines = read_subcircuits([sizing.ROOT / "cells/ota.sp"])["ota"]
    words = next(line.split() for line in lines if line.split()[0].upper() == "XCC1")
    _, pairs = split_parameters(words[1:])
    scope = {"k": k, "ko": k}
    drawn = (evaluate(pairs["w"], scope), evaluate(pairs["l"], scope))

    name, w, l = sizing.mim_units(k, k)[-1]
    assert name == "ota Cc"
    assert drawn == pytest.approx((w, l), rel=1e-9)
    # the unit's fit is within 1.5 % of its target down to the floor
    assert sizing.mim_ff(*drawn) == pytest.approx(sizing.CC_FF * k ** sizing.CC_EXPONENT, rel=0.015)


def test_wiring_estimates_read_from_the_stage_cell():
    wiring = sizing.estimated_wiring()
    assert set(wiring) == set(sizing.WIRED_NODES)
    assert wiring["sump"] == (22.0, "k") and wiring["outp"] == (31.0, "ko")
    # half fixed and half scaled, so stage 1's 44 fF summing node gives 30.8 fF at k = 0.4
    assert sizing.wiring_ff("sump", 0.4, 1.0) == pytest.approx(30.8)
    assert sizing.next_load_ff(1, [1, 0.5, 0.405, 0.405, 0.405, 0.405]) == pytest.approx((200, 39.88 + 75))


def test_unreadable_wiring_estimate_fails(tmp_path):
    cell = tmp_path / "mdac.sp"
    cell.write_text("CWSUMP sump vssa 44f\n")
    with pytest.raises(sizing.SizingError):
        sizing.estimated_wiring(cell)
    cell.write_text("CWSUMP sump vssa {22e-15*(1+k)}\n")
    with pytest.raises(sizing.SizingError):
        sizing.estimated_wiring(cell)


def test_last_stage_drives_three_comparators():
    assert sizing.next_load_ff(6, sizing.stage_scales(0.5, 0.405)) == pytest.approx((0.0, 3 * 4.94 + 30))


def test_mim_units_hold_their_capacitance_and_the_minimum():
    # a 3 um by 7.66 um unit is 2 fF/um2 x 22.98 um2 + 0.19 fF/um x 21.32 um, about 50 fF
    assert sizing.mim_ff(3.0, (50 - 1.14) / 6.38) == pytest.approx(50.0, abs=0.1)
    scales = sizing.stage_scales(0.5, sizing.floor_scale())
    kos = sizing.output_scales(scales)
    for number in range(1, 7):
        for _, w, l in sizing.mim_units(scales[number - 1], kos[number - 1]):
            assert min(w, l) >= sizing.MIM_MIN_SIDE


def test_tracking_error_by_hand():
    # 200 fF through 100 ohm and twice 50 ohm is 40 ps; 0.5 V x 2 pi x 4.53 MHz x 40 ps = 0.569 mV
    assert sizing.tracking_error(200, 100, 50) == pytest.approx(0.5 * 2 * 3.14159265 * 4.53e6 * 40e-12, rel=1e-6)


def test_moving_part_by_hand():
    # 200 fF x 1 kohm of spread is 200 ps; 0.5 V x 2 pi x 4.53 MHz x 200 ps = 2.846 mV
    assert sizing.moving_error(200, 1000) == pytest.approx(2.846e-3, rel=1e-3)
    with pytest.raises(sizing.SizingError):
        sizing.moving_error(200, float("nan"))


def test_spread_over_the_swing_only():
    # the 5 kohm point at 0.45 V lies outside the 0.55 V to 1.05 V swing, so the spread is 900 - 100
    signal = [0.45, 0.55, 0.8, 1.05, 1.15]
    ron = [5000, 100, 900, 300, 4000]
    assert sizing.swing_spread(signal, ron) == pytest.approx(800)
    assert sizing.swing_spread(signal[::-1], ron[::-1]) == pytest.approx(800)
    with pytest.raises(sizing.SizingError):
        sizing.swing_spread([0.1, 0.2], [1, 2])


def test_operating_point_read_and_missing_value():
    values = {"tail_1": 36e-6, "pair_gm_1": 330e-6, "load_gm_1": 150e-6, "output_1": 150e-6}
    point = sizing.read_operating_point(values, {"1": 340e-6}, ["1"])
    assert point["1"]["tail"] == 36e-6 and point["1"]["supply"] == 340e-6
    with pytest.raises(sizing.SizingError):
        sizing.read_operating_point({**values, "tail_1": float("nan")}, {"1": 340e-6}, ["1"])
    with pytest.raises(sizing.SizingError):
        sizing.read_operating_point(values, {}, ["1"])


def test_written_stages_follow_the_derivation():
    # the top level and the loop benches take the derived scales as written
    scales = sizing.stage_scales(0.5, sizing.floor_scale())
    kos = sizing.output_scales(scales)
    written = sizing.written_stages()
    assert [k for k, _ in written] == pytest.approx(scales)
    assert [ko for _, ko in written] == pytest.approx(kos)
    assert sizing.written_load_stage() == pytest.approx((scales[1], kos[1]))
    stages = loops.stage_list("stages")
    assert [stage.k for stage in stages] == pytest.approx(scales[1:])
    assert stages[0].load_to_vcmi_ff == pytest.approx(2 * 200 * scales[2])


def test_garbled_top_level_fails(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text("xstage1 a b stage1\nxstage2 a b stage k=0.5 ko={ko2}\n")
    with pytest.raises(sizing.SizingError):
        sizing.written_stages(top)
    top.write_text("xstage1 a b stage1\nxstage2 a b stage k=0.5 ko=0.7\n")
    with pytest.raises(sizing.SizingError):
        sizing.written_stages(top)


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


# The power record instantiates the stages again with their own supplies, so it must carry the
# top level's k and ko.
def test_power_record_stages_follow_the_top_level():
    assert sizing.written_stages(sizing.ROOT / "benches/power_blocks.sp") == sizing.written_stages()
