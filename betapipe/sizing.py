"""Stage sizing of the Betapipe MDACs from the kit's device tables."""

import hashlib
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ALPHA = 0.6
K_MIN = 0.3
STAGES = 6
STAGE_K = [max(ALPHA ** i, K_MIN) for i in range(STAGES)]

# stage-1 capacitors per side, fF
C1_FF = 200.0
COMPARATOR_INPUT_FF = 12.0
WIRING_FF = 30.0
# OTA input parasitic per side, a fraction of C1 (pair gate and summing-node wiring)
INPUT_PARASITIC = 0.15


def next_load_ff(number):
    """Load of stage number's outputs per side: (to the next stage's vcmi, to ground), fF."""
    if number < STAGES:
        return 2 * C1_FF * STAGE_K[number], 2 * COMPARATOR_INPUT_FF + WIRING_FF
    return 0.0, 3 * COMPARATOR_INPUT_FF + WIRING_FF


def feedback_load_ff(k):
    """C1 in series with C2 and the OTA input, seen from the output in the amplification phase."""
    c1 = C1_FF * k
    rest = C1_FF * k * (1 + INPUT_PARASITIC)
    return c1 * rest / (c1 + rest)


def output_scale(number):
    """ko of stage number.

    The crossover is the same in every stage (gm1 and Cc both follow k). The second pole is
    gm6 / (C_load + C_own), with gm6 and the output stage's own capacitance (CMFB caps, drains,
    first-stage node) both following ko, so ko cancels from C_own and keeping stage 1's ratio
    of second pole to crossover gives ko = C_load(i) / C_load(1).
    """
    def load(n):
        return sum(next_load_ff(n)) + feedback_load_ff(STAGE_K[n - 1])

    return round(load(number) / load(1), 3)


# cap_mim_m3_1 at the typical corner, and the device generator's smallest side
MIM_AREA_FF = 2.0
MIM_PERIMETER_FF = 0.19
MIM_MIN_SIDE = 2.0


def mim_units(k, ko):
    """Every scaled MIM of a stage as (name, w, l), um, with the netlists' arithmetic."""
    return [("mdac C1/C2 unit", 3.0, (50 * k - 1.14) / 6.38),
            ("sccmfb Cs/Cr", 2.0, (50 * ko - 0.76) / 4.38),
            ("ota Cc", 13.05, 350 * k / 2 / 13.2 - 0.15)]


def mim_ff(w, l):
    return MIM_AREA_FF * w * l + MIM_PERIMETER_FF * 2 * (w + l)


# supply current per stage at tt, uA: tail 40 k, output stage 2 x 120 ko
TAIL_UA = 40.0
OUTPUT_UA = 120.0


def stage_current_ua(number):
    return TAIL_UA * STAGE_K[number - 1] + 2 * OUTPUT_UA * output_scale(number)


# device tables from the kit

KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
CACHE = Path("build/sizing")
ROOT = Path(__file__).resolve().parent.parent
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


class SizingError(RuntimeError):
    pass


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


def stage_switches(number):
    k = STAGE_K[number - 1]
    if number == 1:
        return switch_widths(ROOT / "cells/mdac1.sp")
    return switch_widths(ROOT / "cells/mdac.sp", k, output_scale(number))


def switch_load_ff(number, group):
    """Capacitance that a switch charges, per side, fF."""
    c1 = C1_FF * STAGE_K[number - 1]
    return {"I": c1, "S": 2 * c1, "F": c1, "D": c1, "RS": sum(next_load_ff(number))}[group]


# input tracking of stage 1 at the highest input frequency
TRACK_FREQUENCY = 4.53e6
TRACK_AMPLITUDE = 0.5
LSB = 1.0 / 256
SETTLE_WINDOW = 42e-9
# A switch's time constant stays under 1/50 of the window, so it takes under a tenth of the
# 5.5 time constants that settling to 2 mV from 0.5 V needs.
SETTLE_MARGIN = 50


def tracking_error(c_unit_ff, r_input, r_summing):
    """Tracking error of bottom-plate sampling, V differential: the summing switch carries C1 and C2."""
    tau = c_unit_ff * 1e-15 * (r_input + 2 * r_summing)
    return TRACK_AMPLITUDE * 2 * math.pi * TRACK_FREQUENCY * tau


# stage-1 noise rule at 85 C
CC_FF = 350.0
PAIR_W = 20.0
LOAD_W = 10.0
GAMMA = 2 / 3


def stage1_beta():
    return C1_FF / (2 * C1_FF + INPUT_PARASITIC * C1_FF)


def ota_output_noise(gm_pair, gm_load, temp_c):
    """Closed-loop OTA output variance, V^2 differential: 2 kT gamma (1 + gm3/gm1) / (beta Cc)."""
    kt = 1.380649e-23 * (temp_c + 273.15)
    return 2 * kt * GAMMA * (1 + gm_load / gm_pair) / (stage1_beta() * CC_FF * 1e-15)


def sweep_report(folder):
    stages = {number: stage_switches(number) for number in range(1, STAGES + 1)}
    gates = sorted({pair for widths in stages.values() for pair in widths.values()})
    tables = {process: run_kit(process, gates if process != "tt" else [], folder / process)
              for process in PROCESSES}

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

    # stage-1 input pair at half the tail current
    print()
    density = TAIL_UA / 2 * 1e-6 / PAIR_W
    load_density = TAIL_UA / 2 * 1e-6 / LOAD_W
    for process, temp in (("tt", 27), ("ss", 85), ("ss", -40), ("ff", -40)):
        vdd = PROCESSES[process][0]
        pair = characteristics(tables[process]["devices"][f"nfet_01v8_lvt@{temp}"], vdd)
        gm_id = at_density(pair, density, "gm_id")
        gm = gm_id * TAIL_UA / 2 * 1e-6
        crossing = stage1_beta() * gm / (2 * math.pi * CC_FF * 1e-15)
        print(f"stage-1 pair {process}{temp:+d}: gm/id = {gm_id:.1f} /V, gm = {gm * 1e6:.0f} uS, "
              f"beta = {stage1_beta():.3f}, Cc = {CC_FF:.0f} fF, crossover = {crossing / 1e6:.0f} MHz")

    load = characteristics(tables["ss"]["devices"]["pfet_01v8_lvt@85"], PROCESSES["ss"][0])
    pair = characteristics(tables["ss"]["devices"]["nfet_01v8_lvt@85"], PROCESSES["ss"][0])
    gm_pair = at_density(pair, density, "gm_id") * TAIL_UA / 2 * 1e-6
    gm_load = at_density(load, load_density, "gm_id") * TAIL_UA / 2 * 1e-6
    sampled = 2 * 1.380649e-23 * 358.15 / (2 * C1_FF * 1e-15)
    ota = ota_output_noise(gm_pair, gm_load, 85)
    print(f"stage-1 noise rule at 85 C: sampled {math.sqrt(sampled) * 1e6:.0f} uV, OTA {math.sqrt(ota) * 1e6:.0f} uV "
          f"at the output (gm3/gm1 = {gm_load / gm_pair:.2f}), share {math.sqrt(sampled + ota / 4) * 1e6:.0f} uV "
          f"at the input before switch noise (budget 320 uV)")

    # switch on-resistance and time constants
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
                tau = values.max() * switch_load_ff(number, group) * 1e-15
                print(f"{number:5d}  {SWITCH_GROUPS[group]:7s} {pair[0]:5.2f}  {pair[1]:5.2f}   "
                      + "  ".join(f"{v:5.0f}" for v in values[::10]) + f"  {values.max():5.0f}  {tau * 1e12:7.1f}")
                if process == "ss" and tau > SETTLE_WINDOW / SETTLE_MARGIN:
                    print(f"  unmet: stage {number} {SWITCH_GROUPS[group]} switch, tau above 1/{SETTLE_MARGIN} "
                          f"of the {SETTLE_WINDOW * 1e9:.0f} ns window")
                    failures += 1
        if process == "ss":
            widths = stages[1]
            error = tracking_error(C1_FF, ron[widths["I"]].max(), ron[widths["S"]].max())
            print(f"stage-1 tracking error at {TRACK_FREQUENCY / 1e6:.2f} MHz, ss -40 C: {error * 1e3:.3f} mV "
                  f"({error / LSB:.3f} LSB, limit 1/8 LSB)")
            if error > LSB / 8:
                # Ron falls as 1/W at a fixed length, so this is the width factor that meets 1/8 LSB.
                print(f"  unmet: stage-1 input and summing switches need {error / (LSB / 8):.0f} times their width")
                failures += 1
    return failures


def main(argv):
    print(f"alpha = {ALPHA}")
    print(f"k_min = {K_MIN}")
    print()
    print("stage  k      ko     load_ff  feedback_ff  current_ua  power_uw")
    total = 0.0
    for number in range(1, STAGES + 1):
        k = STAGE_K[number - 1]
        power = stage_current_ua(number) * 1.8
        total += power
        print(f"{number:5d}  {k:.3f}  {output_scale(number):.3f}  {sum(next_load_ff(number)):7.1f}  "
              f"{feedback_load_ff(k):11.1f}  {stage_current_ua(number):10.1f}  {power:8.1f}")
    print(f"OTA power, six stages = {total:.0f} uW")
    print()
    print("MIM sizes, um (smallest side allowed 2.0)")
    worst = math.inf
    for number in range(1, STAGES + 1):
        for name, w, l in mim_units(STAGE_K[number - 1], output_scale(number)):
            worst = min(worst, w, l)
            print(f"  stage {number} {name:16s} w = {w:6.2f}  l = {l:6.2f}  {mim_ff(w, l):6.1f} fF")
    print(f"smallest MIM side = {worst:.2f} um")

    try:
        failures = sweep_report(Path("/tmp") / f"sizing_{os.getpid()}")
    except (SizingError, OSError, ValueError) as fault:
        print(f"sizing: {fault}", file=sys.stderr)
        return 1
    return 0 if worst >= MIM_MIN_SIDE and failures == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
