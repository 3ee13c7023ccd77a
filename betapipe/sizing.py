"""Stage sizing of the Betapipe MDACs from the kit's device tables and the circuit's operating point."""

import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
STAGES = 6

# stage-1 capacitors per side, fF
C1_FF = 200.0
WIRING_FF = 30.0
# OTA input parasitic per side, a fraction of C1 (pair gate and summing-node wiring)
INPUT_PARASITIC = 0.15
# stage 1's Miller capacitor, fF; stage i's is CC_FF * k^CC_EXPONENT (cells/ota.sp)
CC_FF = 350.0
CC_EXPONENT = 0.75

# the specification's noise limit and range of alpha
NOISE_LIMIT = 0.6e-3
ALPHA_RANGE = (0.5, 1.0)
# The stage figures are the noise bench's own, every device counted. Stages 2 to 6 still take only
# half of the variance that stage 1 leaves, because the bench is an estimate from .noise and kT/C
# without the comparators and flash, and a later stage moved to another k is scaled, not simulated.
NOISE_MARGIN = 2.0
# the floor: comparators and wiring at a third of the next stage's C1 + C2
FLOOR_SHARE = 1 / 3


class SizingError(RuntimeError):
    pass


# alpha and the floor

# One comparator input in its driver's amplification phase, when the residue settles: the worst
# c_amp_max_ff of benches/comparator_load.sp over the five corners, 4.934 fF at ss_hot, from
# signoff sim signoff/records/power_blocks.toml comparator_load --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
# on 8b11300 (2026-12-24), rounded up. The comparator is then in reset and shows about a third of
# its full gate capacitance.
COMPARATOR_INPUT_FF = 4.94


def floor_scale():
    """k at which the next stage's two comparators and its wiring reach FLOOR_SHARE of its C1 + C2."""
    fixed = 2 * COMPARATOR_INPUT_FF + WIRING_FF
    return fixed / (FLOOR_SHARE * 2 * C1_FF)


def stage_scales(alpha, k_min, digits=3):
    """k of stages 1 to 6: alpha^(i-1), floored at k_min."""
    scales = [max(alpha ** i, k_min) for i in range(STAGES)]
    return [round(k, digits) for k in scales] if digits is not None else scales


def own_input_variance(sampled, amplified):
    """A stage's noise at its own input, V^2: sampled, plus amplification over its gain of 2 squared."""
    return sampled + amplified / 4


def measured_later_variance(per_stage, written, scales):
    """Variance of stages 2 on at the converter's input, V^2, from measured stages moved to new scales.

    per_stage lists (sampled at the stage input, amplification at its output) of stages 1 to 6 at
    the scales written. Sampled noise goes as 1/k with C1 and C2, and amplification noise as
    1/k^CC_EXPONENT with the Miller capacitor, so each part is moved from its written k to the new
    one before stage i is divided by 4^(i-1).
    """
    if not (len(per_stage) == len(written) == len(scales) == STAGES):
        raise SizingError(f"noise, written scales and scales must cover all {STAGES} stages")
    total = 0.0
    for index in range(1, STAGES):
        sampled, amplified = per_stage[index]
        if not all(math.isfinite(value) and value > 0 for value in (sampled, amplified, written[index], scales[index])):
            raise SizingError(f"stage {index + 1} has a noise or scale that is not a positive number")
        ratio = written[index] / scales[index]
        total += own_input_variance(sampled * ratio, amplified * ratio ** CC_EXPONENT) / 4 ** index
    return total


def later_stage_variance(stage1_variance, scales):
    """Variance of stages 2 on at the converter's input, V^2.

    Stage i at scale k has 1/k of stage 1's sampled and amplification noise (C1 and Cc follow k, and
    beta and gm3/gm1 stay), and its input is 4^(i-1) below the converter's in power. Its sampled
    noise is divided by 4^(i-1) and its amplification noise by 4^i, the same as stage 1's mix.
    """
    return sum(stage1_variance / (k * 4 ** index) for index, k in enumerate(scales) if index > 0)


def solve_alpha(stage1_variance, k_min, limit=NOISE_LIMIT, margin=NOISE_MARGIN, bounds=ALPHA_RANGE,
                later_variance=None):
    """Smallest alpha within bounds whose stages 2 to 6 fit in the remainder of the limit over margin.

    later_variance gives stages 2 to 6 at the converter's input for a list of scales; by default
    they are stage 1 scaled (later_stage_variance). Returns (alpha, allowed variance of stages 2
    to 6, their variance at that alpha).
    """
    if not (math.isfinite(stage1_variance) and stage1_variance > 0):
        raise SizingError(f"stage-1 noise variance {stage1_variance!r} is not a positive number")
    if not (0 < k_min <= 1 and margin >= 1 and 0 < bounds[0] < bounds[1] <= 1):
        raise SizingError("k_min, margin or the alpha range is out of range")
    allowed = (limit ** 2 - stage1_variance) / margin
    if allowed <= 0:
        raise SizingError("stage 1 alone uses the whole noise limit")

    def later(alpha):
        scales = stage_scales(alpha, k_min, digits=None)
        if later_variance is not None:
            return later_variance(scales)
        return later_stage_variance(stage1_variance, scales)

    low, high = bounds
    if later(high) > allowed:
        raise SizingError(f"stages 2 to 6 do not fit even at alpha = {high}")
    if later(low) <= allowed:
        return low, allowed, later(low)
    # the later stages' noise falls as alpha rises
    for _ in range(60):
        middle = (low + high) / 2
        if later(middle) <= allowed:
            high = middle
        else:
            low = middle
    return high, allowed, later(high)


# loads and output stages

MDAC = ROOT / "cells/mdac.sp"
WIRED_NODES = ("sump", "sumn", "x1", "x2", "outp", "outn", "b1p", "b1n", "b2p", "b2n")


def estimated_wiring(path=MDAC):
    """Estimated wiring of the undrawn stage per node, as (fixed part in fF, the scale of the rest).

    Each estimate is written as {C*(1+k)} or {C*(1+ko)} farad to vssa: half fixed, half scaled.
    """
    found = {}
    for line in _instances(Path(path).read_text()):
        match = re.match(r"(?i)^cw\w*\s+(\w+)\s+vssa\s+\{([0-9.]+)e-15\*\(1\+(k|ko)\)\}$", line)
        if match:
            found[match.group(1).lower()] = (float(match.group(2)), match.group(3).lower())
        elif re.match(r"(?i)^cw", line):
            raise SizingError(f"cannot read the wiring estimate '{line}' in {path}")
    if set(found) != set(WIRED_NODES):
        raise SizingError(f"{path} has wiring estimates on {sorted(found)}, not on {sorted(WIRED_NODES)}")
    return found


def wiring_ff(node, k, ko, wiring=None):
    fixed, scale = (wiring or estimated_wiring())[node]
    return fixed * (1 + (k if scale == "k" else ko))


def next_load_ff(number, scales, wiring=None):
    """Load of stage number's outputs per side: (to the next stage's vcmi, to ground), fF.

    The next stage's bottom plates hang on this output while it tracks, so their wiring is load.
    """
    if number < STAGES:
        k = scales[number]
        plates = sum(wiring_ff(node, k, 1.0, wiring) for node in ("b1p", "b2p"))
        return 2 * C1_FF * k, 2 * COMPARATOR_INPUT_FF + WIRING_FF + plates
    return 0.0, 3 * COMPARATOR_INPUT_FF + WIRING_FF


def feedback_load_ff(k):
    """C1 in series with C2 and the OTA input, seen from the output in the amplification phase."""
    c1 = C1_FF * k
    rest = C1_FF * k * (1 + INPUT_PARASITIC)
    return c1 * rest / (c1 + rest)


def stage_load_ff(number, scales, wiring=None):
    """Load that the output stage drives per side, fF, with the fixed part of its own output wiring."""
    fixed, _ = (wiring or estimated_wiring())["outp"]
    return sum(next_load_ff(number, scales, wiring)) + feedback_load_ff(scales[number - 1]) + fixed


def cc_ff(k):
    """Miller capacitor of a stage at scale k, fF."""
    return CC_FF * k ** CC_EXPONENT


def effective_load_ff(number, scales, wiring=None):
    """Load that sets the second pole, gm6 / (C_L + C_x (1 + C_L / Cc)), with the fixed part of x1's wiring as C_x."""
    wiring = wiring or estimated_wiring()
    load = stage_load_ff(number, scales, wiring)
    fixed, _ = wiring["x1"]
    return load + fixed * (1 + load / cc_ff(scales[number - 1]))


def output_scales(scales, digits=3, wiring=None):
    """ko of stages 1 to 6.

    gm1 follows k and Cc follows k^e (e = CC_EXPONENT), so stage i crosses over at k^(1-e) of
    stage 1's frequency. The second pole is gm6 / (C_load + C_own), with gm6 and the output
    stage's own capacitance (CMFB caps, drains, the scaled half of its output wiring) both
    following ko, so ko cancels from C_own, and keeping stage 1's ratio of second pole to
    crossover gives ko = k^(1-e) C_load(i) / C_load(1). ko is held at k or above: below it the
    4/ko part of the nulling resistor puts its zero under the crossover (stage 6 at ko = 0.245
    gave 54 deg at ss_cold), and the CMFB's 40 ko fF sense units fall under the MIM minimum.
    """
    wiring = wiring or estimated_wiring()
    first = effective_load_ff(1, scales, wiring)
    kos = []
    for number in range(1, STAGES + 1):
        k = scales[number - 1]
        ko = k ** (1 - CC_EXPONENT) * effective_load_ff(number, scales, wiring) / first
        kos.append(round(max(ko, k), digits))
    return kos


# stage scales as the netlists write them

TOP = ROOT / "top/betapipe.sp"
STEP_BENCH = ROOT / "benches/mdac1_step.sp"
NUMBER = r"([0-9]*\.?[0-9]+)"


def _instances(text):
    """Logical lines of a netlist, continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    return lines


def written_stages(path=TOP):
    """(k, ko) of stages 1 to 6 as the top level instantiates them; stage 1 is mdac1 at k = ko = 1."""
    found = {}
    for line in _instances(Path(path).read_text()):
        match = re.match(r"(?i)^xstage(\d)\s.*\sstage1$", line)
        if match:
            found[int(match.group(1))] = (1.0, 1.0)
            continue
        match = re.match(rf"(?i)^xstage(\d)\s.*\sstage\s+k={NUMBER}\s+ko={NUMBER}$", line)
        if match:
            found[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
        elif re.match(r"(?i)^xstage\d", line):
            raise SizingError(f"cannot read the scales of {line.split()[0]} in {path}")
    if sorted(found) != list(range(1, STAGES + 1)) or found[1] != (1.0, 1.0):
        raise SizingError(f"{path} does not instantiate stage 1 as stage1 and stages 2 to {STAGES} as stage")
    return [found[number] for number in range(1, STAGES + 1)]


def written_load_stage(path=STEP_BENCH):
    """(k, ko) of the stage-2 load in the step bench."""
    for line in _instances(Path(path).read_text()):
        match = re.match(rf"(?i)^xstage2\s.*\sstage\s+k={NUMBER}\s+ko={NUMBER}$", line)
        if match:
            return float(match.group(1)), float(match.group(2))
    raise SizingError(f"{path} has no readable stage-2 load")


# cap_mim_m3_1 at the typical corner, and the device generator's smallest side
MIM_AREA_FF = 2.0
MIM_PERIMETER_FF = 0.19
MIM_MIN_SIDE = 2.0


def mim_units(k, ko):
    """Every scaled MIM of a stage as (name, w, l), um, with the netlists' arithmetic."""
    return [("mdac C1/C2 unit", 3.0, (50 * k - 1.14) / 6.38),
            ("sccmfb Cs", 2.0, (40 * ko - 0.76) / 4.38),
            ("sccmfb Cr", 2.0, (80 * ko - 0.76) / 4.38),
            ("ota CA (CMFB sense)", 4.0, 9 * k + 1.5),
            ("ota Cc", 13.05, cc_ff(k) / 2 / 13.2 - 0.15)]


def mim_ff(w, l):
    return MIM_AREA_FF * w * l + MIM_PERIMETER_FF * 2 * (w + l)


# stage noise from the noise bench

# ff_cold's process, supply and passives at the noise row's 85 C, the row's worst corner in CI
NOISE_CORNER = ("ff", 85, 1.98, "low")
EXTRACTED_STAGE1 = ROOT / "build/extracted/mdac1.spice"
NOISE_CELLS = ["mdac", "ota", "sccmfb", "bias"]


def stage_variances(figures):
    """(sampled, amplification) variance of stages 1 to 6, V^2, from the noise bench's figures in uV."""
    per_stage = []
    for number in range(1, STAGES + 1):
        pair = []
        for kind in ("sampled", "amplified"):
            value = figures.get(f"s{number}_{kind}_uv")
            if value is None or not math.isfinite(value) or value <= 0:
                raise SizingError(f"the noise bench gave no s{number}_{kind}_uv")
            pair.append((value * 1e-6) ** 2)
        per_stage.append(tuple(pair))
    return per_stage


def bench_noise(folder):
    """The noise bench at NOISE_CORNER on the stages as written, stage 1 extracted as in sign-off."""
    from betapipe import loops, noise_bench

    if not EXTRACTED_STAGE1.exists():
        raise SizingError(f"{EXTRACTED_STAGE1} is missing; signoff extract signoff/mdac1.toml mdac1 writes it")
    process, temp, vdd, rescap = NOISE_CORNER
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(corner_header(process, temp, vdd, rescap))
    cells = [EXTRACTED_STAGE1.read_text()] + [(ROOT / f"cells/{cell}.sp").read_text() for cell in NOISE_CELLS]
    netlist.write_text("\n".join(cells))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    try:
        figures = noise_bench.run(folder, header, netlist, vdd, temp)
    except (noise_bench.NoiseBenchError, loops.LoopBenchError) as fault:
        raise SizingError(f"noise bench: {fault}") from None
    return stage_variances(figures), figures


# device tables from the kit

KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
CACHE = ROOT / "build/sizing"
DEVICES = ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"]
# process, supply and temperatures of each kit run: tt, then the extremes of the corners
PROCESSES = {"tt": (1.8, [27]), "ss": (1.62, [-40, 85]), "ff": (1.98, [-40])}
TABLE_W = 10.0
TABLE_L = 0.5
TABLE_VDS = 0.6
VGS_STEP = 0.005

# transmission gates, n and p lengths as in the cells
SWITCH_LENGTHS = (0.15, 0.35)
SWITCH_SWEEP = (0.45, 1.15, 0.01)
SWITCH_TEMP = -40
SWITCH_GROUPS = {"I": "input", "S": "summing", "F": "flip", "D": "dac", "RS": "reset"}


def _mos(name, drain, gate, source, body, device, w, l):
    area, perimeter = 0.29 * w, 2 * w + 0.58
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{device} w={w:g} l={l:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


def _internal(name, device):
    return f"@m.x{name.lower()}.msky130_fd_pr__{device}"


def kit_deck(process, switches):
    """One kit run: every table device swept in VGS at each temperature, then the switches."""
    vdd, temps = PROCESSES[process]
    lines = [f"Betapipe sizing tables, {process}", f".lib {KIT_LIB} {process}",
             "VGS g 0 DC 0", f"VDS d 0 DC {TABLE_VDS}", "VHI hi 0 DC " + f"{vdd}",
             "EGP gp 0 g 0 -1", "EDP dp 0 d 0 -1"]
    vectors = []
    for index, device in enumerate(DEVICES):
        name = f"D{index}"
        if device.startswith("n"):
            lines.append(_mos(name, "d", "g", "0", "0", device, TABLE_W, TABLE_L))
        else:
            lines.append(_mos(name, "dp", "gp", "0", "0", device, TABLE_W, TABLE_L))
        vectors += [f"{_internal(name, device)}[{item}]" for item in ("id", "gm", "gds", "cgg")]

    # each gate between the swept signal and 1 mV above it, nfet gate at vdd, pfet at 0
    switch_vectors = []
    for index, (wn, wp) in enumerate(switches):
        lines += [f"VSW{index} b{index} sig DC 1m",
                  _mos(f"SN{index}", "sig", "hi", f"b{index}", "0", "nfet_01v8_lvt", wn, SWITCH_LENGTHS[0]),
                  _mos(f"SP{index}", "sig", "0", f"b{index}", "hi", "pfet_01v8_lvt", wp, SWITCH_LENGTHS[1])]
        switch_vectors.append(f"i(VSW{index})")
    lines.append("VSIG sig 0 DC 0.8")

    lines += [".control", "set noaskquit", "set wr_singlescale", "save " + " ".join(vectors + switch_vectors)]
    for temp in temps:
        lines += [f"option temp={temp}", f"dc VGS 0 {vdd} {VGS_STEP}", f"wrdata dev_{temp}.txt " + " ".join(vectors)]
        if switches and temp == SWITCH_TEMP:
            start, stop, step = SWITCH_SWEEP
            lines += [f"dc VSIG {start} {stop} {step}", "wrdata switch.txt " + " ".join(switch_vectors)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _columns(path, count):
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[1] != count + 1 or rows.shape[0] < 10:
        raise SizingError(f"{path} does not hold {count} vectors")
    return rows


def run_kit(process, switches, folder):
    """Tables of one process from the kit, from the cache when the deck and the kit are unchanged."""
    deck = kit_deck(process, switches)
    stamp = f"{KIT_LIB.stat().st_mtime_ns}"
    key = hashlib.sha1((deck + stamp).encode()).hexdigest()[:12]
    cached = CACHE / f"{process}_{key}.json"
    if cached.exists():
        return json.loads(cached.read_text())

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "kit.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "kit.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?im)^(error|.*could not find a valid modelname)", log):
        raise SizingError(f"ngspice {process} tables failed, see {folder / 'kit.sp'}")

    tables = {"devices": {}, "switches": None}
    for temp in PROCESSES[process][1]:
        rows = _columns(folder / f"dev_{temp}.txt", 4 * len(DEVICES))
        for index, device in enumerate(DEVICES):
            block = rows[:, 1 + 4 * index:5 + 4 * index]
            tables["devices"][f"{device}@{temp}"] = {
                "vgs": rows[:, 0].tolist(), "id": np.abs(block[:, 0]).tolist(), "gm": np.abs(block[:, 1]).tolist(),
                "gds": np.abs(block[:, 2]).tolist(), "cgg": np.abs(block[:, 3]).tolist()}
    if switches:
        rows = _columns(folder / "switch.txt", len(switches))
        tables["switches"] = {"signal": rows[:, 0].tolist(),
                              "ron": (1e-3 / np.abs(rows[:, 1:])).T.tolist(), "widths": [list(w) for w in switches]}
    CACHE.mkdir(parents=True, exist_ok=True)
    cached.write_text(json.dumps(tables))
    return tables


def characteristics(table, vdd):
    """gm/ID, current density (A/um), fT, intrinsic gain gm/gds and CV/I delay along the VGS sweep."""
    current = np.asarray(table["id"])
    gm, gds, cgg = (np.asarray(table[name]) for name in ("gm", "gds", "cgg"))
    useful = current > 1e-9 * TABLE_W
    return {"vgs": np.asarray(table["vgs"])[useful], "gm_id": gm[useful] / current[useful],
            "density": current[useful] / TABLE_W, "ft": gm[useful] / (2 * math.pi * cgg[useful]),
            "gain": gm[useful] / gds[useful], "delay": cgg[useful] * vdd / current[useful]}


def at_density(curves, density, name):
    """A characteristic interpolated at a current density, A/um, on log density."""
    order = np.argsort(curves["density"])
    x = np.log(curves["density"][order])
    if not x[0] <= math.log(density) <= x[-1]:
        raise SizingError(f"current density {density:.3g} A/um is outside the table")
    return float(np.interp(math.log(density), x, curves[name][order]))


# switch widths in the cells

def _value(expression, k, ko):
    text = expression.strip("{}")
    if not re.fullmatch(r"[\d.\s+\-*/()ko]*", text):
        raise SizingError(f"cannot evaluate {expression}")
    return float(eval(text, {"__builtins__": {}}, {"k": k, "ko": ko}))


def switch_widths(path, k=1.0, ko=1.0):
    """n and p widths of every transmission gate in a cell, by group, at k and ko."""
    widths = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"X([NP])(\w+)\s.*sky130_fd_pr__[np]fet_01v8_lvt\s+w=(\S+)", line)
        if not match:
            continue
        kind, rest, width = match.groups()
        group = next((g for g in sorted(SWITCH_GROUPS, key=len, reverse=True) if rest.startswith(g)), None)
        if group is None:
            raise SizingError(f"switch of no known group in {path}: {line.split()[0]}")
        pair = widths.setdefault(group, [None, None])
        value = _value(width, k, ko)
        slot = 0 if kind == "N" else 1
        if pair[slot] is not None and abs(pair[slot] - value) > 1e-9:
            raise SizingError(f"switches of group {group} in {path} differ in width")
        pair[slot] = value
    if set(widths) != set(SWITCH_GROUPS) or any(None in pair for pair in widths.values()):
        raise SizingError(f"{path} lacks a switch group or half of a gate")
    return {group: tuple(pair) for group, pair in widths.items()}


def stage_switches(number, scales, kos):
    if number == 1:
        return switch_widths(ROOT / "cells/mdac1.sp")
    return switch_widths(ROOT / "cells/mdac.sp", scales[number - 1], kos[number - 1])


def switch_load_ff(number, group, scales):
    """Capacitance that a switch charges, per side, fF."""
    c1 = C1_FF * scales[number - 1]
    return {"I": c1, "S": 2 * c1, "F": c1, "D": c1, "RS": sum(next_load_ff(number, scales))}[group]


# input tracking of stage 1 at the highest input frequency, full scale
TRACK_FREQUENCY = 4.53e6
TRACK_AMPLITUDE = 0.5
SWING = (0.55, 1.05)
LSB = 1.0 / 256
# The part of the tracking error that moves with the signal is distortion; we hold it to half an LSB.
MOVING_LIMIT = LSB / 2
# The whole lag only delays the sample, but the sub-ADC sees the input without it, so the lag must
# stay inside the comparator redundancy that 3 sigma of the specification's 25 mV offset leaves.
REDUNDANCY = 0.125
LAG_LIMIT = REDUNDANCY - 3 * 0.025
SETTLE_WINDOW = 42e-9
# A switch in the amplification loop keeps its time constant under 1/50 of the window, so it takes
# under a tenth of the 5.5 time constants that settling to 2 mV from 0.5 V needs.
SETTLE_MARGIN = 50
# A sampling or reset network only has to finish within its own phase, to 1e-4 in 9.2 time constants.
PHASE_MARGIN = 10


def tracking_error(c_unit_ff, r_input, r_summing):
    """Whole tracking lag of bottom-plate sampling, V differential: the summing switch carries C1 and C2."""
    tau = c_unit_ff * 1e-15 * (r_input + 2 * r_summing)
    return TRACK_AMPLITUDE * 2 * math.pi * TRACK_FREQUENCY * tau


def moving_error(c_unit_ff, r_spread):
    """Part of the tracking error that moves with the signal, V differential: C1 times the input gate's spread."""
    if not (math.isfinite(r_spread) and r_spread >= 0 and c_unit_ff > 0):
        raise SizingError("a resistance spread must be a number of zero or more")
    return TRACK_AMPLITUDE * 2 * math.pi * TRACK_FREQUENCY * c_unit_ff * 1e-15 * r_spread


def swing_spread(signal, ron, swing=SWING):
    """Largest less smallest on-resistance over the full-scale swing of one side."""
    signal, ron = np.asarray(signal), np.asarray(ron)
    inside = (signal >= swing[0] - 1e-9) & (signal <= swing[1] + 1e-9)
    if inside.sum() < 2 or not np.all(np.isfinite(ron[inside])):
        raise SizingError("the switch sweep does not cover the swing")
    return float(ron[inside].max() - ron[inside].min())


# operating points, from the loop bench's own decks

OP_CORNERS = {"tt": ("tt", 27, 1.8, "nom")}
OP_CELLS = ["mdac1", "mdac", "ota", "sccmfb", "bias"]


def corner_header(process, temp, vdd, rescap):
    """Model includes of one corner, as the sign-off header writes them."""
    base = KIT_LIB.parent
    lines = [f"* {process} {temp} C {vdd} V, passives {rescap}"]
    lines += [f".param {name}={value}" for name, value in (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0),
              ("corner_factor", 1), ("process_mc_factor", 1), ("mismatch_factor", 1))]
    pair = {"nom": "res_typical__cap_typical"}.get(rescap, f"res_{rescap}__cap_{rescap}")
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{rescap}.spice",
             f"continuous/parameters_cap_{rescap}.spice"]
    files += [f"continuous/models_{name}.spice" for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{pair}.spice", f"rescap/{pair}__lin.spice"]
    lines += [f".include {base / name}" for name in files]
    lines += [f".temp {temp}", f".param vdd={vdd}", ""]
    return "\n".join(lines)


def _device(tag, name, device, item):
    return f"@m.xdut{tag}.xota.x{name}.msky130_fd_pr__{device}[{item}]"


OP_VECTORS = {"tail": ("m5", "nfet_01v8", "id"), "pair_gm": ("m1", "nfet_01v8_lvt", "gm"),
              "load_gm": ("m3", "pfet_01v8_lvt", "gm"), "output": ("m6", "pfet_01v8_lvt", "id")}


def op_control(tags):
    lines = ["op"]
    for tag in tags:
        for name, (device, model, item) in OP_VECTORS.items():
            lines.append(f"let {name}_{tag} = abs({_device(tag, device, model, item)})")
        lines.append("print " + " ".join(f"{name}_{tag}" for name in OP_VECTORS))
    return "\n".join(lines)


def read_operating_point(values, supply, tags):
    """Per stage: tail and output-branch currents, pair and load gm, and the supply current, from printed values."""
    result = {}
    for tag in tags:
        figures = {}
        for name in OP_VECTORS:
            value = values.get(f"{name}_{tag}")
            if value is None or not math.isfinite(value) or value <= 0:
                raise SizingError(f"stage {tag} {name} was not printed by the operating point")
            figures[name] = value
        current = supply.get(tag)
        if current is None or not math.isfinite(current) or current <= 0:
            raise SizingError(f"stage {tag} supply current was not measured")
        figures["supply"] = current
        result[tag] = figures
    return result


def operating_point(scales, kos, corner, folder, numbers=None):
    """The loop bench's settled transient and static .op of the numbered stages (every one by default) at one corner."""
    from betapipe import loops

    process, temp, vdd, rescap = OP_CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(corner_header(process, temp, vdd, rescap))
    netlist.write_text("\n".join((ROOT / f"cells/{cell}.sp").read_text() for cell in OP_CELLS))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    stages = loops.stages_from(scales, kos, numbers)
    tags = [stage.tag for stage in stages]
    try:
        log = loops.run_ngspice(loops.deck(stages, header, netlist, False, vdd,
                                           control=loops.transient_control(stages)), folder, "tran")
        values = loops.printed(log)
        nodes = loops.read_raw_last(folder / "tran_end.raw")
        settled = {stage.tag: loops.settled_levels(nodes, stage) for stage in stages}
        static = loops.deck(stages, header, netlist, True, vdd, closures=settled, nodeset=nodes,
                            control=op_control(tags))
        op = loops.printed(loops.run_ngspice(static, folder, "op"))
    except loops.LoopBenchError as fault:
        raise SizingError(str(fault)) from None
    supply = {tag: -values[f"idut{tag}"] for tag in tags if f"idut{tag}" in values}
    return read_operating_point(op, supply, tags), vdd


def print_derivation(per_stage, written, figures):
    """Noise rule from the noise bench's stages at 85 C, then alpha, k_min and the stage scales."""
    first = own_input_variance(*per_stage[0])
    total = first + measured_later_variance(per_stage, written, written)
    if abs(math.sqrt(total) - figures["input_noise_mv"] * 1e-3) > 1e-3 * math.sqrt(total):
        raise SizingError(f"the stages add up to {math.sqrt(total) * 1e3:.4f} mV, the bench prints "
                          f"{figures['input_noise_mv']:.4f} mV")
    k_min = floor_scale()

    def later(scales):
        return measured_later_variance(per_stage, written, scales)

    alpha, allowed, spent = solve_alpha(first, k_min, later_variance=later)
    scales = stage_scales(alpha, k_min)

    process, temp, vdd, rescap = NOISE_CORNER
    print(f"alpha derivation, noise bench at {process}, {vdd:g} V, {temp} C, passives {rescap}, stage 1 extracted")
    print("  stage  k      sampled_uv  amplified_uv  own_input_uv  at_input_uv")
    for index, ((sampled, amplified), k) in enumerate(zip(per_stage, written)):
        own = own_input_variance(sampled, amplified)
        print(f"  {index + 1:5d}  {k:.3f}  {math.sqrt(sampled) * 1e6:10.0f}  {math.sqrt(amplified) * 1e6:12.0f}  "
              f"{math.sqrt(own) * 1e6:12.0f}  {math.sqrt(own / 4 ** index) * 1e6:11.0f}")
    if written[2] != written[1]:
        # the scaling rule checked on two stages that the bench simulates
        ratio = written[1] / written[2]
        moved = own_input_variance(per_stage[1][0] * ratio, per_stage[1][1] * ratio ** CC_EXPONENT)
        print(f"  stage 2 moved to k = {written[2]:.3f} by the rule below: {math.sqrt(moved) * 1e6:.0f} uV at its input, "
              f"stage 3 in the bench {math.sqrt(own_input_variance(*per_stage[2])) * 1e6:.0f} uV")
    print(f"  stage 1 at the input, sampled + amplification / 4     {math.sqrt(first) * 1e6:6.0f} uV")
    print(f"  remainder of the {NOISE_LIMIT * 1e3:.1f} mV limit                            "
          f"{math.sqrt(NOISE_LIMIT ** 2 - first) * 1e6:6.0f} uV")
    print(f"  allowed to stages 2 to 6, remainder variance / {NOISE_MARGIN:g}        {math.sqrt(allowed) * 1e6:6.0f} uV")
    print(f"  stage i at k: sampled x k_bench / k, amplification x (k_bench / k)^{CC_EXPONENT:g}, over 4^(i-1)")
    at_floor = later([1.0] + [k_min] * (STAGES - 1))
    if at_floor <= allowed:
        print(f"  stages 2 to 6 fit even with every one at k_min ({math.sqrt(at_floor) * 1e6:.0f} uV), "
              f"so noise sets no lower bound and alpha takes the specification's {ALPHA_RANGE[0]}")
    print(f"  stages 2 to 6 at alpha = {alpha:.3f}                          {math.sqrt(spent) * 1e6:6.0f} uV")
    print(f"  total estimate                                        {math.sqrt(first + spent) * 1e6:6.0f} uV")
    print(f"k_min: two comparators of {COMPARATOR_INPUT_FF:g} fF and {WIRING_FF:g} fF of wiring per side reach "
          f"{FLOOR_SHARE:.3g} of C1 + C2 = {2 * C1_FF:g} k fF at k = {k_min:.3f}")
    print(f"alpha = {alpha:.3f}")
    print(f"k_min = {k_min:.3f}")
    return scales


def print_stages(scales, kos, op_typical, vdd):
    print()
    print("stage  k      ko     C1_ff  Cc_ff  pair_w  out_w  load_ff  tail_ua  out_ua  supply_ua  power_uw")
    total = 0.0
    for number in range(1, STAGES + 1):
        k, ko = scales[number - 1], kos[number - 1]
        point = op_typical[str(number)]
        power = point["supply"] * vdd * 1e6
        total += power
        print(f"{number:5d}  {k:.3f}  {ko:.3f}  {C1_FF * k:5.0f}  {cc_ff(k):5.0f}  {20 * k:6.2f}  {33 * ko:5.1f}  "
              f"{stage_load_ff(number, scales):7.1f}  {point['tail'] * 1e6:7.1f}  "
              f"{point['output'] * 1e6:6.1f}  {point['supply'] * 1e6:9.1f}  {power:8.1f}")
    print(f"OTA and CMFB power at tt, 1.8 V, 27 C from the settled transient: stage 1 "
          f"{op_typical['1']['supply'] * vdd * 1e3:.3f} mW, stages 2 to 6 "
          f"{(total / 1e3 - op_typical['1']['supply'] * vdd * 1e3):.3f} mW, six stages {total / 1e3:.3f} mW")


def print_mims(scales, kos):
    print()
    print("MIM sizes, um (smallest side allowed 2.0)")
    worst = math.inf
    for number in range(1, STAGES + 1):
        for name, w, l in mim_units(scales[number - 1], kos[number - 1]):
            worst = min(worst, w, l)
            print(f"  stage {number} {name:16s} w = {w:6.2f}  l = {l:6.2f}  {mim_ff(w, l):6.1f} fF")
    print(f"smallest MIM side = {worst:.2f} um")
    return 0 if worst >= MIM_MIN_SIDE else 1


def print_device_tables(tables):
    print()
    print(f"device tables, w = {TABLE_W:g} um, l = {TABLE_L:g} um, |vds| = {TABLE_VDS:g} V")
    print("device          corner  gm/id  id/w_ua_um  ft_ghz  gm/gds  delay_ps")
    for process, (vdd, temps) in PROCESSES.items():
        for temp in temps:
            for device in DEVICES:
                curves = characteristics(tables[process]["devices"][f"{device}@{temp}"], vdd)
                for target in (20, 15, 10, 5):
                    above = np.nonzero(curves["gm_id"] <= target)[0]
                    if len(above) == 0:
                        continue
                    i = above[0]
                    print(f"{device:15s} {process}{temp:+d}  {curves['gm_id'][i]:5.1f}  {curves['density'][i] * 1e6:10.3f}  "
                          f"{curves['ft'][i] / 1e9:6.2f}  {curves['gain'][i]:6.1f}  {curves['delay'][i] * 1e12:8.1f}")


def print_switches(tables, stages, scales):
    """On-resistance sweeps, each group's time constant against its own rule, and stage-1 tracking."""
    failures = 0
    for process in ("ss", "ff"):
        sweep = tables[process]["switches"]
        signal = np.asarray(sweep["signal"])
        ron = {tuple(w): np.asarray(r) for w, r in zip(sweep["widths"], sweep["ron"])}
        print()
        print(f"switch on-resistance, {process} {SWITCH_TEMP:+d} C, ohm, signal 0.45 V to 1.15 V")
        print("stage  switch   wn     wp      " + "  ".join(f"{v:5.2f}" for v in signal[::10]) + "   max    tau_ps")
        for number, widths in stages.items():
            for group, pair in widths.items():
                values = ron[pair]
                tau = values.max() * switch_load_ff(number, group, scales) * 1e-15
                print(f"{number:5d}  {SWITCH_GROUPS[group]:7s} {pair[0]:5.2f}  {pair[1]:5.2f}   "
                      + "  ".join(f"{v:5.0f}" for v in values[::10]) + f"  {values.max():5.0f}  {tau * 1e12:7.1f}")
                if process != "ss":
                    continue
                if group in ("F", "D") and tau > SETTLE_WINDOW / SETTLE_MARGIN:
                    print(f"  unmet: stage {number} {SWITCH_GROUPS[group]} switch, tau above 1/{SETTLE_MARGIN} "
                          f"of the {SETTLE_WINDOW * 1e9:.0f} ns window")
                    failures += 1
                if group == "RS" and tau > SETTLE_WINDOW / PHASE_MARGIN:
                    print(f"  unmet: stage {number} reset switch, tau above 1/{PHASE_MARGIN} of the phase")
                    failures += 1
            if process == "ss" and number > 1:
                # the next stage tracks a held residue, so its whole sampling network must settle in the phase
                tau = C1_FF * scales[number - 1] * 1e-15 * (ron[widths["I"]].max() + 2 * ron[widths["S"]].max())
                if tau > SETTLE_WINDOW / PHASE_MARGIN:
                    print(f"  unmet: stage {number} sampling network, tau {tau * 1e12:.0f} ps above 1/{PHASE_MARGIN} of the phase")
                    failures += 1
        if process == "ss":
            widths = stages[1]
            whole = tracking_error(C1_FF, ron[widths["I"]].max(), ron[widths["S"]].max())
            spread = swing_spread(signal, ron[widths["I"]])
            moving = moving_error(C1_FF, spread)
            print(f"stage-1 input gate at ss -40 C over {SWING[0]:.2f} V to {SWING[1]:.2f} V: spread {spread:.0f} ohm, "
                  f"C1 x spread = {C1_FF * spread * 1e-3:.1f} ps")
            print(f"stage-1 tracking at {TRACK_FREQUENCY / 1e6:.2f} MHz, full scale, ss -40 C: moving part "
                  f"{moving * 1e3:.3f} mV ({moving / LSB:.3f} LSB, limit {MOVING_LIMIT / LSB:.2f} LSB), whole lag "
                  f"{whole * 1e3:.1f} mV (limit {LAG_LIMIT * 1e3:.0f} mV against the sub-ADC)")
            if moving > MOVING_LIMIT:
                # Ron falls as 1/W at a fixed length, so this is the width factor that meets the limit.
                print(f"  unmet: stage-1 input gates need {moving / MOVING_LIMIT:.2f} times their width")
                failures += 1
            if whole > LAG_LIMIT:
                print("  unmet: stage-1 sampling lag beyond the comparator redundancy")
                failures += 1
    return failures


def compare_written(scales, kos):
    """Every stage's k and ko in the top level and the step bench against the derivation."""
    failures = 0
    derived = list(zip(scales, kos))
    for number, (written, wanted) in enumerate(zip(written_stages(), derived), start=1):
        if any(abs(a - b) > 1e-6 for a, b in zip(written, wanted)):
            print(f"  unmet: top/betapipe.sp stage {number} has k = {written[0]:g}, ko = {written[1]:g}, "
                  f"the derivation gives {wanted[0]:g}, {wanted[1]:g}")
            failures += 1
    load = written_load_stage()
    if any(abs(a - b) > 1e-6 for a, b in zip(load, derived[1])):
        print(f"  unmet: the step bench's stage-2 load has k = {load[0]:g}, ko = {load[1]:g}")
        failures += 1
    return failures


def main(argv):
    # Decks and logs stay beside the cache, since a failure names them. Each run empties its folder first.
    folder = CACHE / "run"
    try:
        shutil.rmtree(folder, ignore_errors=True)
        written = written_stages()
        written_scales = [k for k, _ in written]
        per_stage, figures = bench_noise(folder / "noise")
        scales = print_derivation(per_stage, written_scales, figures)
        kos = output_scales(scales)
        op_typical, vdd = operating_point(scales, kos, "tt", folder / "op_tt")
        print_stages(scales, kos, op_typical, vdd)
        failures = print_mims(scales, kos)

        stages = {number: stage_switches(number, scales, kos) for number in range(1, STAGES + 1)}
        gates = sorted({pair for widths in stages.values() for pair in widths.values()})
        tables = {process: run_kit(process, gates if process != "tt" else [], folder / process)
                  for process in PROCESSES}
        print_device_tables(tables)
        failures += print_switches(tables, stages, scales)
        print()
        print("netlists against the derivation")
        failures += compare_written(scales, kos)
    except (SizingError, OSError, ValueError) as fault:
        print(f"sizing: {fault}", file=sys.stderr)
        return 1
    print(f"{failures} unmet")
    return 0 if failures == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
