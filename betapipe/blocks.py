"""Block runs at one corner that give the real-number model its parameters."""

import math
import os
import re
import statistics
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from betapipe import loops, model, noise_bench
from betapipe.netlist import NetlistError, evaluate, logical_lines, split_parameters
from betapipe.sizing import written_stages

ROOT = Path(__file__).resolve().parent.parent
STEP_DECK = ROOT / "benches" / "mdac1_step.sp"
COMPARATOR_DECK = ROOT / "benches" / "comparator_offset.sp"

STAGES = 6
VREF = 0.5
# the chain's tone, 29 cycles in 64 samples at 10 MS/s
TONE_HZ = 29 / 64 * 10e6
# AC point where the tracking network is a pure capacitance, for the held charge's scale
REFERENCE_HZ = TONE_HZ / 1000
MAX_PROCESSES = 3
# mismatch samples of the comparator that set comparator_sigma
COMPARATOR_SAMPLES = 10
PARAMETER_FILE = "model_parameters.txt"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
KIT_MODELS = Path("sky130A/libs.tech/combined/continuous")

# sub-ADC and flash thresholds: comparator measure, taps of its two inputs, nominal level
THRESHOLDS = {
    "threshold_high": ("offset_p125_mv", "vt5", "vt3", 0.125),
    "threshold_low": ("offset_m125_mv", "vt3", "vt5", -0.125),
    "flash_threshold_high": ("offset_mv", "vt6", "vt2", 0.25),
    "flash_threshold_mid": ("offset_0_mv", "vt4", "vt4", 0.0),
    "flash_threshold_low": ("offset_m250_mv", "vt2", "vt6", -0.25),
}
TAPS = ("vt2", "vt3", "vt4", "vt5", "vt6")

# summing node and plate of each capacitor of the contract
PLATES = {"c1p": ("sump", "b1p"), "c1n": ("sumn", "b1n"), "c2p": ("sump", "b2p"), "c2n": ("sumn", "b2n")}

STAGE_NAMES = ("c1p", "c1n", "c2p", "c2n", "c1p_sigma", "c1n_sigma", "c2p_sigma", "c2n_sigma",
               "a0", "beta", "tau", "slew", "swing", "offset", "threshold_low", "threshold_high",
               "sampled_noise", "amplifier_noise")
GLOBAL_NAMES = ("vref", "t_amp", "comparator_sigma", "flash_threshold_low", "flash_threshold_mid",
                "flash_threshold_high")


class BlockError(RuntimeError):
    pass


def contract_names():
    """Every name of the parameter file, in the order the file lists them."""
    names = ["corner", *GLOBAL_NAMES]
    for stage in range(1, STAGES + 1):
        names += [f"s{stage}_{name}" for name in STAGE_NAMES]
    return names


# the kit's MIM statistics

def _kit_parameter(text, name):
    """The nominal expression of a kit .param, without its process Monte Carlo term."""
    match = re.search(rf"(?im)^[.+]\s*(?:param\s+)?{name}\s*=\s*(\{{[^}}]*\}}|[-+0-9.eE]+)", text)
    if not match:
        raise BlockError(f"the kit's files do not set {name}")
    return match.group(1)


def _header_parameter(text, name):
    match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text)
    if not match:
        raise BlockError(f"the corner header does not set {name}")
    return float(match.group(1))


def kit_mim(header_text, pdk_root):
    """Capacitance per um2, width offset in um and mismatch statistic of cap_mim_m3_1 at the header's corner."""
    if _header_parameter(header_text, "MC_PR_SWITCH") != 0:
        raise BlockError("the corner header turns on process Monte Carlo")
    scope = {"corner_factor": _header_parameter(header_text, "corner_factor")}
    folder = Path(pdk_root) / KIT_MODELS
    included = re.findall(r"(?im)^\.include\s+\"?(\S*/parameters_cap_\w+\.spice)\"?", header_text)
    if len(included) != 1:
        raise BlockError("the corner header does not include exactly one capacitor parameter file")
    if Path(included[0]).parent.resolve() != folder.resolve():
        raise BlockError(f"{included[0]} is not in the kit's {folder}")
    corner_text = Path(included[0]).read_text()
    global_text = (folder / "models_global.spice").read_text()
    try:
        area = evaluate(_kit_parameter(corner_text, "sw_cap_mim_ca"), scope)
        offset = evaluate(_kit_parameter(corner_text, "sw_cap_mim_dw"), scope)
        statistic = evaluate(_kit_parameter(global_text, "sw_mm_cmim"), scope)
    except NetlistError as fault:
        raise BlockError(f"cannot read the kit's MIM parameters: {fault}") from None
    return {"area_f_per_um2": area, "dw_um": offset * 1e6,
            "sigma_um": statistic * _header_parameter(header_text, "mismatch_factor")}


def unit_capacitance(w, l, mim):
    return mim["area_f_per_um2"] * (w + mim["dw_um"]) * (l + mim["dw_um"])


def unit_sigma(w, l, mim):
    """One-sigma error of one unit, F."""
    return unit_capacitance(w, l, mim) * mim["sigma_um"] / math.sqrt((w + mim["dw_um"]) * (l + mim["dw_um"]))


# capacitors of a stage from the netlist

def subcircuit(text, cell):
    """Default parameters and element lines of the one definition of cell."""
    found, body = [], None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            _, defaults = split_parameters(words[2:])
            body = (defaults, [])
        elif head == ".ends" and body is not None:
            found.append(body)
            body = None
        elif body is not None:
            body[1].append(line)
    if len(found) != 1:
        raise BlockError(f"the netlist holds {len(found)} definitions of {cell}, not one")
    return found[0]


def stage_capacitors(text, cell, values, mim):
    """C1 and C2 of each side, F, with their one-sigma errors and the extracted coupling that adds to them.

    MIM units between a summing node and a plate make up the capacitor. A plain capacitor between
    the same two nodes is the wiring of an extracted cell, in parallel with it; it is counted in the
    nominal value and has no random part.
    """
    defaults, body = subcircuit(text, cell)
    scope = {}
    for name, value in defaults.items():
        scope[name] = evaluate(value, scope)
    scope.update({name.lower(): value for name, value in values.items()})

    pairs = {frozenset(nodes): name for name, nodes in PLATES.items()}
    summing = {"sump", "sumn"}
    units = {name: [] for name in PLATES}
    wiring = {name: 0.0 for name in PLATES}
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x" and MIM_MODEL in (word.lower() for word in words):
            nodes, params = split_parameters(words[1:])
            if len(nodes) != 3 or nodes[2].lower() != MIM_MODEL:
                raise BlockError(f"{cell}: cannot read the MIM instance '{line}'")
            if set(params) - {"w", "l"}:
                raise BlockError(f"{cell}: MIM instance with parameters other than w and l: '{line}'")
            ends = {node.lower() for node in nodes[:2]}
            name = pairs.get(frozenset(ends))
            if name:
                units[name].append((evaluate(params["w"], scope), evaluate(params["l"], scope)))
            elif ends & summing and len(ends) == 2:
                raise BlockError(f"{cell}: MIM instance on a summing node that is neither C1 nor C2: '{line}'")
        elif kind == "c":
            if len(words) != 4:
                raise BlockError(f"{cell}: a capacitor that is not 'name node node value': '{line}'")
            name = pairs.get(frozenset(word.lower() for word in words[1:3]))
            if name:
                wiring[name] += evaluate(words[3], scope)

    result = {}
    for name, found in units.items():
        if not found:
            raise BlockError(f"{cell} has no {MIM_MODEL} unit between {' and '.join(PLATES[name])}")
        result[name] = sum(unit_capacitance(w, l, mim) for w, l in found) + wiring[name]
        result[f"{name}_sigma"] = math.sqrt(sum(unit_sigma(w, l, mim) ** 2 for w, l in found))
        result[f"{name}_units"] = len(found)
        result[f"{name}_wiring"] = wiring[name]
    return result


def every_stage_capacitors(text, mim, scales=None):
    """Capacitors of stages 1 to 6: stage 1 from mdac1, the rest from mdac at their own k and ko."""
    scales = scales or written_stages()
    found = {}
    for number, (k, ko) in enumerate(scales, start=1):
        if number == 1:
            found[number] = stage_capacitors(text, "mdac1", {}, mim)
        else:
            found[number] = stage_capacitors(text, "mdac", {"k": k, "ko": ko}, mim)
    return found


# comparator thresholds and mismatch

def mismatch_header(text, seed):
    """The nominal header with the kit's mismatch switched on and the given seed, as signoff draws a sample.

    ngspice keeps the first '.option seed' of a deck and warns about later ones, so the seed is
    written into the header's own option line rather than added after it.
    """
    text, switched = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"(?im)^(\.option\s+.*?\bseed\s*=\s*)\d+", rf"\g<1>{seed}", text)
    if switched != 1 or seeded != 1:
        raise BlockError("the corner header has no single MC_MM_SWITCH=0 line and seed option to set")
    return text


def thresholds(values):
    """Thresholds on the input of each comparator, V: tap difference plus the comparator's own offset."""
    missing = [name for name in (*TAPS, *(entry[0] for entry in THRESHOLDS.values())) if name not in values]
    if missing:
        raise BlockError(f"the comparator run printed no {', '.join(missing)}")
    found = {}
    for name, (measure, plus, minus, _) in THRESHOLDS.items():
        found[name] = values[plus] - values[minus] + values[measure] / 1000
    return found


def offset_sigmas(samples):
    """Sample sigma, V, of each threshold's offset over the mismatch samples (lists of printed values)."""
    sigmas = {}
    for name, (measure, _, _, _) in THRESHOLDS.items():
        offsets = [values[measure] / 1000 for values in samples]
        sigmas[name] = statistics.stdev(offsets)
    return sigmas


# ngspice runs of the bench decks

def _deck(folder, name, header, netlist, bench):
    """A deck that includes the header, the netlist and a bench deck whose title line is a comment.

    A bench deck that includes the bench bias sets ibias_ua to its default there, so the run's own
    current is set again after it, where ngspice takes the later value.
    """
    first = bench.read_text().split("\n", 1)[0]
    if not first.startswith("*"):
        raise BlockError(f"{bench} has a title line that an .include would read as a card")
    try:
        current = loops.bench_current_ua()
    except loops.LoopBenchError as fault:
        raise BlockError(str(fault)) from None
    text = (f"* {name}, {bench.name} at the corner\n.include {header}\n.include {netlist}\n.include {bench}\n"
            f".param ibias_ua={current:g}\n.end\n")
    return _ngspice(folder, name, text)


def _ngspice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, ROOT=str(ROOT))
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=environment)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    fatal = re.search(r"(?im)^(error\b.*|.*\bfatal\b.*|.*singular matrix.*|.*timestep too small.*|.*no convergence.*|"
                      r".*could not find a valid modelname.*|.*unknown subckt.*|.*measure .*failed.*|"
                      r".*undefined parameter.*|.*unable to open.*)$", log)
    if done.returncode != 0 or fatal:
        detail = fatal.group(0) if fatal else f"exit {done.returncode}"
        raise BlockError(f"ngspice {name} failed: {detail.strip()} (see {folder / name}.log)")
    return loops.printed(log)


def _need(values, names, what):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BlockError(f"{what} printed no {', '.join(missing)}")
    return values


def received_current(values, what):
    """The bias current that a deck's pin received, uA, held to the run's bench current within 1 %."""
    _need(values, ("ibias_ua",), what)
    wanted = loops.bench_current_ua()
    if abs(values["ibias_ua"] - wanted) > loops.IBIAS_TOLERANCE * wanted:
        raise BlockError(f"{what}: the bias pin received {values['ibias_ua']:.4g} uA, not {wanted:g} uA within 1 %")
    return values["ibias_ua"]


def run_step(folder, header, netlist):
    values = _deck(folder, "step", header, netlist, STEP_DECK)
    _need(values, ("t_amp_ns", "slew_v_per_us", "offset_mv", "settle_error_mv", "residue_first_mv",
                   "residue_second_mv", "startup_ns"), "the step deck")
    received_current(values, "the step deck")
    return values


def run_comparator(folder, header, netlist, seed=None):
    if seed is None:
        return _deck(folder, "nominal", header, netlist, COMPARATOR_DECK)
    drawn = folder / f"header_seed_{seed}.spice"
    drawn.write_text(mismatch_header(Path(header).read_text(), seed))
    return _deck(folder, f"seed_{seed}", drawn, netlist, COMPARATOR_DECK)


def run_loops(which, folder, header, netlist, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    # Under KLU the swing's DC sweep crawls at ss_cold (17 minutes against 39 s), so these decks run on Sparse 1.3
    report = loops.run(which, folder, noise_bench.sparse_header(folder, header), netlist, vdd, swing=True)
    worst = max(figures["op_error_mv"] for figures in report.values())
    if worst > loops.OP_LIMIT_MV:
        raise BlockError(f"{which} loop bench: operating point {worst:.1f} mV from the transient")
    return report


def run_noise(folder, header, netlist, vdd, temp_c):
    folder.mkdir(parents=True, exist_ok=True)
    figures = noise_bench.run(folder, header, netlist, vdd, temp_c)
    if figures["op_error_mv"] > loops.OP_LIMIT_MV:
        raise BlockError(f"noise bench: operating point {figures['op_error_mv']:.1f} mV from the transient")
    low, high = noise_bench.POLY_RATIO_RANGE
    if not low <= figures["poly_noise_ratio"] <= high:
        raise BlockError(f"noise bench: the poly resistor gives {figures['poly_noise_ratio']:.3g} of 4kTR")
    return figures


# stage-1 sampling delay

def phase_delay(response, frequency):
    """Delay, s, and magnitude of a transfer at one frequency, for a lag of less than half a period."""
    if not (np.isfinite(response) and abs(response) > 0 and frequency > 0):
        raise BlockError("the tracking transfer is not a finite nonzero value")
    return -np.angle(response) / (2 * math.pi * frequency), abs(response)


def held_charge(summing, frequency, summing_reference, reference):
    """Differential summing-node charge over the source, normalized to its low-frequency value.

    Once the summing-node switch is the only conductive path of the node, its current is the
    node's charge times j omega, and the differential vcmi carries none of it. So the charge
    follows v(sum)/(j omega) for every capacitance on the node (OTA input included), without
    knowing the switch's conductance.
    """
    return (summing / frequency) / (summing_reference / reference)


def plate_charge(voltages, capacitors):
    """C1 and C2 charge, bottom plates against the summing nodes, differential, over the mean C1 + C2."""
    sides = {"p": voltages["sump"], "n": voltages["sumn"]}
    charge = {side: capacitors[f"c1{side}"] * (voltages[f"b1{side}"] - summing)
              + capacitors[f"c2{side}"] * (voltages[f"b2{side}"] - summing) for side, summing in sides.items()}
    total = sum(capacitors[name] for name in PLATES) / 2
    return (charge["p"] - charge["n"]) / total


def run_tracking(folder, header, netlist, vdd, capacitors):
    """Stage 1's sampling delay and gain at the tone, from AC on the tracking phase."""
    # The delay counts the tracking network's lag with every switch fully on, not the switch's
    # turn-off against ph1e's mid-supply crossing, where the chain takes its instants. ph1e and
    # ph1eb swing from 10 % to 90 % within 0.11 ns of that crossing at tt and ss_cold into the
    # chain's load, and both halves of the switch are off up to 0.03 ns before it, so the figure
    # may read long by that much.
    folder.mkdir(parents=True, exist_ok=True)
    output = "tracking.txt"
    (folder / output).unlink(missing_ok=True)
    text = loops.tracking_deck(header, netlist, vdd, (REFERENCE_HZ, TONE_HZ), output)
    values = _ngspice(folder, "tracking", text)

    # operating point: summing nodes on vcmi, outputs on vcm
    _need(values, ("v(sump1)", "v(sumn1)", "v(outp1)", "v(outn1)", "v(vcmi1)", "v(vcm)"), "the tracking deck")
    error = max(abs(values["v(sump1)"] - values["v(vcmi1)"]), abs(values["v(sumn1)"] - values["v(vcmi1)"]),
                abs((values["v(outp1)"] + values["v(outn1)"]) / 2 - values["v(vcm)"]))
    if error * 1000 > loops.OP_LIMIT_MV:
        raise BlockError(f"tracking deck: operating point {error * 1000:.1f} mV from vcmi or vcm")

    rows = np.loadtxt(folder / output, ndmin=2)
    if rows.shape != (2, 3 * len(loops.TRACKING_NODES)):
        raise BlockError(f"{folder / output} does not hold the two AC points asked for")
    points = [{node: row[3 * i + 1] + 1j * row[3 * i + 2] for i, node in enumerate(loops.TRACKING_NODES)}
              for row in rows]
    summing = [point["sump"] - point["sumn"] for point in points]
    delay, gain = phase_delay(held_charge(summing[1], TONE_HZ, summing[0], REFERENCE_HZ), TONE_HZ)
    plates, plates_gain = phase_delay(plate_charge(points[1], capacitors), TONE_HZ)
    return {"sample_delay_ns": float(delay * 1e9), "sample_gain": float(gain),
            "sample_delay_plates_ns": float(plates * 1e9), "sample_gain_plates": float(plates_gain),
            "tracking_op_error_mv": error * 1000}


# the parameters

def tau_from_crossover(ugf_hz):
    if not ugf_hz > 0:
        raise BlockError("a loop crossover is not positive")
    return 1 / (2 * math.pi * ugf_hz)


def assemble(corner, loop_report, step, nominal, sigmas, noise, capacitors):
    """The contract's parameters from the block figures.

    loop_report maps '1' to '6' to loop figures, step and nominal are the printed values of the step
    and nominal comparator runs, sigmas the offset sigma of each threshold (empty without mismatch
    runs), noise the noise bench's figures or None, capacitors the output of every_stage_capacitors.
    """
    levels = thresholds(nominal)
    parameters = {"corner": corner, "vref": VREF, "t_amp": step["t_amp_ns"] * 1e-9,
                  "comparator_sigma": max(sigmas.values()) if sigmas else 0.0}
    for name in ("flash_threshold_low", "flash_threshold_mid", "flash_threshold_high"):
        parameters[name] = levels[name]

    for number in range(1, STAGES + 1):
        tag = str(number)
        loop = loop_report[tag]
        stage = {name: capacitors[number][name] for name in PLATES}
        stage.update({f"{name}_sigma": capacitors[number][f"{name}_sigma"] for name in PLATES})
        stage["a0"] = 10 ** (loop["dc_gain_db"] / 20)
        stage["beta"] = loop["beta"]
        stage["tau"] = tau_from_crossover(loop["ugf_hz"])
        # Only stage 1 has a step bench, so stages 2 to 6 take its slew rate.
        stage["slew"] = step["slew_v_per_us"] * 1e6
        stage["swing"] = loop["swing_v"]
        # Stages 2 to 6 are one symmetric schematic, so their nominal offset is zero.
        stage["offset"] = step["offset_mv"] / 1000 if number == 1 else 0.0
        stage["threshold_low"] = levels["threshold_low"]
        stage["threshold_high"] = levels["threshold_high"]
        if noise is None:
            stage["sampled_noise"] = stage["amplifier_noise"] = 0.0
        else:
            stage["sampled_noise"] = noise[f"s{tag}_sampled_uv"] * 1e-6
            stage["amplifier_noise"] = noise[f"s{tag}_amplified_uv"] * 1e-6
        parameters.update({f"s{tag}_{name}": value for name, value in stage.items()})

    missing = [name for name in contract_names() if name not in parameters]
    if missing:
        raise BlockError(f"parameters left unset: {', '.join(missing)}")
    for name, value in parameters.items():
        if name != "corner" and not math.isfinite(value):
            raise BlockError(f"parameter {name} is not finite")
    return parameters


def raw_figures(loop_report, step, nominal, sigmas, noise, capacitors, mim, tracking):
    """The block figures behind the parameters, for the log."""
    raw = {f"mim_{name}": value for name, value in mim.items()}
    raw.update(tracking)
    for tag, figures in sorted(loop_report.items()):
        for name in ("dc_gain_db", "ugf_hz", "pm_deg", "beta", "swing_up_v", "swing_down_v", "swing_gain0_db",
                     "op_error_mv", "ibias_ua"):
            raw[f"loop_s{tag}_{name}"] = figures[name]
    for name in ("t_amp_ns", "slew_v_per_us", "offset_mv", "settle_error_mv", "residue_first_mv", "residue_second_mv",
                 "startup_ns", "ibias_ua"):
        raw[f"step_{name}"] = step[name]
    for name in (*TAPS, *(entry[0] for entry in THRESHOLDS.values())):
        raw[f"comparator_{name}"] = nominal[name]
    for name, sigma in sigmas.items():
        raw[f"comparator_{name}_sigma_mv"] = sigma * 1000
    for number, found in capacitors.items():
        for name in PLATES:
            raw[f"cap_s{number}_{name}_units"] = found[f"{name}_units"]
            raw[f"cap_s{number}_{name}_wiring_f"] = found[f"{name}_wiring"]
    if noise is not None:
        for name in ("input_noise_mv", "op_error_mv", "poly_noise_ratio", "ibias_ua"):
            raw[f"noise_{name}"] = noise[name]
    return raw


def block_parameters(folder, header, netlist, vdd, temp_c, corner, comparator_samples, noise):
    """Run the block benches at one corner and return (parameters, raw figures, seconds per block).

    The step deck is the longest run, so it is started first and the others share the other two
    processes beside it.
    """
    if comparator_samples == 1:
        raise BlockError("one mismatch sample gives no sigma")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_text = Path(header).read_text()
    mim = kit_mim(header_text, os.environ.get("PDK_ROOT", ""))
    capacitors = every_stage_capacitors(Path(netlist).read_text(), mim)

    seconds = {}

    def timed(name, job, *args):
        start = time.monotonic()
        result = job(*args)
        seconds[name] = time.monotonic() - start
        return result

    with ThreadPoolExecutor(max_workers=MAX_PROCESSES) as pool:
        step = pool.submit(timed, "step", run_step, folder / "step", header, netlist)
        first = pool.submit(timed, "mdac1_loop", run_loops, "mdac1", folder / "mdac1_loop", header, netlist, vdd)
        rest = pool.submit(timed, "stage_loops", run_loops, "stages", folder / "stage_loops", header, netlist, vdd)
        noisy = pool.submit(timed, "noise", run_noise, folder / "noise", header, netlist, vdd, temp_c) if noise else None
        tracking = pool.submit(timed, "tracking", run_tracking, folder / "tracking", header, netlist, vdd,
                               capacitors[1])
        nominal = pool.submit(timed, "comparator_nominal", run_comparator, folder / "comparator", header, netlist)
        drawn = [pool.submit(timed, f"comparator_seed_{seed}", run_comparator, folder / "comparator", header, netlist, seed)
                 for seed in range(1, comparator_samples + 1)]
        futures = [step, first, rest, tracking, nominal, *drawn] + ([noisy] if noisy else [])
        faults = []
        for future in futures:
            try:
                future.result()
            except (BlockError, loops.LoopBenchError, noise_bench.NoiseBenchError, NetlistError, OSError,
                    ValueError) as fault:
                faults.append(str(fault))
        if faults:
            raise BlockError("; ".join(faults))

    loop_report = {**first.result(), **rest.result()}
    if sorted(loop_report) != [str(number) for number in range(1, STAGES + 1)]:
        raise BlockError(f"the loop benches gave stages {sorted(loop_report)}")
    samples = [future.result() for future in drawn]
    for values in samples:
        _need(values, [entry[0] for entry in THRESHOLDS.values()], "a comparator mismatch run")
    sigmas = offset_sigmas(samples) if samples else {}
    noise_figures = noisy.result() if noisy else None

    parameters = assemble(corner, loop_report, step.result(), nominal.result(), sigmas, noise_figures, capacitors)
    raw = raw_figures(loop_report, step.result(), nominal.result(), sigmas, noise_figures, capacitors, mim,
                      tracking.result())
    return parameters, raw, seconds


def agreement_parameters(folder, header, netlist, vdd, temp_c, corner):
    """The parameters for the chain's agreement check: no mismatch runs and noise off."""
    return block_parameters(folder, header, netlist, vdd, temp_c, corner, comparator_samples=0, noise=False)


def signoff_parameters(folder):
    """Block runs at the corner that signoff gives a command bench, with mismatch samples and noise.

    The parameters are also written to the run folder's parameter file, which the model reads.
    """
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as missing:
        raise BlockError(f"environment not set by signoff ({missing})") from None
    folder = Path(folder)
    parameters, raw, seconds = block_parameters(folder / "blocks", header, netlist, vdd, temp_c, corner,
                                                COMPARATOR_SAMPLES, noise=True)
    model.write_parameters(folder / PARAMETER_FILE, parameters,
                           f"Betapipe model parameters at {corner}, from the block runs of this run folder")
    return parameters, raw, seconds
