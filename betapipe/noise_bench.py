"""Input-referred thermal noise of the six MDAC stages, an estimate from .noise and kT/C.

ngspice has no periodic noise analysis and its devices are silent in transient, so each stage's
amplification-phase noise comes from .noise in the static loop deck of betapipe.loops (same
settled DC point, loop closed) and its sampled noise from kT/C on the netlist's own capacitors.
Run as python3 -m betapipe.noise_bench under signoff.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from betapipe import loops
from betapipe.noise import BOLTZMANN, input_referred, ktc_differential

# The next stage samples this output through its input switches into its C1 + C2, a network of
# 1 GHz to 2 GHz bandwidth, so the closed-loop output noise counts up to there and is folded by
# the sampling. We integrate to 10 GHz and keep the first-order tail above the sampling
# bandwidth, which puts the figure a few percent high. The density at 10 GHz must be 30 dB below
# its peak, to show that the spectrum has rolled off. Below 10 kHz the 10 Gohm closure, not the
# circuit, shapes the loop.
NOISE_SWEEP = (20, 1e4, 1e10)
ROLLOFF_LIMIT = 10 ** (-30 / 20)

CAP_MODEL = "sky130_fd_pr__cap_mim_m3_1"
CAP_FREQUENCY = 1e6
SIDES = ("sump", "sumn")
SIDE_MISMATCH_LIMIT = 0.01

# a lone poly resistor fed by an ideal current source, so its open-circuit noise is 4kTR
POLY_CHECK = ("* poly resistor noise check",
              "IRCHK 0 rchk DC 1u AC 0",
              "XRCHK rchk 0 0 sky130_fd_pr__res_high_po w=1 l=20")
POLY_RATIO_RANGE = (0.8, 1.25)

# closure paths of the static deck, which stand in for held charge and must not add noise
CLOSURE = re.compile(r"(?im)^(R(?:DCP|DCN|AVP|AVN|CMQ)\w*\s+\S+\s+\S+\s+\S+)\s*$")


class NoiseBenchError(RuntimeError):
    pass


# integration

def integrate_density(freq, density):
    """Variance, V^2, of a noise density in V/sqrt(Hz) over the swept band.

    The trapezoid runs over ln f on S^2 f, which follows a log-spaced sweep closely.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or len(freq) < 2:
        raise NoiseBenchError("a noise spectrum needs two or more points of frequency and density")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise NoiseBenchError("a noise spectrum holds a value that is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise NoiseBenchError("noise frequencies must be positive and rising")
    if np.any(density < 0):
        raise NoiseBenchError("a noise density is negative")
    power = density ** 2 * freq
    steps = np.diff(np.log(freq))
    return float(np.sum(steps * (power[1:] + power[:-1]) / 2))


def top_decade_share(freq, density):
    """Fraction of the integrated variance that lies in the last decade of the sweep."""
    freq = np.asarray(freq, dtype=float)
    total = integrate_density(freq, density)
    if total <= 0:
        raise NoiseBenchError("the integrated noise is zero")
    top = freq >= freq[-1] / 10
    return integrate_density(freq[top], np.asarray(density)[top]) / total


def read_spectrum(path):
    """Frequency and density from an ngspice wrdata file of onoise_spectrum."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as fault:
        raise NoiseBenchError(f"{path} could not be read ({fault})") from None
    if rows.shape[1] != 2 or rows.shape[0] < 10:
        raise NoiseBenchError(f"{path} does not hold a noise spectrum")
    return rows[:, 0], rows[:, 1]


# sampling capacitance from the netlist

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def _subckt(text, cell):
    """Header parameters and body lines of every definition of cell in a netlist."""
    found, body, params = [], None, ""
    for line in _logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            body = []
            params = " ".join(word for word in words[2:] if "=" in word)
        elif head == ".ends" and body is not None:
            found.append((params, body))
            body = None
        elif body is not None:
            body.append(line)
    if body is not None:
        raise NoiseBenchError(f"subcircuit {cell} has no .ends")
    return found


def sampling_caps(text, cell):
    """MIM instances from each summing node of cell to the rest, as (name, bottom, parameters).

    Those are C1 and C2 of one side, which sample the input together. Plain capacitors on a
    summing node are the wiring of an extracted cell, as (name, other node, value). Returns the
    cell's header parameters, a dict from summing node to its MIM instances and one from summing
    node to its wiring capacitors.
    """
    definitions = _subckt(text, cell)
    if not definitions:
        raise NoiseBenchError(f"subcircuit {cell} is not in the netlist")

    readings = []
    for params, body in definitions:
        sides = {side: [] for side in SIDES}
        wiring = {side: [] for side in SIDES}
        for line in body:
            match = re.match(rf"(?i)^(x\S*)\s+(\S+)\s+(\S+)\s+{CAP_MODEL}\b(.*)$", line)
            if match:
                name, top, bottom, rest = match.groups()
                for side in SIDES:
                    if top.lower() == side and bottom.lower() != side:
                        sides[side].append((name, bottom, rest.strip()))
                    elif bottom.lower() == side and top.lower() != side:
                        sides[side].append((name, top, rest.strip()))
            elif re.match(r"(?i)^c\S*\s", line):
                words = line.split()
                if len(words) != 4:
                    raise NoiseBenchError(f"{cell} has a capacitor that is not 'name node node value': {line}")
                name, one, two, value = words
                for side in SIDES:
                    if one.lower() == side and two.lower() != side:
                        wiring[side].append((name, two, value))
                    elif two.lower() == side and one.lower() != side:
                        wiring[side].append((name, one, value))
        for side, caps in sides.items():
            if not caps:
                raise NoiseBenchError(f"{cell} has no {CAP_MODEL} on {side}")
        readings.append((params, sides, wiring))
    if any(reading != readings[0] for reading in readings[1:]):
        raise NoiseBenchError(f"the netlist holds differing definitions of {cell}")
    return readings[0]


def capacitance_lines(text, cells):
    """Deck lines that copy each stage's sampling capacitors onto an AC source.

    cells maps a stage tag to (cell, {parameter: value}). Each side is copied into a subcircuit
    of its own with the cell's parameters, so ngspice evaluates the sizes exactly as in the cell.
    """
    lines = ["* sampling capacitors copied from the cells, and the wiring on their summing nodes"]
    for tag, (cell, values) in cells.items():
        params, sides, wiring = sampling_caps(text, cell)
        defaults = dict(word.split("=", 1) for word in params.split())
        defaults.update({name: f"{value:.6g}" for name, value in values.items()})
        header = " ".join(f"{name}={value}" for name, value in defaults.items())
        for side, caps in sides.items():
            name = f"csense{tag}{side[-1]}"
            lines.append(f".subckt {name} top {header}".rstrip())
            for instance, _, rest in caps:
                lines.append(f"{instance} top 0 {CAP_MODEL} {rest}")
            lines += [".ends", f"X{name.upper()} c{tag}{side[-1]} {name}",
                      f"V{name.upper()} c{tag}{side[-1]} 0 DC 0 AC 1"]
            # a schematic has no wiring here, and a zero capacitor reads as none
            name = f"cwire{tag}{side[-1]}"
            lines.append(f".subckt {name} top {header}".rstrip())
            for instance, _, value in wiring[side] or [(f"C{name}", "0", "0")]:
                lines.append(f"{instance} top 0 {value}")
            lines += [".ends", f"X{name.upper()} w{tag}{side[-1]} {name}",
                      f"V{name.upper()} w{tag}{side[-1]} 0 DC 0 AC 1"]
    return lines


def capacitance_control(cells):
    lines = [f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}"]
    for tag in cells:
        for side in SIDES:
            for kind in ("csense", "cwire"):
                name = f"{kind}{tag}{side[-1]}"
                lines += [f"let {name} = -imag(i(V{name.upper()}))/(2*pi*{CAP_FREQUENCY:g})", f"print {name}"]
    return "\n".join(lines)


def _sides(values, kind, tag, what, least):
    """The two printed values of kind for a stage, one per summing node; each must exceed least."""
    sides = []
    for side in SIDES:
        value = values.get(f"{kind}{tag}{side[-1]}")
        if value is None or not math.isfinite(value) or value <= least:
            raise NoiseBenchError(f"stage {tag} {side} {what} was not measured")
        sides.append(value)
    return sides


def read_capacitance(values, cells):
    """Sampling capacitance per side of every stage, F, from the printed values; the sides must agree."""
    result = {}
    for tag in cells:
        sides = _sides(values, "csense", tag, "capacitance", 0.0)
        if abs(sides[0] - sides[1]) > SIDE_MISMATCH_LIMIT * max(sides):
            raise NoiseBenchError(f"stage {tag} sides differ: {sides[0]:.4g} F and {sides[1]:.4g} F")
        result[tag] = sum(sides) / 2
    return result


def read_wiring(values, cells):
    """Wiring capacitance on the summing nodes of every stage, F, the larger side.

    A cell with none reads a zero capacitor, which ngspice may print as a tiny negative number.
    """
    return {tag: max(0.0, *_sides(values, "cwire", tag, "wiring capacitance", -1e-18)) for tag in cells}


def sampled_variance(sampling, wiring, temp_c):
    """Input-referred sampled variance, V^2, differential.

    The summing switch leaves kT (Cs + Cp) of charge on each summing node, and the amplification
    phase moves it all onto C1, the feedback capacitor, so at the input it reads kT (Cs + Cp) / Cs^2
    per side.
    """
    return ktc_differential(sampling, temp_c) * (1 + wiring / sampling)


# the bench

def static_deck(stages, header, netlist, vdd, settled, nodes):
    text = loops.deck(stages, header, netlist, True, vdd, closures=settled, nodeset=nodes)
    text = text[:text.index(".control")]
    text, count = CLOSURE.subn(r"\1 noisy=0", text)
    if count != 5 * len(stages):
        raise NoiseBenchError(f"found {count} closure resistors in the static deck, not {5 * len(stages)}")
    return text


def noise_control(tags):
    # .noise needs an input source with an AC value, though only the output spectrum is used
    lines = ["alter @VVCM[acmag] = 1", "alter @IRCHK[acmag] = 1"]
    for index, tag in enumerate(tags):
        start, stop = NOISE_SWEEP[1:]
        lines += [f"noise v(outp{tag},outn{tag}) VVCM dec {NOISE_SWEEP[0]} {start:g} {stop:g}",
                  f"setplot noise{2 * index + 1}", f"wrdata noise_s{tag}.txt onoise_spectrum"]
    index = len(tags)
    lines += ["noise v(rchk) IRCHK lin 1 10k 10k", f"setplot noise{2 * index + 1}",
              "let poly_density = onoise_spectrum", "print poly_density"]
    return "\n".join(lines)


def sparse_header(folder, header):
    """A copy of the corner header that ends by selecting Sparse 1.3.

    KLU gives wrong .noise results, and a later .options card overrides the solver of an earlier one.
    """
    path = Path(folder) / "header_sparse.spice"
    path.write_text(Path(header).read_text().rstrip("\n") + "\n.options sparse\n")
    return path


def run(folder, header, netlist, vdd, temp_c):
    folder = Path(folder)
    header = sparse_header(folder, header)
    stages = loops.stage_list("mdac1") + loops.stage_list("stages")
    tags = [stage.tag for stage in stages]
    cells = {stage.tag: (stage.cell, {} if stage.cell == "mdac1" else {"k": stage.k, "ko": round(stage.ko, 4)})
             for stage in stages}

    # settled levels from the clocked transient
    log = loops.run_ngspice(loops.deck(stages, header, netlist, False, vdd,
                                       control=loops.transient_control(stages)), folder, "noise_tran")
    bias = [loops.bias_current_ua(loops.printed(log), stage.tag) for stage in stages]
    raw = folder / "tran_end.raw"
    nodes = loops.read_raw_last(raw)
    raw.unlink()
    settled = {stage.tag: loops.settled_levels(nodes, stage) for stage in stages}

    # static deck: operating point, noise, poly check, capacitance
    text = static_deck(stages, header, netlist, vdd, settled, nodes)
    text += "\n".join(capacitance_lines(Path(netlist).read_text(), cells) + list(POLY_CHECK)) + "\n"
    checks = loops.op_check_nodes(tags)
    control = "\n".join([f"op\nprint {checks} v(rchk)", noise_control(tags), capacitance_control(cells)])
    log = loops.run_ngspice(f"{text}\n.control\nset noaskquit\n{control}\n.endc\n.end\n", folder, "noise")
    values = loops.printed(log)

    figures = {}
    errors = []
    for stage in stages:
        t = stage.tag
        level = settled[t]
        now = loops.op_levels(values, t)
        errors.append(max(abs(now[name] - level[name]) for name in now))
    figures["op_error_mv"] = 1000 * max(errors)
    figures["ibias_ua"] = max(bias, key=lambda current: abs(current - loops.bench_current_ua()))

    capacitance = read_capacitance(values, cells)
    wiring = read_wiring(values, cells)
    per_stage = []
    for t in tags:
        freq, density = read_spectrum(folder / f"noise_s{t}.txt")
        amplified = integrate_density(freq, density)
        if density[-1] > ROLLOFF_LIMIT * density.max():
            raise NoiseBenchError(f"stage {t} output noise has not rolled off by {freq[-1]:.3g} Hz")
        share = top_decade_share(freq, density)
        sampled = sampled_variance(capacitance[t], wiring[t], temp_c)
        per_stage.append((sampled, amplified))
        figures[f"s{t}_cap_ff"] = capacitance[t] * 1e15
        figures[f"s{t}_sum_wiring_ff"] = wiring[t] * 1e15
        figures[f"s{t}_sampled_uv"] = math.sqrt(sampled) * 1e6
        figures[f"s{t}_amplified_uv"] = math.sqrt(amplified) * 1e6
        figures[f"s{t}_top_decade_pct"] = 100 * share

    # the flash comparators' noise is not simulated here
    figures["flash_noise_mv"] = 0.0
    figures["stage1_input_uv"] = input_referred(per_stage[:1]) * 1e6
    figures["input_noise_mv"] = input_referred(per_stage) * 1e3

    density, voltage = values.get("poly_density"), values.get("v(rchk)")
    if density is None or voltage is None or voltage <= 0:
        raise NoiseBenchError("the poly resistor check was not printed")
    expected = 4 * BOLTZMANN * (temp_c + 273.15) * voltage / 1e-6
    figures["poly_noise_ratio"] = density ** 2 / expected
    return figures


def main(argv):
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as missing:
        print(f"noise_bench: environment not set by signoff ({missing})", file=sys.stderr)
        return 2
    try:
        figures = run(folder, header, netlist, vdd, temp_c)
    except (NoiseBenchError, loops.LoopBenchError, OSError, ValueError) as fault:
        print(f"noise_bench: {fault}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("note: flash comparator noise is not simulated and enters as 0")

    if figures["op_error_mv"] > loops.OP_LIMIT_MV:
        print(f"noise_bench: operating point {figures['op_error_mv']:.1f} mV from the transient", file=sys.stderr)
        return 1
    low, high = POLY_RATIO_RANGE
    if not low <= figures["poly_noise_ratio"] <= high:
        print(f"noise_bench: the poly resistor gives {figures['poly_noise_ratio']:.3g} of 4kTR", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
