"""Chain bench, after ngspice: stage codes through the correction RTL, then SNDR and SFDR."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from betapipe import blocks, model
from betapipe.rtl import replay
from betapipe.spectrum import sine_figures

CODE_NODES = ["b1_1", "b1_0", "b2_1", "b2_0", "b3_1", "b3_0", "b4_1", "b4_0",
              "b5_1", "b5_0", "b6_1", "b6_0", "bf_1", "bf_0"]
FIRST_SAMPLE = 6
SAMPLES = 64
CYCLES = 29
LATENCY = 4
LEAD = 2e-9
# ph1e falls about a nanosecond after clk rises; a window well short of a half period finds it
SAMPLE_WINDOW = 20e-9
# The clock generator's input gate switches below vdd/2, so at ff_cold ph1e falls about 10 ps before
# clk crosses its midpoint. A fall this far ahead of the midpoint still belongs to that edge.
SAMPLE_LEAD = 1e-9
CODES = 256
FULL_SCALE_PEAK = 0.5
# start phases of the model's own record, in eighths of a clock period
MODEL_PHASES = 8
# sampling delays tried by the code fit, either way of the ph1e instants
FIT_SPAN = 20e-9
FIT_STEP = 0.05e-9
FIT_FINE_STEP = 1e-12
# clock period of the deck's default, and of every block run that the model takes its parameters from
MODEL_PERIOD_NS = 100.0
# how far the measured clock period may stray from the one that the run was given
PERIOD_TOLERANCE = 0.001


def given_period_ns():
    """The run's clock period in ns: its tclk_ns parameter, or the deck's default."""
    value = os.environ.get("SIGNOFF_TCLK_NS", "")
    if value.strip() == "":
        return MODEL_PERIOD_NS
    try:
        period = float(value)
    except ValueError:
        raise ValueError(f"tclk_ns = {value!r} is not a number") from None
    if not math.isfinite(period) or period <= 0:
        raise ValueError(f"tclk_ns = {value} is not a clock period")
    return period


def checked_period(rising, given_ns):
    """Mean period of the rising edges, s, which must match the period that the run was given."""
    if len(rising) < 2:
        raise ValueError("fewer than two rising clock edges")
    period = float(np.mean(np.diff(rising)))
    if abs(period / (given_ns * 1e-9) - 1) > PERIOD_TOLERANCE:
        raise ValueError(f"the clock ran at {period * 1e9:.3f} ns, and the run was given {given_ns:g} ns")
    return period


def read_waveforms(path):
    """{name: values} from ngspice's wrdata with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().split("\n")
    names = [name.lower() for name in lines[0].split()]
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(names) < 2 or not rows or any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path} is not a table with a header and equal rows")
    table = np.array(rows, dtype=float)
    return {name.removeprefix("v(").removesuffix(")"): table[:, index] for index, name in enumerate(names)}


def clock_edges(time, clock, threshold):
    """Times and kinds ('r' or 'f') of each crossing of the threshold."""
    above = clock > threshold
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        start, stop = clock[index], clock[index + 1]
        share = (threshold - start) / (stop - start)
        found.append((time[index] + share * (time[index + 1] - time[index]), "r" if stop > start else "f"))
    return found


def replayed_edges(waves, vdd):
    """Clock edges that the replay uses, from the first rising edge on."""
    time = waves["time"]
    edges = clock_edges(time, waves["clk"], vdd / 2)
    while edges and edges[0][1] != "r":
        edges.pop(0)
    return [(when, kind) for when, kind in edges if when - LEAD >= time[0]]


def replay_lines(waves, vdd):
    time = waves["time"]
    lines = []
    for when, kind in replayed_edges(waves, vdd):
        bits = ["1" if np.interp(when - LEAD, time, waves[node]) > vdd / 2 else "0" for node in CODE_NODES]
        lines.append(kind + " " + " ".join(bits[index] + bits[index + 1] for index in range(0, len(bits), 2)))
    return lines


def sampling_instants(rising, sampling, vdd):
    """Instant at which ph1e falls at each of the given rising clock edges, from SAMPLE_LEAD before it on."""
    falls = [when for when, kind in clock_edges(sampling["time"], sampling["xdut.ph1e"], vdd / 2) if kind == "f"]
    instants = []
    for edge in rising:
        after = [when for when in falls if edge - SAMPLE_LEAD < when < edge + SAMPLE_WINDOW]
        if not after:
            raise ValueError(f"ph1e did not fall within {SAMPLE_WINDOW * 1e9:.0f} ns of the clock edge at {edge * 1e9:.2f} ns")
        instants.append(after[0])
    return np.array(instants)


def source_levels(sampling, instants):
    """The source's differential input at each instant."""
    return np.interp(instants, sampling["time"], sampling["inp_s"] - sampling["inn_s"])


def ideal_codes(sampling, instants):
    """Codes of an ideal 8-bit quantizer on the source's differential input at each instant."""
    level = source_levels(sampling, instants)
    return np.clip(np.floor(CODES / 2 * (level / FULL_SCALE_PEAK + 1)), 0, CODES - 1).astype(int)


def _linear_fit(codes, units):
    """Gain, offset and rms residual of a least-squares line through (units, codes)."""
    design = np.column_stack([units, np.ones_like(units)])
    (gain, offset), *_ = np.linalg.lstsq(design, codes, rcond=None)
    return gain, offset, float(np.sqrt(np.mean((codes - gain * units - offset) ** 2)))


def code_fit(codes, sampling, instants, span=FIT_SPAN):
    """Fit codes to the source as gain * u(t - delay) + offset, with u the source in LSB of an ideal quantizer.

    An ideal quantizer leaves about 0.289 LSB rms (1/sqrt(12)), so a residual above that is analog
    loss, whatever the record's quantization luck does to its SNDR.
    """
    codes = np.asarray(codes, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if codes.ndim != 1 or codes.shape != instants.shape or codes.size < 8:
        raise ValueError("the fit needs one code for each sampling instant, and at least 8 of them")
    if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > CODES - 1:
        raise ValueError(f"the fit needs whole codes from 0 to {CODES - 1}")
    if codes.min() == codes.max():
        raise ValueError("the codes are all equal, so no gain or delay can be fitted")
    time = sampling["time"]
    if instants.min() - span < time[0] or instants.max() + span > time[-1]:
        raise ValueError("the source record does not cover the instants over the delays tried")

    def residual(delay):
        units = CODES / 2 * (source_levels(sampling, instants - delay) / FULL_SCALE_PEAK + 1)
        if np.ptp(units) == 0:
            raise ValueError("the source does not move over the record, so no gain or delay can be fitted")
        return _linear_fit(codes, units)

    # coarse grid, then a fine one about its best point
    coarse = np.arange(-span, span + FIT_STEP / 2, FIT_STEP)
    best = coarse[np.argmin([residual(delay)[2] for delay in coarse])]
    if abs(best) > span - FIT_STEP / 2:
        raise ValueError(f"the best sampling delay lies at the edge of the {span * 1e9:.0f} ns searched")
    fine = np.arange(best - FIT_STEP, best + FIT_STEP + FIT_FINE_STEP / 2, FIT_FINE_STEP)
    fits = [residual(delay) for delay in fine]
    index = int(np.argmin([fit[2] for fit in fits]))
    gain, offset, rms = fits[index]
    return {"delay": float(fine[index]), "gain": float(gain), "offset": float(offset), "residual_lsb": rms}


def run_header(folder):
    """Models, options, temperature and vdd of the deck that ran in folder.

    signoff writes $SIGNOFF_HEADER for a command bench only, so the chain's block runs take the
    lines ahead of the cells in the deck that signoff ran here, which are that same header.
    """
    lines = (Path(folder) / "run.sp").read_text().split("\n")
    if ".include cells.spice" not in lines:
        raise ValueError("run.sp has no '.include cells.spice' line, so its header can't be told from the deck")
    header = lines[1:lines.index(".include cells.spice")]
    if not any(line.startswith(".temp ") for line in header):
        raise ValueError("the header of run.sp sets no temperature")
    return "\n".join(header) + "\n"


def model_records(parameters, levels, folder):
    """SNDR of the model, noise and mismatch off, on each record of levels (records x samples)."""
    codes = model.convert(parameters, levels.ravel(), folder, noise=False, mismatch=False)[0]
    return [sine_figures(record, CYCLES)["sndr_db"] for record in codes.reshape(levels.shape)]


def agreement(folder, sampling, instants, period, chain_sndr):
    """The model on the chain's own input, with block runs of this corner, against the chain."""
    work = Path(folder) / "model"
    work.mkdir(exist_ok=True)
    header = work / "header.spice"
    header.write_text(run_header(folder))
    parameters, raw, _ = blocks.agreement_parameters(work, header, os.environ["SIGNOFF_NETLIST"],
                                                     float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                                                     os.environ["SIGNOFF_CORNER"])

    # The charge that stage 1 holds lags the source through its tracking network.
    delay, gain = raw["sample_delay_ns"] * 1e-9, raw["sample_gain"]
    shifts = np.arange(MODEL_PHASES) * period / MODEL_PHASES
    levels = np.array([gain * source_levels(sampling, instants - delay + shift) for shift in shifts])
    sndr = model_records(parameters, levels, work)
    return {"model_sndr_db": sndr[0], "model_gap_db": abs(sndr[0] - chain_sndr),
            "model_sndr_phase_min_db": min(sndr), "model_sndr_phase_max_db": max(sndr),
            "model_sample_delay_ns": delay * 1e9}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    given_ns = given_period_ns()
    waves = read_waveforms(folder / "codes.txt")
    if missing := [node for node in ["clk", *CODE_NODES] if node not in waves]:
        raise ValueError(f"codes.txt lacks {missing}")
    lines = replay_lines(waves, vdd)
    corrected = replay(lines, folder)
    wanted = [FIRST_SAMPLE + index + LATENCY for index in range(SAMPLES)]
    if wanted[-1] >= len(corrected):
        raise ValueError(f"the run gave {len(corrected)} rising edges, and {wanted[-1] + 1} are needed")
    if not all(corrected[index][1] for index in wanted):
        raise ValueError("valid was low for a sample of the record")
    codes = np.array([corrected[index][0] for index in wanted])
    (folder / "output_codes.txt").write_text("\n".join(map(str, codes)) + "\n")
    figures = sine_figures(codes, CYCLES)
    for name in ("sndr_db", "sfdr_db", "enob", "signal_dbfs"):
        print(f"{name} = {figures[name]:.4f}")

    # fit of the codes to the source, and an ideal quantizer where stage 1 really holds it
    # Stage 1 holds the source a tracking delay before ph1e falls (0.4 ns at tt, 2.5 ns at
    # ss_cold), and on 64 samples the ideal figure moves by dB with that phase, so the ideal
    # quantizer takes the instants shifted by the delay that the codes show.
    sampling = read_waveforms(folder / "sampling.txt")
    if missing := [node for node in ("xdut.ph1e", "inp_s", "inn_s") if node not in sampling]:
        raise ValueError(f"sampling.txt lacks {missing}")
    rising = [when for when, kind in replayed_edges(waves, vdd) if kind == "r"]
    period = checked_period(rising, given_ns)
    print(f"clock_period_ns = {period * 1e9:.3f}")
    instants = sampling_instants(rising[FIRST_SAMPLE:FIRST_SAMPLE + SAMPLES], sampling, vdd)
    fit = code_fit(codes, sampling, instants)
    print(f"residual_lsb = {fit['residual_lsb']:.4f}")
    print(f"codes_gain = {fit['gain']:.5f}")
    print(f"codes_delay_ns = {fit['delay'] * 1e9:.3f}")
    ideal = sine_figures(ideal_codes(sampling, instants - fit["delay"]), CYCLES)
    print(f"sndr_ideal_db = {ideal['sndr_db']:.4f}")

    # the model, noise off, on the same input at the same instants
    # The block runs settle each stage, and track the source, at 10 MS/s only, so at another rate
    # the model would be compared on the wrong parameters. It is left out there, and said so.
    if given_ns != MODEL_PERIOD_NS:
        print(f"chain: no model comparison at a {given_ns:g} ns clock, because the block runs that give the "
              f"model its parameters run at {MODEL_PERIOD_NS:g} ns only")
        return
    for name, value in agreement(folder, sampling, instants, period, figures["sndr_db"]).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, OSError, blocks.BlockError) as error:
        print(f"chain: {error}", file=sys.stderr)
        sys.exit(1)
