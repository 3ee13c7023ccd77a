from pathlib import Path

import numpy as np
import pytest

from betapipe import model, model_mc

CASES = Path(__file__).resolve().parent / "cases"
TYPICAL = CASES / "model_typical.params"
SEED = 7


def spoiled(**values):
    parameters = model.read_parameters(TYPICAL)
    for name, value in values.items():
        if name not in parameters:
            raise KeyError(name)
        parameters[name] = value
    return parameters


def high_ratio(stage, ratio=1.3):
    """C2 of both sides ratio times C1, so the stage amplifies by 1 + ratio."""
    parameters = model.read_parameters(TYPICAL)
    return {f"s{stage}_c2p": ratio * parameters[f"s{stage}_c1p"], f"s{stage}_c2n": ratio * parameters[f"s{stage}_c1n"]}


def blamed(parameters, folder, dies=(0,)):
    stimulus = model_mc.ramp(parameters["vref"])
    results = model_mc.die_figures(model.convert(parameters, stimulus, folder / "dies", seed=SEED,
                                                 die_numbers=list(dies)))
    failing = [die for die, found in zip(dies, results) if not found["passes"]]
    return failing, model_mc.blame(parameters, stimulus, folder / "blame", failing, seed=SEED)


# repairs

@pytest.mark.parametrize("stage, other", [(3, 5), (5, 3)])
def test_spoiled_stage_is_named_and_the_other_is_not(tmp_path, stage, other):
    failing, named = blamed(spoiled(**high_ratio(stage)), tmp_path)
    assert failing == [0]
    assert named == {0: [f"stage{stage}"]}
    assert f"stage{other}" not in named[0]


def test_flash_threshold_is_named(tmp_path):
    failing, named = blamed(spoiled(flash_threshold_mid=0.15), tmp_path)
    assert failing == [0]
    assert named == {0: ["flash"]}


def test_two_spoiled_stages_leave_no_single_repair(tmp_path):
    failing, named = blamed(spoiled(**high_ratio(3), **high_ratio(5)), tmp_path)
    assert failing == [0]
    assert named == {0: []}
    counts = model_mc.blame_counts(named, failing)
    assert counts["blamed_none"] == 1
    assert sum(counts.values()) == 1


def test_unspoiled_die_passes_with_every_repair(tmp_path):
    parameters = model.read_parameters(TYPICAL)
    stimulus = model_mc.ramp(parameters["vref"])
    for repair in model_mc.REPAIRS:
        codes = model.convert(parameters, stimulus, tmp_path / "repair", seed=SEED, die_numbers=[0], repair=repair)
        assert model_mc.die_figures(codes)[0]["passes"], model_mc.REPAIRS[repair]


# dies by number

def test_listed_die_converts_as_in_the_whole_run(tmp_path):
    parameters = model.read_parameters(TYPICAL)
    stimulus = np.linspace(-0.5, 0.5, 300)
    whole = model.convert(parameters, stimulus, tmp_path, dies=4, seed=SEED)
    listed = model.convert(parameters, stimulus, tmp_path, seed=SEED, die_numbers=[3, 1])
    assert np.array_equal(listed, whole[[3, 1]])
    assert not np.array_equal(whole[1], whole[3])


@pytest.mark.parametrize("numbers", [[], [2, 2], [-1]])
def test_bad_die_list_is_refused(tmp_path, numbers):
    with pytest.raises(ValueError):
        model.convert(model.read_parameters(TYPICAL), [0.0], tmp_path, die_numbers=numbers)


@pytest.mark.parametrize("repair", [-1, 8, 1.5, "3"])
def test_unknown_repair_is_refused(tmp_path, repair):
    with pytest.raises(ValueError):
        model.convert(model.read_parameters(TYPICAL), [0.0], tmp_path, repair=repair)


# counts

def test_counts_and_the_stage_blamed_first():
    named = {4: ["stage2"], 9: ["stage2", "stage6"], 11: ["stage6"], 20: []}
    counts = model_mc.blame_counts(named, [4, 9, 11, 20])
    assert counts["blamed_stage2"] == 2 and counts["blamed_stage6"] == 2 and counts["blamed_none"] == 1
    assert model_mc.first_blamed(counts) == "stage2"
    named[30] = ["stage6"]
    assert model_mc.first_blamed(model_mc.blame_counts(named, [4, 9, 11, 20, 30])) == "stage6"
    named[31], named[32] = ["stage2"], ["stage2"]
    assert model_mc.first_blamed(model_mc.blame_counts(named, [4, 9, 11, 20, 30, 31, 32])) == "stage2"


def test_no_failing_die_blames_none_and_prints_zeros():
    counts = model_mc.blame_counts({}, [])
    assert set(counts) == {*(f"blamed_{name}" for name in model_mc.REPAIRS.values()), "blamed_none"}
    assert not any(counts.values())
    assert model_mc.first_blamed(counts) == "none"


def test_blame_that_misses_a_failing_die_is_refused():
    with pytest.raises(ValueError):
        model_mc.blame_counts({4: ["stage1"]}, [4, 5])
