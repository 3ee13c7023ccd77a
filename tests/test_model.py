import subprocess
from pathlib import Path

import numpy as np
import pytest

from betapipe import model
from betapipe.linearity import code_density

CASES = Path(__file__).resolve().parent / "cases"
IDEAL = CASES / "model_ideal.params"
TYPICAL = CASES / "model_typical.params"
VREF = 0.5
LSB = 2 * VREF / 256

FIRST_SEED = 11
SECOND_SEED = 12


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("model")
    model.compile_model(path)
    return path


def ramp(samples, overrange=0.02):
    return np.linspace(-VREF * (1 + overrange), VREF * (1 + overrange), samples)


def with_values(path, **values):
    parameters = model.read_parameters(path)
    for name, value in values.items():
        if name not in parameters:
            raise KeyError(name)
        parameters[name] = value
    return parameters


def distance_to_transition(vin):
    """Distance in volts from each input to the nearest code edge of the ideal converter."""
    position = (vin / VREF + 1) * 128
    return np.abs(position - np.round(position)) * LSB


# Parameter file

def test_parameter_file_round_trip(tmp_path):
    parameters = model.read_parameters(TYPICAL)
    assert len(parameters) == len(model.PARAMETER_NAMES) == 115
    model.write_parameters(tmp_path / "copy.params", parameters)
    assert model.read_parameters(tmp_path / "copy.params") == parameters


def test_missing_or_extra_name_is_an_error(tmp_path):
    lines = TYPICAL.read_text().splitlines()
    (tmp_path / "missing.params").write_text("\n".join(line for line in lines if not line.startswith("s4_tau")))
    with pytest.raises(ValueError, match="s4_tau"):
        model.read_parameters(tmp_path / "missing.params")
    (tmp_path / "extra.params").write_text("\n".join(lines + ["s7_tau 1e-9"]))
    with pytest.raises(ValueError, match="s7_tau"):
        model.read_parameters(tmp_path / "extra.params")
    with pytest.raises(ValueError, match="s2_swing"):
        model.check_parameters(with_values(TYPICAL, s2_swing=-0.9))


def test_model_itself_stops_on_a_missing_parameter(folder, tmp_path):
    lines = IDEAL.read_text().splitlines()
    params = tmp_path / "missing.params"
    params.write_text("\n".join(line for line in lines if not line.startswith("s6_amplifier_noise")))
    inputs = tmp_path / "inputs.txt"
    inputs.write_text("0.1\n")
    result = subprocess.run(["vvp", "-n", str(folder / model.BINARY), f"+params={params}",
                             f"+inputs={inputs}", f"+out={tmp_path / 'codes.txt'}", f"+seed={FIRST_SEED}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "s6_amplifier_noise is missing" in result.stdout + result.stderr


def test_ideal_codes_at_the_ends_and_middle():
    vin = np.array([-0.6, -VREF, -VREF + LSB / 2, -LSB / 2, 0.0, VREF - LSB / 2, VREF, 0.6])
    assert model.ideal_codes(vin, VREF).tolist() == [0, 0, 0, 127, 128, 255, 255, 255]


# Known answers

def test_ideal_die_gives_the_ideal_codes(folder):
    vin = np.concatenate([ramp(5001), [-VREF, -VREF / 4, 0.0, VREF / 4, VREF]])
    codes = model.convert(IDEAL, vin, folder, noise=False, mismatch=False)
    np.testing.assert_array_equal(codes[0], model.ideal_codes(vin, VREF))


def test_comparator_offsets_inside_the_redundancy_keep_the_ideal_codes(folder):
    shifts = [0.1, -0.1, 0.07, -0.04, 0.1, -0.1]
    values = {}
    for stage, shift in enumerate(shifts, 1):
        values[f"s{stage}_threshold_high"] = 0.125 + shift
        values[f"s{stage}_threshold_low"] = -0.125 - shift if stage % 2 else -0.125 + shift
    vin = ramp(5001)
    codes = model.convert(with_values(IDEAL, **values), vin, folder, noise=False, mismatch=False)
    np.testing.assert_array_equal(codes[0], model.ideal_codes(vin, VREF))

    # Beyond Vref/4 the residue leaves the next stage's range and codes go wrong.
    values["s1_threshold_high"] = 0.125 + 0.15
    codes = model.convert(with_values(IDEAL, **values), vin, folder, noise=False, mismatch=False)
    assert np.count_nonzero(codes[0] != model.ideal_codes(vin, VREF)) > 0


# With C2/C1 = 1 + e in stage 1 and an ideal back end, every code is 2/(2 + e) LSB wide, and at
# each stage-1 decision (+/-Vref/4) the transfer jumps by -64 e LSB. For e = -1/32 that is a gap of
# two LSB: at +Vref/4 code 159 keeps half its width, 160 is missing and 161 keeps half (codes 94,
# 95 and 96 at -Vref/4). The inner codes then span 250 widths, so the ramp's mean count is 250/254 of
# a width: a whole code reads DNL 254/250 - 1 and a half code 127/250 - 1. For e = +1/32 the stage-1
# regions overlap by two LSB: codes 158 and 160 are 1.5 widths, 159 is 2, over 258 widths in all.
@pytest.mark.parametrize("error, partial", [
    (-1 / 32, {94: 0.5, 95: 0.0, 96: 0.5, 159: 0.5, 160: 0.0, 161: 0.5}),
    (1 / 32, {95: 1.5, 96: 2.0, 97: 1.5, 158: 1.5, 159: 2.0, 160: 1.5}),
])
def test_stage1_ratio_error_gives_the_worked_dnl(folder, error, partial):
    capacitor = model.read_parameters(IDEAL)["s1_c1p"]
    parameters = with_values(IDEAL, s1_c2p=capacitor * (1 + error), s1_c2n=capacitor * (1 + error))
    vin = ramp(256 * 100)
    codes = model.convert(parameters, vin, folder, noise=False, mismatch=False)[0]
    figures = code_density(codes)
    widths = 254 + 2 * 64 * error
    expected = np.full(254, 254 / widths - 1)
    for code, share in partial.items():
        expected[code - 1] = share * 254 / widths - 1
    np.testing.assert_allclose(figures["dnl"], expected, atol=0.03)
    assert figures["missing"] == sorted(code for code, share in partial.items() if share == 0)


# Seeds, dies and noise

def test_same_seed_same_codes_and_another_seed_others(folder):
    vin = ramp(1500)
    first = model.convert(TYPICAL, vin, folder, dies=3, seed=FIRST_SEED)
    again = model.convert(TYPICAL, vin, folder, dies=3, seed=FIRST_SEED)
    other = model.convert(TYPICAL, vin, folder, dies=3, seed=SECOND_SEED)
    np.testing.assert_array_equal(first, again)
    assert not np.array_equal(first, other)
    assert not np.array_equal(first[0], first[1])

    # A die does not depend on how many dies came before it in the run.
    single = model.convert(TYPICAL, vin, folder, dies=1, seed=FIRST_SEED)
    np.testing.assert_array_equal(single[0], first[0])


def test_without_mismatch_and_noise_every_die_is_nominal(folder):
    vin = ramp(800)
    codes = model.convert(TYPICAL, vin, folder, dies=3, seed=FIRST_SEED, noise=False, mismatch=False)
    assert np.array_equal(codes[0], codes[1]) and np.array_equal(codes[0], codes[2])


def test_noise_changes_codes_near_transitions_only(folder):
    typical = model.read_parameters(TYPICAL)
    values = {}
    input_variance = 0.0
    for stage in range(1, model.STAGES + 1):
        for name in ("sampled_noise", "amplifier_noise"):
            values[f"s{stage}_{name}"] = typical[f"s{stage}_{name}"]
        input_variance += (typical[f"s{stage}_sampled_noise"] / 2 ** (stage - 1)) ** 2
        input_variance += (typical[f"s{stage}_amplifier_noise"] / 2 ** stage) ** 2
    parameters = with_values(IDEAL, **values)

    vin = ramp(6001)
    quiet = model.convert(parameters, vin, folder, seed=FIRST_SEED, noise=False, mismatch=False)[0]
    noisy = model.convert(parameters, vin, folder, seed=FIRST_SEED, noise=True, mismatch=False)[0]
    np.testing.assert_array_equal(quiet, model.ideal_codes(vin, VREF))
    changed = np.flatnonzero(noisy != quiet)
    assert changed.size > 0
    assert np.max(np.abs(noisy - quiet)) == 1
    assert np.max(distance_to_transition(vin[changed])) < 6 * np.sqrt(input_variance)


# Stages 2 to 6 take stage 1's slew rate and no offset of their own (doc/model.md). Within the
# window a residue slews for about a nanosecond, so a slew rate ten times off either way leaves
# every code. A residue offset inside the redundancy shifts the transfer by offset / 2^i at the
# input and leaves the code widths.
LATER_STAGES = range(2, model.STAGES + 1)


def test_later_stages_slew_rate_moves_no_code(folder):
    typical = model.read_parameters(TYPICAL)
    vin = ramp(8001)
    nominal = model.convert(TYPICAL, vin, folder, noise=False, mismatch=False)[0]
    for factor in (0.1, 10.0):
        values = {f"s{stage}_slew": typical[f"s{stage}_slew"] * factor for stage in LATER_STAGES}
        codes = model.convert(with_values(TYPICAL, **values), vin, folder, noise=False, mismatch=False)[0]
        np.testing.assert_array_equal(codes, nominal)


@pytest.mark.parametrize("stage", [2, 3])
def test_later_stage_offset_shifts_the_transfer_only(folder, stage):
    vin = ramp(64 * 256)
    nominal = model.convert(TYPICAL, vin, folder, noise=False, mismatch=False)[0]
    offset = 0.02
    codes = model.convert(with_values(TYPICAL, **{f"s{stage}_offset": offset}), vin, folder,
                          noise=False, mismatch=False)[0]
    inner = (nominal > 0) & (nominal < 255)
    shift = np.mean(codes[inner] - nominal[inner])
    assert shift == pytest.approx(offset / 2 ** stage / LSB, abs=0.1)
    assert np.max(np.abs(codes - nominal)) <= int(np.ceil(offset / 2 ** stage / LSB))
    assert code_density(codes)["missing"] == []
    assert code_density(codes)["dnl_max"] < code_density(nominal)["dnl_max"] + 0.1
