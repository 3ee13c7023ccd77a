"""Loop bench of the MDAC stages in their amplification phase.

A clocked transient at the corner settles every stage and writes the final voltage of every node.
A static amplification-phase deck then starts its .op from those voltages (.nodeset), closes each
loop at DC through 10 Gohm with level shifts taken from the transient, checks the operating point
against the transient and reads Middlebrook's loop gain at the fb, cm and c1 break ports.
Run as python3 -m betapipe.loops mdac1 (stage 1) or python3 -m betapipe.loops stages (2 to 6).
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# clock period unless the run's tclk_ns says otherwise, and periods of the clocked transient
PERIOD = 100e-9
CYCLES = 29
# The phase edges keep their 1 ns offsets from the period's start and middle at any period, so
# the shortest one, ph1e, needs some width left.
SHORTEST_PERIOD = 20e-9
AC_SWEEP = "dec 40 100 10g"
OP_LIMIT_MV = 20.0

# the bench bias current of every deck, and how far the pin's current may stray from it
IBIAS_DECK = Path(__file__).resolve().parent.parent / "benches" / "ibias.sp"
IBIAS_UA = 10.0
IBIAS_TOLERANCE = 0.01

# The feedback factor is read at a tenth of the main loop's crossover. Below about 1 MHz the input
# pair's Miller capacitance still moves with the first stage's gain, and near the crossover the
# switches' resistance starts to show.
BETA_FRACTION = 0.1

# swing sweep of the differential level shift, out from zero in each direction
SWING_SPAN = 1.6
SWING_STEP = 0.01
# The residue is taken as clipped where the OTA's incremental gain in its loop has fallen 20 dB
# below its value at zero output. Up to there the loop gain stays near 100 or more at every
# corner, so the residue follows the linear gain to a fraction of a percent, and past it the gain
# keeps falling, so a hard clip at that level stands in for the compression.
SWING_GAIN_FRACTION = 0.1


class LoopBenchError(RuntimeError):
    pass


@dataclass
class Stage:
    tag: str
    cell: str
    k: float
    ko: float
    load_to_vcmi_ff: float
    load_to_ground_ff: float


def mim_side(cap_ff):
    """Side of a square cap_mim_m3_1 of the given capacitance at the typical corner, um."""
    side = (-0.76 + math.sqrt(0.76 ** 2 + 8 * cap_ff)) / 4
    return round(max(side, 2.0), 2)


def stages_from(scales, kos, numbers=None):
    """Stages at the given k and ko, stage 1 as mdac1, each loaded by the next stage at its own k."""
    from betapipe.sizing import next_load_ff

    stages = []
    for number in numbers or range(1, len(scales) + 1):
        to_vcmi, to_ground = next_load_ff(number, scales)
        cell = "mdac1" if number == 1 else "mdac"
        stages.append(Stage(str(number), cell, scales[number - 1], kos[number - 1], to_vcmi, to_ground))
    return stages


def stage_list(which):
    """Stage 1 or stages 2 to 6 at the k and ko that the top level instantiates."""
    from betapipe.sizing import written_stages

    written = written_stages()
    numbers = [1] if which == "mdac1" else [2, 3, 4, 5, 6]
    return stages_from([k for k, _ in written], [ko for _, ko in written], numbers)


# deck text

def clock_period():
    """The clock period in s: the run's tclk_ns parameter, or 100 ns."""
    value = os.environ.get("SIGNOFF_TCLK_NS", "")
    if value.strip() == "":
        return PERIOD
    try:
        period = float(value) * 1e-9
    except ValueError:
        raise LoopBenchError(f"tclk_ns = {value!r} is not a number") from None
    if not math.isfinite(period) or period < SHORTEST_PERIOD:
        raise LoopBenchError(f"tclk_ns = {value} is not a clock period of {SHORTEST_PERIOD * 1e9:g} ns or more")
    return period


def end_time(period):
    """End of the last amplification phase of the transient, 1 ns before ph2 starts to fall, s."""
    return (CYCLES + 1) * period - 2e-9


def _sources(static, vdd, held="ph2"):
    lines = ["* shared supply and references"]
    if static:
        lines.append(f"VDDA vdda 0 DC {vdd}")
    else:
        lines.append("VDDA vdda 0 PWL(0 0 100n {vdd})")
    lines += ["VSSA vssa 0 0", "VSUP vsup 0 {vdd}",
              "VREFP refp_s 0 1.05", "VREFN refn_s 0 0.55", "VVCM vcm_s 0 0.8",
              "RREFP refp_s refp 10", "RREFN refn_s refn 10", "RVCM vcm_s vcm 10", ""]

    # ph1 high from 1 ns after the second period, ph2 from 1 ns after its middle, 0.5 ns edges,
    # stage-1 order (201 ns and 251 ns at 100 ns)
    lines.append(f"* phases, held in {held} for the static deck")
    period = clock_period() * 1e9
    first, second, width = 2 * period + 1, 2.5 * period + 1, period / 2 - 2.5
    phases = [("ph1", "0 {vdd}", first, width, 0), ("ph1b", "{vdd} 0", first, width, 1),
              ("ph1e", "0 {vdd}", first, width - 1, 0), ("ph1eb", "{vdd} 0", first, width - 1, 1),
              ("ph2", "0 {vdd}", second, width, 2), ("ph2b", "{vdd} 0", second, width, 3),
              ("selz", "0 {vdd}", second, width, 2), ("selzb", "{vdd} 0", second, width, 3)]
    for name, levels, delay, width, kind in phases:
        if static:
            level = {"ph1": ("{vdd}", 0, 0, "{vdd}"), "ph2": (0, "{vdd}", "{vdd}", 0)}[held][kind]
            lines.append(f"V{name.upper()} {name}_s 0 DC {level}")
        else:
            lines.append(f"V{name.upper()} {name}_s 0 PULSE({levels} {delay:g}n 0.5n 0.5n {width:g}n {period:g}n)")
    lines.append("")
    return lines


def _stage(stage, static, closure, sweep=False):
    t = stage.tag
    lines = [f"* stage {t}, k = {stage.k}, ko = {stage.ko:.3f}"]
    if static:
        lines.append(f"VDUT{t} vdu{t} 0 DC {{vdd}}")
    else:
        lines.append(f"VDUT{t} vdu{t} 0 PWL(0 0 100n {{vdd}})")
    lines += [f"XIBIAS{t} ibias{t} bench_ibias",
              f"XBIAS{t} ibias{t} vbn{t} vbnc{t} vbp{t} vbpc{t} vbo{t} vcmi{t} vssa vdda vssa bias",
              f"RINP{t} vcm inp{t} 50", f"RINN{t} vcm inn{t} 50"]
    for name in ("ph1", "ph1b", "ph1e", "ph1eb", "ph2", "ph2b", "selz", "selzb"):
        lines.append(f"R{name.upper()}{t} {name}_s {name}{t} 50")
    lines += [f"RSELP{t} vssa selp{t} 50", f"RSELN{t} vssa seln{t} 50",
              f"RSELPB{t} vsup selpb{t} 50", f"RSELNB{t} vsup selnb{t} 50"]
    ports = ("inp inn outp outn fbp fbn cmo cmi c1o c1i sump sumn vcmi refp refn vcm selp selpb selz selzb "
             "seln selnb ph1 ph1b ph1e ph1eb ph2 ph2b vbn vbnc vbp vbpc vbo vdu vssa").split()
    shared = {"refp", "refn", "vcm", "vssa"}
    nodes = " ".join(port if port in shared else f"{port}{t}" for port in ports)
    params = "" if stage.cell == "mdac1" else f" k={stage.k} ko={stage.ko:.4f}"
    lines.append(f"XDUT{t} {nodes} {stage.cell}{params}")

    # loop breaks, series voltage and shunt current at each port
    lines += [f"VFBP{t} fbp{t} outp{t} DC 0 AC 0", f"VFBN{t} fbn{t} outn{t} DC 0 AC 0 180",
              f"IFBP{t} 0 fbp{t} DC 0 AC 0", f"IFBN{t} 0 fbn{t} DC 0 AC 0 180",
              f"VCMB{t} cmi{t} cmo{t} DC 0 AC 0", f"ICMB{t} 0 cmi{t} DC 0 AC 0",
              f"VC1B{t} c1i{t} c1o{t} DC 0 AC 0", f"IC1B{t} 0 c1i{t} DC 0 AC 0"]

    # next stage's sampling caps to its vcmi, comparators and wiring to ground
    side_v, side_g = mim_side(stage.load_to_vcmi_ff), mim_side(stage.load_to_ground_ff)
    for out in ("outp", "outn"):
        if stage.load_to_vcmi_ff > 0:
            lines.append(f"XL{out.upper()}{t} {out}{t} vcmi{t} sky130_fd_pr__cap_mim_m3_1 w={side_v} l={side_v}")
        lines.append(f"XW{out.upper()}{t} {out}{t} vssa sky130_fd_pr__cap_mim_m3_1 w={side_g} l={side_g}")

    if static:
        # The 10 Gohm paths stand in for the charge held on C1 and C2, and the 100 Mohm path for
        # the charge on the CMFB caps. Their shifts are the transient's, so the .op lands on the
        # transient's levels. The CMFB path is lower because a picoampere of junction leakage
        # on cmo would shift the output common mode by tens of mV through 10 Gohm.
        far_p, far_n = (f"shq{t}", f"shr{t}") if sweep else (f"shp{t}", f"shn{t}")
        if sweep:
            lines += [f"EDFP{t} shq{t} shp{t} swing 0 0.5", f"EDFN{t} shr{t} shn{t} swing 0 -0.5"]
        lines += [f"VSHP{t} shp{t} outp{t} DC {closure['shift_p']:.6f}", f"RDCP{t} {far_p} sump{t} 10g",
                  f"VSHN{t} shn{t} outn{t} DC {closure['shift_n']:.6f}", f"RDCN{t} {far_n} sumn{t} 10g",
                  f"RAVP{t} outp{t} cma{t} 200meg", f"RAVN{t} outn{t} cma{t} 200meg",
                  f"VSHC{t} cmq{t} cma{t} DC {closure['shift_cm']:.6f}", f"RCMQ{t} cmq{t} cmo{t} 100meg"]
    lines.append("")
    return lines


def deck(stages, header, netlist, static, vdd, closures=None, nodeset=None, control="", sweep=False):
    lines = ["Betapipe MDAC loops" + (" static amplification phase" if static else " clocked transient"),
             f".include {header}", f".include {netlist}", *bias_source_lines(), ""]
    lines += _sources(static, vdd)
    if sweep:
        lines += ["* differential level shift of every stage's DC closure, swept for the swing", "VSWING swing 0 DC 0", ""]
    for stage in stages:
        lines += _stage(stage, static, (closures or {}).get(stage.tag), sweep)
    if nodeset:
        items = [f"v({name})={value:.6g}" for name, value in nodeset.items()]
        for start in range(0, len(items), 6):
            lines.append(".nodeset " + " ".join(items[start:start + 6]))
    lines += ["", ".control", "set noaskquit", control, ".endc", ".end", ""]
    return "\n".join(lines)


TRACKING_NODES = ("sump", "sumn", "b1p", "b2p", "b1n", "b2n")


def tracking_deck(header, netlist, vdd, frequencies, output):
    """Stage 1 held in its tracking phase, driven differentially from 50 ohm, with an AC run at each frequency.

    The summing nodes and bottom plates of every run go to the wrdata file output, one row a frequency.
    """
    lines = ["Betapipe stage-1 tracking phase", f".include {header}", f".include {netlist}", *bias_source_lines(), ""]
    lines += _sources(True, vdd, held="ph1")
    lines += ["* stage 1, tracking", "VDUT1 vdu1 0 DC {vdd}",
              "XIBIAS1 ibias1 bench_ibias",
              "XBIAS1 ibias1 vbn1 vbnc1 vbp1 vbpc1 vbo1 vcmi1 vssa vdda vssa bias",
              "VINP inp_s 0 DC 0.8 AC 0.5", "VINN inn_s 0 DC 0.8 AC 0.5 180",
              "RINP inp_s inp1 50", "RINN inn_s inn1 50"]
    for name in ("ph1", "ph1b", "ph1e", "ph1eb", "ph2", "ph2b", "selz", "selzb"):
        lines.append(f"R{name.upper()}1 {name}_s {name}1 50")
    lines += ["RSELP1 vssa selp1 50", "RSELN1 vssa seln1 50", "RSELPB1 vsup selpb1 50", "RSELNB1 vsup selnb1 50",
              "XDUT1 inp1 inn1 outp1 outn1 outp1 outn1 cm1 cm1 c11 c11 sump1 sumn1 vcmi1 refp refn vcm "
              "selp1 selpb1 selz1 selzb1 seln1 selnb1 ph11 ph1b1 ph1e1 ph1eb1 ph21 ph2b1 "
              "vbn1 vbnc1 vbp1 vbpc1 vbo1 vdu1 vssa mdac1", ""]

    # The sense caps leave cmo open at DC while ph2 is low, so a steep behavioural loop through
    # 100 Mohm holds the output common mode at vcm. It is far too slow to reach the tracking network.
    lines += ["* output common mode, closed at DC only",
              "BCM1 cmq1 0 V = v(vbo1) + 100*((v(outp1)+v(outn1))/2 - v(vcm))", "RCM1 cmq1 cm1 100meg", ""]

    nodes = " ".join(f"v({node}1)" if node.startswith("sum") else f"v(xdut1.{node})" for node in TRACKING_NODES)
    control = ["op", "print v(sump1) v(sumn1) v(outp1) v(outn1) v(vcmi1) v(vcm)"]
    for frequency in frequencies:
        control += [f"ac lin 1 {frequency:.9g} {frequency:.9g}", f"wrdata {output} {nodes}", "set appendwrite"]
    lines += [".control", "set noaskquit", *control, ".endc", ".end", ""]
    return "\n".join(lines)


# ngspice runs and their outputs

def run_ngspice(deck_text, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    fatal = re.search(r"(?im)^(error|.*\bfatal\b|.*singular matrix|.*timestep too small|.*no convergence|"
                      r".*could not find a valid modelname|.*unknown subckt)", log)
    if done.returncode != 0 or fatal:
        detail = fatal.group(0) if fatal else f"exit {done.returncode}"
        raise LoopBenchError(f"ngspice {name} failed: {detail.strip()} (see {path.with_suffix('.log')})")
    return log


def printed(log):
    values = {}
    for name, value in re.findall(r"(?m)^\s*([\w().#:+-]+)\s*=\s*([-+0-9.eE]+)(?:\s|$)", log):
        values[name.lower()] = float(value)
    return values


def read_raw_last(path):
    """Node voltages at the last point of an ngspice ascii raw file."""
    text = Path(path).read_text()
    head, _, body = text.partition("Values:")
    names = re.findall(r"(?m)^[ \t]+(\d+)[ \t]+(\S+)[ \t]+(\w+)", head.partition("\nVariables:")[2])
    count = len(names)
    numbers = body.split()
    if count == 0 or len(numbers) < count + 1:
        raise LoopBenchError(f"{path} holds no transient data")
    points = len(numbers) // (count + 1)
    last = numbers[(points - 1) * (count + 1) + 1:points * (count + 1)]
    nodes = {}
    for (_, name, kind), value in zip(names, last):
        name = re.sub(r"^v\((.*)\)$", r"\1", name.lower())
        if kind == "voltage" and "#" not in name:
            nodes[name] = float(value)
    return nodes


def read_wrdata(path, names):
    """Complex vectors from an ngspice wrdata file of AC vectors, with their frequency."""
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[1] != 3 * len(names) or rows.shape[0] < 10:
        raise LoopBenchError(f"{path} does not hold the {len(names)} vectors asked for")
    freq = rows[:, 0]
    return freq, {name: rows[:, 3 * i + 1] + 1j * rows[:, 3 * i + 2] for i, name in enumerate(names)}


# Middlebrook's loop gain and its margins

def middlebrook(tv, ti):
    return (tv * ti - 1) / (tv + ti + 2)


def crossover(freq, loop):
    """Unity-gain frequency and phase margin of a negative-feedback loop gain T (T > 0 at DC)."""
    magnitude = np.abs(loop)
    if not np.all(np.isfinite(loop)):
        raise LoopBenchError("loop gain is not finite")

    # The 10 Gohm closure shunts the loop at the lowest frequencies, so the crossover is taken
    # after the peak of the loop gain.
    peak = int(np.argmax(magnitude))
    if magnitude[peak] <= 1:
        raise LoopBenchError("loop gain never rises above 1")
    below = np.nonzero(magnitude[peak:] < 1)[0]
    if len(below) == 0:
        raise LoopBenchError("loop gain never falls through 1")
    i = peak + below[0]

    phase = np.degrees(np.unwrap(np.angle(loop)))
    x0, x1 = math.log10(freq[i - 1]), math.log10(freq[i])
    y0, y1 = math.log10(magnitude[i - 1]), math.log10(magnitude[i])
    fraction = y0 / (y0 - y1)
    ugf = 10 ** (x0 + fraction * (x1 - x0))

    # Phase at the crossover is taken in (-360, 0], where a negative-feedback loop lives.
    phase_at = (phase[i - 1] + fraction * (phase[i] - phase[i - 1])) % 360
    if phase_at > 0:
        phase_at -= 360
    return ugf, 180 + phase_at


def dc_gain_db(freq, gain, low=1e3, high=1e4):
    window = (freq >= low) & (freq <= high)
    if not window.any():
        raise LoopBenchError("no AC points between 1 kHz and 10 kHz")
    return float(np.mean(20 * np.log10(np.abs(gain[window]))))


PROBES = {
    "fb": (("VFBP", "VFBN"), ("IFBP", "IFBN")),
    "cm": (("VCMB",), ("ICMB",)),
    "c1": (("VC1B",), ("IC1B",)),
}


def probe_vectors(port, kind, tag):
    """(ngspice vector, column name) pairs that one injection writes for one stage."""
    if port == "fb" and kind == "v":
        return [(f"v({node}{tag})", f"{node}{tag}") for node in ("outp", "outn", "fbp", "fbn", "sump", "sumn")]
    if port == "fb":
        return [(f"i(VFBP{tag})", f"ifbp{tag}"), (f"i(VFBN{tag})", f"ifbn{tag}")]
    if kind == "v":
        return [(f"v({port}o{tag})", f"{port}o{tag}"), (f"v({port}i{tag})", f"{port}i{tag}")]
    return [(f"i(V{port.upper()}B{tag})", f"i{port}{tag}")]


def probe_control(tags, folder_names):
    """Six AC runs, one per injection, every stage injected at once."""
    lines = []
    for port, (volts, amps) in PROBES.items():
        for kind, sources in (("v", volts), ("i", amps)):
            for tag in tags:
                for source in sources:
                    lines.append(f"alter @{source}{tag}[acmag] = 1")
            lines.append(f"ac {AC_SWEEP}")
            vectors = [vector for tag in tags for vector, _ in probe_vectors(port, kind, tag)]
            lines.append(f"wrdata {folder_names[(port, kind)]} " + " ".join(vectors))
            for tag in tags:
                for source in sources:
                    lines.append(f"alter @{source}{tag}[acmag] = 0")
    return "\n".join(lines), vectors


def probe_files():
    return {(port, kind): f"ac_{port}_{kind}.txt" for port in PROBES for kind in ("v", "i")}


def measure_loops(netlist_text, folder, tags, before="", after=""):
    """Run the six probe injections on a static netlist and return every stage's loop figures."""
    control, _ = probe_control(tags, probe_files())
    text = f"{netlist_text}\n.control\nset noaskquit\n{before}\n{control}\n{after}\n.endc\n.end\n"
    log = run_ngspice(text, folder, "loops")
    return loop_figures(folder, tags), log


def loop_figures(folder, tags):
    """Loop gains of every stage from the six AC files."""
    files = probe_files()
    data = {}
    for (port, kind), name in files.items():
        names = [column for tag in tags for _, column in probe_vectors(port, kind, tag)]
        data[(port, kind)] = read_wrdata(Path(folder) / name, names)

    results = {}
    for tag in tags:
        freq, v = data[("fb", "v")]
        _, i = data[("fb", "i")]
        tv = -(v[f"outp{tag}"] - v[f"outn{tag}"]) / (v[f"fbp{tag}"] - v[f"fbn{tag}"])
        injected = (i[f"ifbp{tag}"] - i[f"ifbn{tag}"]) / 2
        ti = injected / (1 - injected)
        amplifier = (v[f"outp{tag}"] - v[f"outn{tag}"]) / (v[f"sump{tag}"] - v[f"sumn{tag}"])
        figures = {"dc_gain_db": dc_gain_db(freq, amplifier)}
        figures["ugf_hz"], figures["pm_deg"] = crossover(freq, middlebrook(tv, ti))
        divider = (v[f"sump{tag}"] - v[f"sumn{tag}"]) / (v[f"fbp{tag}"] - v[f"fbn{tag}"])
        figures["beta"] = feedback_factor(freq, divider, BETA_FRACTION * figures["ugf_hz"])
        for port in ("cm", "c1"):
            _, v = data[(port, "v")]
            _, i = data[(port, "i")]
            tv = -v[f"{port}o{tag}"] / v[f"{port}i{tag}"]
            ti = i[f"i{port}{tag}"] / (1 - i[f"i{port}{tag}"])
            figures[f"{port}_ugf_hz"], figures[f"{port}_pm_deg"] = crossover(freq, middlebrook(tv, ti))
        results[tag] = figures
    return results


def feedback_factor(freq, divider, at):
    """|v(sum)/v(fb)| under the fb voltage injection, interpolated on log f at the given frequency.

    The injection drives the capacitor divider from the fb port, so the summing node's share of it
    is the feedback factor with every capacitance on that node, the OTA's input included.
    """
    if not freq[0] < at < freq[-1]:
        raise LoopBenchError(f"no AC points around {at:.3g} Hz for the feedback factor")
    beta = float(np.interp(math.log10(at), np.log10(freq), np.abs(divider)))
    if not 0 < beta < 1:
        raise LoopBenchError(f"feedback factor {beta:.4g} is outside (0, 1)")
    return beta


# output swing

def swing_control(tags):
    """Two DC sweeps of the closure's level shift, out from the operating point in each direction."""
    vectors = " ".join(f"v(outp{t}) v(outn{t}) v(sump{t}) v(sumn{t})" for t in tags)
    lines = []
    for name, stop in (("up", SWING_SPAN), ("down", -SWING_SPAN)):
        step = SWING_STEP if stop > 0 else -SWING_STEP
        lines += [f"dc VSWING 0 {stop:g} {step:g}", f"wrdata swing_{name}.txt {vectors}"]
    return "\n".join(lines)


def read_sweep(path, tags):
    """{tag: (differential output, differential summing-node voltage)} from a swing sweep's wrdata."""
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[1] != 8 * len(tags) or rows.shape[0] < 10:
        raise LoopBenchError(f"{path} does not hold the swing sweep of {len(tags)} stages")
    values = rows[:, 1::2]
    sweeps = {}
    for index, tag in enumerate(tags):
        outp, outn, sump, sumn = values[:, 4 * index:4 * index + 4].T
        sweeps[tag] = (outp - outn, sump - sumn)
    return sweeps


def swing_level(output, error):
    """|output| at which d(output)/d(error) first falls to SWING_GAIN_FRACTION of its value at the start.

    output and error run out from the operating point; the gain of the first step is the reference.
    """
    gain = np.abs(np.diff(output) / np.diff(error))
    middle = np.abs(output[1:] + output[:-1]) / 2
    if not np.all(np.isfinite(gain)) or gain[0] <= 0:
        raise LoopBenchError("the swing sweep gives no finite incremental gain")
    limit = SWING_GAIN_FRACTION * gain[0]
    below = np.nonzero(gain < limit)[0]
    if len(below) == 0:
        raise LoopBenchError(f"the incremental gain stays above {limit:.4g} over the whole swing sweep")
    i = below[0]
    if i == 0:
        raise LoopBenchError("the incremental gain falls at the first step of the swing sweep")
    fraction = (math.log(gain[i - 1]) - math.log(limit)) / (math.log(gain[i - 1]) - math.log(gain[i]))
    return float(middle[i - 1] + fraction * (middle[i] - middle[i - 1])), float(gain[0])


def swing_figures(folder, tags):
    up, down = read_sweep(Path(folder) / "swing_up.txt", tags), read_sweep(Path(folder) / "swing_down.txt", tags)
    figures = {}
    for tag in tags:
        one, gain = swing_level(*up[tag])
        other, _ = swing_level(*down[tag])
        figures[tag] = {"swing_up_v": one, "swing_down_v": other, "swing_v": min(one, other),
                        "swing_gain0_db": 20 * math.log10(gain)}
    return figures


# the bench

def transient_control(stages):
    period = clock_period()
    end = end_time(period)
    lines = [f"tran 0.2n {end * 1e9:.1f}n {(end - period) * 1e9:.1f}n 0.5n"]
    start, stop = (end - period) * 1e9, end * 1e9
    for stage in stages:
        t = stage.tag
        lines.append(f"meas tran idut{t} avg i(VDUT{t}) from={start:.1f}n to={stop:.1f}n")
        lines.append(f"meas tran ibias{t} avg i(v.xibias{t}.vsense) from={start:.1f}n to={stop:.1f}n")
    lines += ["meas tran vsup_end find v(vsup) at=" + f"{stop - 0.1:.1f}n",
              "linearize", "set filetype=ascii", "write tran_end.raw"]
    return "\n".join(lines)


def bench_current_ua():
    """The bench bias current in uA: the run's ibias_ua parameter, or 10 uA."""
    value = os.environ.get("SIGNOFF_IBIAS_UA", "")
    if value.strip() == "":
        return IBIAS_UA
    current = float(value)
    if not math.isfinite(current) or current <= 0:
        raise LoopBenchError(f"ibias_ua = {value} is not a bias current")
    return current


def bias_source_lines():
    """The bench bias definition and the run's current for it."""
    return [f".include {IBIAS_DECK}", f".param ibias_ua={bench_current_ua():g}"]


def bias_current_ua(values, tag):
    """The current that stage tag's bias pin received in the transient, in uA, held to the bench current within 1 %."""
    current = values.get(f"ibias{tag}")
    if current is None or not math.isfinite(current):
        raise LoopBenchError(f"the bias current of stage {tag} was not measured")
    current *= 1e6
    wanted = bench_current_ua()
    if abs(current - wanted) > IBIAS_TOLERANCE * wanted:
        raise LoopBenchError(f"stage {tag}'s bias pin received {current:.4g} uA, not {wanted:g} uA within 1 %")
    return current


def settled_levels(nodes, stage):
    t = stage.tag
    sump, sumn = nodes[f"sump{t}"], nodes[f"sumn{t}"]
    outp, outn = nodes[f"outp{t}"], nodes[f"outn{t}"]
    return {"sump": sump, "sumn": sumn, "ocm": (outp + outn) / 2, "cmo": nodes[f"cmo{t}"],
            "shift_p": sump - outp, "shift_n": sumn - outn, "shift_cm": nodes[f"cmo{t}"] - (outp + outn) / 2}


def cm_error_mv(nodes, tag):
    """Output common mode less vcm at the end of the last amplification phase, mV."""
    try:
        error = 1000 * ((nodes[f"outp{tag}"] + nodes[f"outn{tag}"]) / 2 - nodes["vcm"])
    except KeyError as missing:
        raise LoopBenchError(f"the transient wrote no level {missing} for stage {tag}") from None
    if not math.isfinite(error):
        raise LoopBenchError(f"output common mode of stage {tag} is not a number")
    return error


def worst_cm_error(errors):
    """The signed error of largest magnitude."""
    errors = list(errors)
    if not errors or not all(math.isfinite(error) for error in errors):
        raise LoopBenchError("no output common-mode error to compare")
    return max(errors, key=abs)


def run(which, folder, header, netlist, vdd, swing=False):
    """Loop figures of stage 1 or stages 2 to 6; with swing, each stage's output swing as well."""
    folder = Path(folder)
    stages = stage_list(which)
    tags = [stage.tag for stage in stages]

    log = run_ngspice(deck(stages, header, netlist, False, vdd, control=transient_control(stages)), folder, "tran")
    values = printed(log)
    raw = folder / "tran_end.raw"
    nodes = read_raw_last(raw)
    raw.unlink()
    power, bias = {}, {}
    for stage in stages:
        current = values.get(f"idut{stage.tag}")
        if current is None or not math.isfinite(current):
            raise LoopBenchError(f"stage {stage.tag} supply current was not measured")
        power[stage.tag] = -current * vdd * 1e6
        bias[stage.tag] = bias_current_ua(values, stage.tag)
    settled = {stage.tag: settled_levels(nodes, stage) for stage in stages}
    cm_errors = {stage.tag: cm_error_mv(nodes, stage.tag) for stage in stages}

    checks = op_check_nodes(tags)
    static = deck(stages, header, netlist, True, vdd, closures=settled, nodeset=nodes, sweep=swing)
    static = static[:static.index(".control")]
    loops, log = measure_loops(static, folder, tags, before=f"op\nprint {checks}",
                               after=swing_control(tags) if swing else "")
    op = printed(log)
    if swing:
        for tag, figures in swing_figures(folder, tags).items():
            loops[tag].update(figures)

    report = {}
    for stage in stages:
        t = stage.tag
        level = settled[t]
        now = op_levels(op, t)
        error = max(abs(now[name] - level[name]) for name in now)
        figures = dict(loops[t])
        figures.update({"op_error_mv": 1000 * error, "vsum_op_v": now["sump"], "vocm_op_v": now["ocm"],
                        "vcmo_op_v": now["cmo"], "vsum_tran_v": level["sump"], "vocm_tran_v": level["ocm"],
                        "vcmo_tran_v": level["cmo"], "power_uw": power[t], "ibias_ua": bias[t],
                        "ko": stage.ko, "cm_error_mv": cm_errors[t]})
        figures["cmfb_pm_deg"] = min(figures["cm_pm_deg"], figures["c1_pm_deg"])
        report[t] = figures
    return report


def print_figures(which, report):
    lines = []
    if which == "mdac1":
        f = report["1"]
        for name in ("vsum_tran_v", "vsum_op_v", "vocm_tran_v", "vocm_op_v", "vcmo_tran_v", "vcmo_op_v"):
            lines.append((name, f[name]))
        lines += [("op_error_mv", f["op_error_mv"]), ("cm_error_mv", f["cm_error_mv"]),
                  ("dc_gain_db", f["dc_gain_db"]), ("pm_deg", f["pm_deg"]),
                  ("sccmfb_pm_deg", f["cm_pm_deg"]), ("c1_pm_deg", f["c1_pm_deg"]),
                  ("cmfb_pm_deg", f["cmfb_pm_deg"]), ("ugf_mhz", f["ugf_hz"] / 1e6),
                  ("sccmfb_ugf_mhz", f["cm_ugf_hz"] / 1e6), ("c1_ugf_mhz", f["c1_ugf_hz"] / 1e6),
                  ("stage1_power_uw", f["power_uw"]), ("beta", f["beta"]), ("ibias_ua", f["ibias_ua"])]
    else:
        for tag, f in report.items():
            lines += [(f"s{tag}_op_error_mv", f["op_error_mv"]), (f"s{tag}_cm_error_mv", f["cm_error_mv"]),
                      (f"s{tag}_dc_gain_db", f["dc_gain_db"]),
                      (f"s{tag}_pm_deg", f["pm_deg"]), (f"s{tag}_sccmfb_pm_deg", f["cm_pm_deg"]),
                      (f"s{tag}_c1_pm_deg", f["c1_pm_deg"]), (f"s{tag}_ugf_mhz", f["ugf_hz"] / 1e6),
                      (f"s{tag}_power_uw", f["power_uw"]), (f"s{tag}_beta", f["beta"]),
                      (f"s{tag}_ibias_ua", f["ibias_ua"])]
        lines += [("pm_deg", min(f["pm_deg"] for f in report.values())),
                  ("cmfb_pm_deg", min(f["cmfb_pm_deg"] for f in report.values())),
                  ("op_error_mv", max(f["op_error_mv"] for f in report.values())),
                  ("cm_error_mv", worst_cm_error(f["cm_error_mv"] for f in report.values())),
                  ("min_dc_gain_db", min(f["dc_gain_db"] for f in report.values()))]
    for name, value in lines:
        print(f"{name} = {value:.6g}")


def op_check_nodes(tags):
    """The nodes that the operating-point check prints, for each stage tag."""
    return " ".join(f"v(sump{t}) v(sumn{t}) v(outp{t}) v(outn{t}) v(cmo{t})" for t in tags)


def op_levels(values, tag):
    """Summing-node, output common-mode and cmo levels of one stage from printed .op values."""
    try:
        return {"sump": values[f"v(sump{tag})"], "sumn": values[f"v(sumn{tag})"],
                "ocm": (values[f"v(outp{tag})"] + values[f"v(outn{tag})"]) / 2, "cmo": values[f"v(cmo{tag})"]}
    except KeyError as missing:
        raise LoopBenchError(f"operating point of stage {tag} was not printed ({missing})") from None


def main(argv):
    if len(argv) != 2 or argv[1] not in ("mdac1", "stages"):
        print("usage: python3 -m betapipe.loops mdac1|stages", file=sys.stderr)
        return 2
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        print(f"loops: environment not set by signoff ({missing})", file=sys.stderr)
        return 2
    try:
        report = run(argv[1], folder, header, netlist, vdd)
    except (LoopBenchError, OSError, ValueError) as fault:
        print(f"loops: {fault}", file=sys.stderr)
        return 1
    print_figures(argv[1], report)
    worst = max(f["op_error_mv"] for f in report.values())
    if worst > OP_LIMIT_MV:
        print(f"loops: operating point {worst:.1f} mV from the transient, beyond {OP_LIMIT_MV:.0f} mV",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
