"""Bias margin from model_mc runs at cut bias currents: python3 -m betapipe.bias_margin RUNS_FOLDER."""

import math
import re
import sys
from pathlib import Path

from betapipe import loops, model_mc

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
    if sum(values[name] for name in BLAMED) < values["failing_dies"]:
        raise MarginError(f"{log_path}: the blame covers fewer dies than fail")
    run.update({name: values[name] for name in needed})
    run["blamed_first"] = model_mc.first_blamed(values)
    return run


def meets(run):
    return "fault" not in run and run["yield_pct"] >= YIELD_LIMIT


def margin(runs, corners=CORNERS):
    """The least current down to which every step meets the yield at every corner, and the first step that fails.

    Each corner needs the same steps, and a run with a fault counts as failing. Returns (least current,
    failing current or None).
    """
    steps = {}
    for run in runs:
        key = (run["corner"], run["ibias_ua"])
        if key in steps:
            raise MarginError(f"two runs at {run['corner']}, {run['ibias_ua']:g} uA")
        steps[key] = run
    currents = sorted({current for _, current in steps}, reverse=True)
    for corner in corners:
        lacking = [current for current in currents if (corner, current) not in steps]
        if lacking:
            raise MarginError(f"no run at {corner}, {', '.join(f'{value:g}' for value in lacking)} uA")
    least = None
    for current in currents:
        if not all(meets(steps[(corner, current)]) for corner in corners):
            if least is None:
                raise MarginError(f"the yield is short at the highest step, {current:g} uA")
            return least, current
        least = current
    return least, None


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
            blamed = f"{blamed} ({run[f'blamed_{blamed}']:.0f} dies)"
        lines.append(f"| {run['corner']} | {run['ibias_ua']:g} | {run['yield_pct']:g} | {run['worst_dnl_lsb']:.3g} | "
                     f"{run['failing_dies']:.0f} | {blamed} | {run['folder']} |")
    return lines


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        runs = [read_run(folder) for folder in run_folders(argv[0])]
        least, failing = margin(runs)
    except (MarginError, OSError, ValueError) as fault:
        print(f"bias_margin: {fault}", file=sys.stderr)
        return 1
    print("\n".join(table(runs)))
    for run in runs:
        if "fault" in run:
            print(f"note: {run['corner']} at {run['ibias_ua']:g} uA gave no figure: {run['fault']}")
    print(f"bias_margin_ua = {least:g}")
    print(f"bias_margin_pct = {100 * (1 - least / NOMINAL_UA):g}")
    print(f"first_failing_ua = {failing:g}" if failing is not None else "note: no step fails")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
