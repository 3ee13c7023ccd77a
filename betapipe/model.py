"""The real-number model of the pipeline in Icarus: parameter files, runs and ideal codes."""

import math
import numbers
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "betapipe_correct.sv", ROOT / "model" / "betapipe_model.sv",
           ROOT / "model" / "convert_tb.sv"]
BINARY = "betapipe_model.vvp"

STAGES = 6
GLOBAL_NAMES = ("corner", "vref", "t_amp", "comparator_sigma",
                "flash_threshold_low", "flash_threshold_mid", "flash_threshold_high")
STAGE_FIELDS = ("c1p", "c1n", "c2p", "c2n", "c1p_sigma", "c1n_sigma", "c2p_sigma", "c2n_sigma",
                "a0", "beta", "tau", "slew", "swing", "offset", "threshold_low", "threshold_high",
                "sampled_noise", "amplifier_noise")
PARAMETER_NAMES = GLOBAL_NAMES + tuple(f"s{stage}_{field}" for stage in range(1, STAGES + 1)
                                       for field in STAGE_FIELDS)

ANY_SIGN = {"flash_threshold_low", "flash_threshold_mid", "flash_threshold_high",
            "offset", "threshold_low", "threshold_high"}
NOT_NEGATIVE = {"comparator_sigma", "c1p_sigma", "c1n_sigma", "c2p_sigma", "c2n_sigma",
                "sampled_noise", "amplifier_noise"}

MODEL_SEED = 1


def _kind(name):
    return re.sub(r"^s\d+_", "", name)


def check_parameters(parameters):
    """Raise ValueError unless the dictionary holds exactly the contract's names with valid values."""
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    extra = sorted(set(parameters) - set(PARAMETER_NAMES))
    if missing:
        raise ValueError(f"model parameters missing: {', '.join(missing)}")
    if extra:
        raise ValueError(f"unknown model parameters: {', '.join(extra)}")
    if not re.fullmatch(r"[A-Za-z0-9_]+", str(parameters["corner"])):
        raise ValueError(f"corner must be a word, not {parameters['corner']!r}")
    for name in PARAMETER_NAMES[1:]:
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"model parameter {name} is not a finite number: {value!r}")
        kind = _kind(name)
        if kind in NOT_NEGATIVE and value < 0:
            raise ValueError(f"model parameter {name} is negative")
        if kind not in NOT_NEGATIVE and kind not in ANY_SIGN and value <= 0:
            raise ValueError(f"model parameter {name} must be positive")


def read_parameters(path):
    """The parameter file as a dictionary: corner a string, every other value a float."""
    parameters = {}
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ValueError(f"{path}:{number}: expected 'name value', got {line.strip()!r}")
        name, text = words
        if name in parameters:
            raise ValueError(f"{path}:{number}: {name} given twice")
        if name == "corner":
            parameters[name] = text
        else:
            try:
                parameters[name] = float(text)
            except ValueError:
                raise ValueError(f"{path}:{number}: {name} value {text!r} is not a number") from None
    try:
        check_parameters(parameters)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return parameters


def write_parameters(path, parameters, title=None):
    """Write a parameter file in the contract's order, after checking every name and value."""
    check_parameters(parameters)
    lines = [f"# {title}"] if title else []
    for name in PARAMETER_NAMES:
        value = parameters[name]
        lines.append(f"{name} {value}" if name == "corner" else f"{name} {float(value)!r}")
    Path(path).write_text("\n".join(lines) + "\n")


def ideal_codes(vin, vref):
    """Codes of an ideal 8-bit converter, full scale at +/- vref."""
    vin = np.asarray(vin, dtype=float)
    return np.clip(np.floor(256 * (vin / vref + 1) / 2), 0, 255).astype(int)


def compile_model(folder):
    """Compile the model and its conversion testbench into folder, unless a newer build is there."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise RuntimeError(f"{tool} is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / BINARY
    if binary.exists() and all(binary.stat().st_mtime > source.stat().st_mtime for source in SOURCES):
        return binary
    binary.unlink(missing_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not binary.exists():
        raise RuntimeError(f"iverilog failed on the model:\n{result.stdout}{result.stderr}")
    return binary


def _read_codes(path, numbers, samples):
    codes = np.empty((len(numbers), samples), dtype=int)
    row, sample = -1, samples
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        if not line:
            continue
        if line.startswith("# die "):
            if sample != samples or row + 1 >= len(numbers) or line != f"# die {numbers[row + 1]}":
                raise RuntimeError(f"{path}:{number}: '{line}' out of turn")
            row, sample = row + 1, 0
            continue
        if row < 0 or sample >= samples or not line.isdigit() or int(line) > 255:
            raise RuntimeError(f"{path}:{number}: '{line}' is not the code of row {row}, input {sample}")
        codes[row, sample] = int(line)
        sample += 1
    if row != len(numbers) - 1 or sample != samples:
        raise RuntimeError(f"{path} stops at row {row}, input {sample} of {len(numbers)} x {samples}")
    return codes


def convert(parameters, vin, folder, dies=1, seed=MODEL_SEED, noise=True, mismatch=True, die_numbers=None,
            repair=0):
    """Codes of the model for every input voltage, one row per die (dies x samples).

    parameters is a dictionary or the path of a parameter file. With mismatch off every die is the
    nominal die, and with noise off as well every row is the same. die_numbers converts those dies
    in place of dies 0 to dies - 1, and repair makes one stage ideal on every die (1 to 6, or 7 for
    the flash).
    """
    folder = Path(folder)
    binary = compile_model(folder)
    if isinstance(parameters, (str, Path)):
        read_parameters(parameters)
        params_path = Path(parameters)
    else:
        params_path = folder / "model.params"
        write_parameters(params_path, parameters)
    vin = np.asarray(vin, dtype=float)
    if vin.ndim != 1 or vin.size == 0 or not np.all(np.isfinite(vin)):
        raise ValueError("inputs must be a non-empty one-dimensional array of finite voltages")
    if dies < 1:
        raise ValueError("at least one die")
    if not (isinstance(repair, numbers.Integral) and 0 <= repair <= STAGES + 1):
        raise ValueError(f"repair must be a stage from 1 to {STAGES}, {STAGES + 1} for the flash, or 0, not {repair!r}")
    inputs_path, out_path = folder / "model_inputs.txt", folder / "model_codes.txt"
    inputs_path.write_text("".join(f"{value!r}\n" for value in vin.tolist()))
    out_path.unlink(missing_ok=True)
    command = ["vvp", "-n", str(binary), f"+params={params_path}", f"+inputs={inputs_path}",
               f"+out={out_path}", f"+dies={dies}", f"+seed={seed}",
               f"+noise={int(bool(noise))}", f"+mismatch={int(bool(mismatch))}", f"+repair={int(repair)}"]
    if die_numbers is None:
        die_numbers = list(range(dies))
    else:
        die_numbers = [int(die) for die in die_numbers]
        if not die_numbers or min(die_numbers) < 0 or len(set(die_numbers)) != len(die_numbers):
            raise ValueError("die numbers must be distinct, not negative, and at least one")
        list_path = folder / "model_dies.txt"
        list_path.write_text("".join(f"{die}\n" for die in die_numbers))
        command.append(f"+die_list={list_path}")
    result = subprocess.run(command, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in log or "converted" not in log:
        raise RuntimeError(f"the model run failed (exit {result.returncode}):\n{log[-3000:]}")
    if not out_path.exists():
        raise RuntimeError(f"the model run wrote no {out_path}")
    return _read_codes(out_path, die_numbers, vin.size)
