"""Bias margin from model_mc runs at cut bias currents: python3 -m betapipe.bias_margin RUNS_FOLDER."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from betapipe import chain, loops, model, model_mc
from betapipe.linearity import code_density

YIELD_LIMIT = 99.0
NOMINAL_UA = 10.0
CORNERS = ("ss_cold", "ss_hot")
LOG = "command.log"

# the pins whose current the block runs measure
RECEIVED = tuple(f"loop_s{stage}_ibias_ua" for stage in range(1, 7)) + ("step_ibias_ua", "noise_ibias_ua")
BLAMED = tuple(f"blamed_{name}" for name in model_mc.REPAIRS.values()) + ("blamed_none",)


class MarginError(RuntimeError):
    pass


def run_folders(root):
    """Every model_mc run folder under root, as signoff sim --at ibias_ua=X names them."""
    found = sorted(Path(root).glob("**/spec/model_mc/*_ibias_ua_*"))
    if not found:
        raise MarginError(f"{root} holds no model_mc run at a set ibias_ua")
    return found


def read_run(folder):
    """Corner, set current and figures of one run; a run whose block runs or model failed keeps its fault."""
    folder = Path(folder)
    match = re.fullmatch(r"(\w+?)_ibias_ua_([0-9.]+)", folder.name)
    if not match:
        raise MarginError(f"{folder.name} is not CORNER_ibias_ua_X")
    log_path = folder / LOG
    if not log_path.exists():
        raise MarginError(f"{folder} has no {LOG}")
    text = log_path.read_text()
    run = {"folder": str(folder), "corner": match.group(1), "ibias_ua": float(match.group(2))}
    fault = re.search(r"(?m)^model_mc: (.*)$", text)
    if fault:
        run["fault"] = fault.group(1)
        return run
    values = loops.printed(text)
    needed = ("yield_pct", "worst_dnl_lsb", "failing_dies", *BLAMED, *RECEIVED)
    missing = [name for name in needed if name not in values or not math.isfinite(values[name])]
    if missing:
        raise MarginError(f"{log_path} printed no {', '.join(missing)}")
    corner = re.search(r"(?m)^note: parameters at corner (\w+)$", text)
    if not corner or corner.group(1) != run["corner"]:
        raise MarginError(f"{log_path} is not a run at {run['corner']}")
    for name in RECEIVED:
        if abs(values[name] - run["ibias_ua"]) > loops.IBIAS_TOLERANCE * run["ibias_ua"]:
            raise MarginError(f"{log_path}: {name} is {values[name]:.4g} uA, not {run['ibias_ua']:g} uA within 1 %")
    # Runs before the blame was limited to 40 dies blamed every failing die.
    blamed = values.get("blamed_dies", values["failing_dies"])
    if blamed > values["failing_dies"] or sum(values[name] for name in BLAMED) < blamed:
        raise MarginError(f"{log_path}: the blame does not cover the dies that it names")
    run["blamed_dies"] = blamed
    run.update({name: values[name] for name in needed})
    run["blamed_first"] = model_mc.first_blamed(values)
    return run


def meets(run):
    return "fault" not in run and run["yield_pct"] >= YIELD_LIMIT


def margin(runs, corners=CORNERS):
    """The least current down to which every step meets the yield at every corner.

    A run with a fault counts as failing. The walk from the highest current down stops at the first
    step that fails at a corner or has no run at one. Returns (least current, failing current or
    None, current not run at every corner or None).
    """
    steps = {}
    for run in runs:
        key = (run["corner"], run["ibias_ua"])
        if key in steps:
            raise MarginError(f"two runs at {run['corner']}, {run['ibias_ua']:g} uA")
        steps[key] = run
    currents = sorted({current for _, current in steps}, reverse=True)
    least = None
    for current in currents:
        if any((corner, current) not in steps for corner in corners):
            if least is None:
                raise MarginError(f"the highest step, {current:g} uA, has no run at every corner")
            return least, None, current
        if not all(meets(steps[(corner, current)]) for corner in corners):
            if least is None:
                raise MarginError(f"the yield is short at the highest step, {current:g} uA")
            return least, current, None
        least = current
    return least, None, None


def table(runs):
    """A markdown table of the runs, corner by corner from the highest current down."""
    lines = ["| Corner | ibias, uA | Yield, % | Worst DNL, LSB | Failing dies | Blamed first | Run folder |",
             "|---|---|---|---|---|---|---|"]
    for run in sorted(runs, key=lambda run: (CORNERS.index(run["corner"]) if run["corner"] in CORNERS else 9,
                                             -run["ibias_ua"])):
        if "fault" in run:
            lines.append(f"| {run['corner']} | {run['ibias_ua']:g} | no figure | | | | {run['folder']} |")
            continue
        blamed = run["blamed_first"]
        if blamed != "none":
            blamed = f"{blamed} ({run[f'blamed_{blamed}']:.0f} of {run['blamed_dies']:.0f} dies)"
        lines.append(f"| {run['corner']} | {run['ibias_ua']:g} | {run['yield_pct']:g} | {run['worst_dnl_lsb']:.3g} | "
                     f"{run['failing_dies']:.0f} | {blamed} | {run['folder']} |")
    return lines


def nominal_die(parameters, folder):
    """Code density of the nominal die (no mismatch, no noise) on model_mc's ramp: missing codes and worst DNL."""
    parameters = model.read_parameters(parameters)
    codes = model.convert(parameters, model_mc.ramp(parameters["vref"]), folder, noise=False, mismatch=False)
    found = code_density(codes[0], model_mc.BITS, "ramp")
    return {"missing": list(found["missing"]), "dnl_max": found["dnl_max"]}


def code_errors(codes, units):
    """Each code less the least-squares line through (units, codes), LSB.

    An ideal quantizer stays within about half an LSB of the line. A missing code next to a
    sample's code, or a code twice as wide, takes it to one LSB or more.
    """
    codes, units = np.asarray(codes, dtype=float), np.asarray(units, dtype=float)
    if codes.shape != units.shape or codes.size < 8:
        raise ValueError("one code for each level, and at least 8")
    design = np.column_stack([units, np.ones_like(units)])
    (gain, offset), *_ = np.linalg.lstsq(design, codes, rcond=None)
    return codes - gain * units - offset


def chain_record(folder):
    """Figures of a chain run at a cut current, with the error of each code against the codes' fit."""
    folder = Path(folder)
    # the deck prints the currents into run.log, and the chain's post its figures into post.log
    values = loops.printed((folder / "run.log").read_text())
    values.update(loops.printed((folder / "post.log").read_text()))
    needed = ("sndr_db", "residual_lsb", "model_gap_db", "model_sndr_db", "ibias_ua", "ibias_set_ua")
    missing = [name for name in needed if name not in values]
    if missing:
        raise MarginError(f"{folder / 'run.log'} printed no {', '.join(missing)}")
    if abs(values["ibias_ua"] - values["ibias_set_ua"]) > loops.IBIAS_TOLERANCE * values["ibias_set_ua"]:
        raise MarginError(f"{folder}: the bias pin received {values['ibias_ua']:.4g} uA, "
                          f"not {values['ibias_set_ua']:g} uA within 1 %")
    codes = np.array([int(word) for word in (folder / "output_codes.txt").read_text().split()])
    waves = chain.read_waveforms(folder / "codes.txt")
    sampling = chain.read_waveforms(folder / "sampling.txt")
    supply = re.findall(r"(?m)^\.param vdd=([0-9.eE+-]+)\s*$", (folder / "run.sp").read_text())
    if not supply:
        raise MarginError(f"{folder / 'run.sp'} sets no vdd")
    vdd = float(supply[-1])
    rising = [when for when, kind in chain.replayed_edges(waves, vdd) if kind == "r"]
    instants = chain.sampling_instants(rising[chain.FIRST_SAMPLE:chain.FIRST_SAMPLE + chain.SAMPLES], sampling, vdd)
    fit = chain.code_fit(codes, sampling, instants)
    units = chain.CODES / 2 * (chain.source_levels(sampling, instants - fit["delay"]) / chain.FULL_SCALE_PEAK + 1)
    errors = code_errors(codes, units)
    figures = {name: values[name] for name in needed}
    figures.update({"code_error_max_lsb": float(np.max(np.abs(errors))),
                    "codes_off_by_one": int(np.sum(np.abs(errors) >= 1.0)),
                    "distinct_codes": int(len(set(codes.tolist())))})
    return figures


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        runs = [read_run(folder) for folder in run_folders(argv[0])]
        least, failing, unrun = margin(runs)
    except (MarginError, OSError, ValueError) as fault:
        print(f"bias_margin: {fault}", file=sys.stderr)
        return 1
    print("\n".join(table(runs)))
    for run in runs:
        if "fault" in run:
            print(f"note: {run['corner']} at {run['ibias_ua']:g} uA gave no figure: {run['fault']}")
    print(f"bias_margin_ua = {least:g}")
    print(f"bias_margin_pct = {100 * (1 - least / NOMINAL_UA):g}")
    if failing is not None:
        print(f"first_failing_ua = {failing:g}")
    elif unrun is not None:
        print(f"note: no run at every corner at {unrun:g} uA, so the margin stands down to {least:g} uA only")
    else:
        print("note: no step fails")

    # the transistor chain beside the model's nominal die at the same corner and current
    by_step = {(run["corner"], run["ibias_ua"]): run for run in runs}
    for folder in sorted(Path(argv[0]).glob("**/spec/chain/*_ibias_ua_*")):
        match = re.fullmatch(r"(\w+?)_ibias_ua_([0-9.]+)", folder.name)
        step = (match.group(1), float(match.group(2)))
        try:
            figures = chain_record(folder)
            run = by_step.get(step)
            if run is None or "fault" in run:
                raise MarginError(f"no model_mc figures at {step[0]}, {step[1]:g} uA beside {folder}")
            die = nominal_die(Path(run["folder"]) / "model_parameters.txt", Path(run["folder"]) / "nominal_die")
        except (MarginError, OSError, ValueError, RuntimeError) as fault:
            print(f"bias_margin: {fault}", file=sys.stderr)
            return 1
        print(f"chain at {step[0]}, {step[1]:g} uA ({folder}):")
        for name, value in figures.items():
            print(f"  {name} = {value:.4g}")
        print(f"  nominal_die_missing_codes = {len(die['missing'])}")
        print(f"  nominal_die_dnl_lsb = {die['dnl_max']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
