import math
from pathlib import Path

import numpy as np
import pytest

from betapipe import blocks, loops, model

CASE = Path(__file__).parent / "cases" / "blocks_caps.sp"

# a MIM of 2 fF/um2 with 0.1 um added to each side and 1% um of mismatch
MIM = {"area_f_per_um2": 2e-15, "dw_um": 0.1, "sigma_um": 0.01}

CONTRACT_GLOBAL = ["corner", "vref", "t_amp", "comparator_sigma", "flash_threshold_low", "flash_threshold_mid",
                   "flash_threshold_high"]
CONTRACT_STAGE = ["c1p", "c1n", "c2p", "c2n", "c1p_sigma", "c1n_sigma", "c2p_sigma", "c2n_sigma", "a0", "beta",
                  "tau", "slew", "swing", "offset", "threshold_low", "threshold_high", "sampled_noise",
                  "amplifier_noise"]


# capacitors

def test_stage_one_sums_units_and_same_side_wiring():
    found = blocks.stage_capacitors(CASE.read_text(), "mdac1", {}, MIM)
    unit = 2e-15 * 4.1 * 4.1
    unit_sigma = unit * 0.01 / 4.1
    assert found["c1p"] == pytest.approx(2 * unit + 1e-15)
    assert found["c2p"] == pytest.approx(2 * unit)
    # the b1n-sump coupling crosses sides and is not part of C1n
    assert found["c1n"] == pytest.approx(2 * unit)
    small = 2e-15 * 2.1 * 2.1
    assert found["c2n"] == pytest.approx(unit + small + 0.5e-15)
    assert found["c1p_sigma"] == pytest.approx(math.sqrt(2) * unit_sigma)
    assert found["c2n_sigma"] == pytest.approx(math.hypot(unit_sigma, small * 0.01 / 2.1))
    assert found["c1p_units"] == 2 and found["c2n_units"] == 2


def test_scaled_stage_takes_its_own_k():
    found = blocks.every_stage_capacitors(CASE.read_text(), MIM, scales=[(1, 1), (0.5, 0.7), (0.4, 0.7),
                                                                          (0.4, 0.7), (0.4, 0.7), (0.4, 0.3)])
    unit = 2e-15 * 3.1 * 5.1
    assert found[2]["c1p"] == pytest.approx(2 * unit)
    assert found[2]["c2n_sigma"] == pytest.approx(math.sqrt(2) * unit * 0.01 / math.sqrt(3.1 * 5.1))
    assert found[3]["c1n"] == pytest.approx(2 * 2e-15 * 3.1 * 4.1)
    assert found[1]["c1p"] == pytest.approx(2 * 2e-15 * 4.1 * 4.1 + 1e-15)


def test_unknown_mim_on_a_summing_node_fails():
    text = CASE.read_text().replace("X9 vssa vssa", "X9 sump vssa")
    with pytest.raises(blocks.BlockError, match="neither C1 nor C2"):
        blocks.stage_capacitors(text, "mdac1", {}, MIM)


def test_missing_capacitor_fails():
    text = CASE.read_text().replace("X3 sump b2p", "X3 sump b9p").replace("X4 sump b2p", "X4 sump b9p")
    with pytest.raises(blocks.BlockError):
        blocks.stage_capacitors(text, "mdac1", {}, MIM)


def test_kit_statistics_follow_the_corner(tmp_path):
    kit = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    kit.mkdir(parents=True)
    (kit / "parameters_cap_high.spice").write_text(
        ".param sw_cap_mim_ca = {2e-15+corner_factor*1e-16} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)\n"
        ".param sw_cap_mim_dw = {1.5e-07+corner_factor*9.5e-08} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)\n")
    (kit / "models_global.spice").write_text(".param\n+ sw_mm_cmim = 4.700e-03 ;  MIM\n+ sw_mm_cvpp = 9.000e-03\n")
    header = (".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n.param mismatch_factor=1\n"
              f".include {kit}/parameters_cap_high.spice\n")
    mim = blocks.kit_mim(header, tmp_path)
    assert mim["area_f_per_um2"] == pytest.approx(2.1e-15)
    assert mim["dw_um"] == pytest.approx(0.245)
    assert mim["sigma_um"] == pytest.approx(4.7e-3)
    with pytest.raises(blocks.BlockError):
        blocks.kit_mim(header.replace("MC_PR_SWITCH=0", "MC_PR_SWITCH=1"), tmp_path)
    with pytest.raises(blocks.BlockError):
        blocks.kit_mim(header, tmp_path / "elsewhere")


# comparator

NOMINAL = {"vt2": 0.675, "vt3": 0.7375, "vt4": 0.8, "vt5": 0.8625, "vt6": 0.925,
           "offset_mv": 2.0, "offset_p125_mv": -1.0, "offset_0_mv": 0.5, "offset_m125_mv": 3.0, "offset_m250_mv": -4.0}


def test_threshold_is_tap_difference_plus_offset():
    levels = blocks.thresholds(NOMINAL)
    assert levels["threshold_high"] == pytest.approx(0.125 - 0.001)
    assert levels["threshold_low"] == pytest.approx(-0.125 + 0.003)
    assert levels["flash_threshold_high"] == pytest.approx(0.25 + 0.002)
    assert levels["flash_threshold_mid"] == pytest.approx(0.0005)
    assert levels["flash_threshold_low"] == pytest.approx(-0.25 - 0.004)


def test_missing_tap_fails():
    with pytest.raises(blocks.BlockError, match="vt4"):
        blocks.thresholds({name: value for name, value in NOMINAL.items() if name != "vt4"})


def test_offset_sigma_is_the_sample_sigma():
    samples = [dict(NOMINAL, offset_mv=1.0), dict(NOMINAL, offset_mv=3.0)]
    sigmas = blocks.offset_sigmas(samples)
    assert sigmas["flash_threshold_high"] == pytest.approx(math.sqrt(2) * 1e-3)
    assert sigmas["threshold_high"] == 0


def test_mismatch_header_switches_only_mismatch_and_seed():
    nominal = ("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.include models.spice\n"
               ".option seed=1 reltol=1e-3 trtol=1\n.temp 27\n")
    drawn = blocks.mismatch_header(nominal, 7)
    assert drawn == nominal.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1").replace("seed=1", "seed=7")
    with pytest.raises(blocks.BlockError):
        blocks.mismatch_header(nominal.replace(".option seed=1 ", ".option "), 7)


# loops

def test_tau_from_crossover():
    assert blocks.tau_from_crossover(100e6) == pytest.approx(1.5915494e-9)
    with pytest.raises(blocks.BlockError):
        blocks.tau_from_crossover(0.0)


def test_feedback_factor_reads_the_divider():
    freq = np.logspace(2, 10, 321)
    divider = 0.4 + 0.1 * (freq < 1e5)
    assert loops.feedback_factor(freq, divider, 6e6) == pytest.approx(0.4)
    with pytest.raises(loops.LoopBenchError):
        loops.feedback_factor(freq, divider, 1e11)


def test_swing_level_where_the_gain_falls_a_decade():
    # gain 1000 up to 0.6 V of output and 10 beyond, so the tenth is met halfway on log gain
    output = np.arange(0, 1.0001, 0.01)
    gain = np.where(output[1:] <= 0.6 + 1e-9, 1000.0, 10.0)
    error = np.concatenate([[0], np.cumsum(np.diff(output) / gain)])
    level, start = loops.swing_level(-output, -error)
    assert start == pytest.approx(1000)
    assert level == pytest.approx(0.6, abs=1e-9)
    with pytest.raises(loops.LoopBenchError):
        loops.swing_level(output[:50], error[:50])


# sampling delay

def rc_network(frequency, r_input=300.0, r_summing=900.0, c_plates=400e-15, c_node=50e-15):
    """Source through r_input onto C, top plate with c_node to ground and r_summing to ground.

    Returns the summing-node voltage and the bottom plate's, per volt of source.
    """
    s = 2j * math.pi * frequency
    node = 1 / (1 / r_summing + s * c_node)
    current = 1 / (r_input + 1 / (s * c_plates) + node)
    return current * node, 1 - current * r_input


def test_phase_delay_of_a_single_pole():
    tau = 0.4e-9
    f = blocks.TONE_HZ
    delay, gain = blocks.phase_delay(1 / (1 + 2j * math.pi * f * tau), f)
    assert delay == pytest.approx(math.atan(2 * math.pi * f * tau) / (2 * math.pi * f))
    assert delay == pytest.approx(tau, rel=2e-4)
    assert gain == pytest.approx(1 / math.hypot(1, 2 * math.pi * f * tau))
    with pytest.raises(blocks.BlockError):
        blocks.phase_delay(0j, f)


def test_held_charge_counts_every_capacitance_on_the_node():
    # Elmore delay of the node's charge: r_input C + r_summing (C + c_node)
    f, low = blocks.TONE_HZ, blocks.REFERENCE_HZ
    summing, _ = rc_network(f)
    reference, _ = rc_network(low)
    delay, gain = blocks.phase_delay(blocks.held_charge(summing, f, reference, low), f)
    assert delay == pytest.approx(300 * 400e-15 + 900 * 450e-15, rel=1e-3)
    assert gain == pytest.approx(1, abs=1e-3)
    # the scale of the summing-node voltage drops out
    assert blocks.held_charge(3 * summing, f, 3 * reference, low) == pytest.approx(
        blocks.held_charge(summing, f, reference, low))


def test_plate_charge_leaves_the_node_capacitance_out():
    f = blocks.TONE_HZ
    summing, plate = rc_network(f)
    # each side carries its half of the differential source on C1 and C2 in parallel
    voltages = {"sump": summing / 2, "sumn": -summing / 2, "b1p": plate / 2, "b2p": plate / 2,
                "b1n": -plate / 2, "b2n": -plate / 2}
    capacitors = {"c1p": 200e-15, "c2p": 200e-15, "c1n": 200e-15, "c2n": 200e-15}
    delay, _ = blocks.phase_delay(blocks.plate_charge(voltages, capacitors), f)
    assert delay == pytest.approx(300 * 400e-15 + 900 * 400e-15, rel=2e-3)
    dc = {name: value for name, value in zip(voltages, (0, 0, 0.5, 0.5, -0.5, -0.5))}
    assert blocks.plate_charge(dc, capacitors) == pytest.approx(1)


# parameter file

def fake_inputs():
    loop = {str(n): {"dc_gain_db": 60.0, "ugf_hz": 50e6, "beta": 0.4, "swing_v": 1.2} for n in range(1, 7)}
    step = {"t_amp_ns": 47.5, "slew_v_per_us": 66.0, "offset_mv": 1.5}
    caps = {n: {**{name: 100e-15 for name in blocks.PLATES}, **{f"{name}_sigma": 0.05e-15 for name in blocks.PLATES}}
            for n in range(1, 7)}
    sigmas = {name: 0.001 * (index + 1) for index, name in enumerate(blocks.THRESHOLDS)}
    noise = {f"s{n}_{kind}_uv": 100.0 * n for n in range(1, 7) for kind in ("sampled", "amplified")}
    return loop, step, caps, sigmas, noise


def test_parameter_file_holds_every_name_of_the_contract(tmp_path):
    loop, step, caps, sigmas, noise = fake_inputs()
    parameters = blocks.assemble("ss_cold", loop, step, NOMINAL, sigmas, noise, caps)
    model.write_parameters(tmp_path / "parameters.txt", parameters)
    text = (tmp_path / "parameters.txt").read_text()
    rows = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("#")]
    expected = CONTRACT_GLOBAL + [f"s{n}_{name}" for n in range(1, 7) for name in CONTRACT_STAGE]
    assert [row[0] for row in rows] == expected
    assert all(len(row) == 2 for row in rows)
    values = {name: value for name, value in rows}
    assert values["corner"] == "ss_cold"
    assert float(values["vref"]) == 0.5
    assert float(values["t_amp"]) == pytest.approx(47.5e-9)
    assert float(values["comparator_sigma"]) == pytest.approx(0.005)
    assert float(values["s1_a0"]) == pytest.approx(1000)
    assert float(values["s1_tau"]) == pytest.approx(1 / (2 * math.pi * 50e6))
    assert float(values["s1_slew"]) == pytest.approx(66e6)
    assert float(values["s1_offset"]) == pytest.approx(1.5e-3)
    assert float(values["s2_offset"]) == 0
    assert float(values["s3_sampled_noise"]) == pytest.approx(300e-6)
    assert float(values["s1_threshold_high"]) == pytest.approx(0.124)


def test_noise_off_and_no_mismatch_write_zeros():
    loop, step, caps, _, _ = fake_inputs()
    parameters = blocks.assemble("tt", loop, step, NOMINAL, {}, None, caps)
    assert parameters["comparator_sigma"] == 0
    assert all(parameters[f"s{n}_{kind}_noise"] == 0 for n in range(1, 7) for kind in ("sampled", "amplifier"))


def test_contract_names_are_the_writers():
    assert blocks.contract_names() == CONTRACT_GLOBAL + [f"s{n}_{name}" for n in range(1, 7) for name in CONTRACT_STAGE]
