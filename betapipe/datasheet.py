"""Every row of a sign-off run at every corner, as the datasheet's table, and the figures of merit.

python3 -m betapipe.datasheet VALUES_CSV prints both from spec/values.csv of a signoff run.
"""

import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = [ROOT / "signoff" / "betapipe.limits.toml", ROOT / "signoff" / "betapipe.toml"]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# what each bench simulates
NETLISTS = {
    "chain": "stage 1 extracted",
    "mdac1_loop": "stage 1 extracted",
    "mdac1_step": "stage 1 extracted",
    "power_down": "stage 1 extracted",
    "noise": "stage 1 extracted",
    "stage_loops": "schematic",
    "comparator_offset": "schematic",
    "subadc_timing": "schematic",
    "clockgen_timing": "schematic",
    "model_mc": "model, from block runs with stage 1 extracted",
    "logic": "RTL and model",
    "flow": "routed logic",
}
MODEL_FIGURES = {"chain.model_gap_db": "model and chain, stage 1 extracted"}


def rows():
    """The [[spec]] rows of the locked limits and of the project's configuration, in that order."""
    found = []
    for path in CONFIGS:
        found += tomllib.loads(path.read_text()).get("spec", [])
    return found


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def corner_of(where):
    word = where.split(",")[0].split()[0]
    if word not in CORNERS:
        raise ValueError(f"'{where}' names no corner of the run")
    return word


def read_values(path):
    """{row: {corner: value}} from a values.csv."""
    values = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            if entry["value"] == "":
                continue
            values.setdefault(entry["row"], {})[corner_of(entry["where"])] = float(entry["value"])
    return values


def table(values):
    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Netlist |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows():
        bench = row["figure"].split(".")[0]
        netlist = MODEL_FIGURES.get(row["figure"], NETLISTS.get(bench))
        if netlist is None:
            raise ValueError(f"row {row['name']} comes from bench {bench}, whose netlist is not listed")
        measured = values.get(row["name"], {})
        cells = [f"{measured[corner]:.4g}" if corner in measured else "" for corner in CORNERS]
        lines.append(f"| {row['about']} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells) + f" | {netlist} |")
    return "\n".join(lines)


# figures of merit

SAMPLE_RATE = 10e6


def walden_j_per_step(power_w, sndr_db, sample_rate=SAMPLE_RATE):
    """P / (2^ENOB fs), with ENOB = (SNDR - 1.76) / 6.02."""
    if not (power_w > 0 and sample_rate > 0 and math.isfinite(sndr_db)):
        raise ValueError("power, sample rate and SNDR must be positive and finite")
    enob = (sndr_db - 1.76) / 6.02
    return power_w / (2 ** enob * sample_rate)


def schreier_db(power_w, sndr_db, sample_rate=SAMPLE_RATE):
    """SNDR + 10 log10(bandwidth / P), with the Nyquist bandwidth fs / 2."""
    if not (power_w > 0 and sample_rate > 0 and math.isfinite(sndr_db)):
        raise ValueError("power, sample rate and SNDR must be positive and finite")
    return sndr_db + 10 * math.log10(sample_rate / 2 / power_w)


def merit(values):
    """Both figures of merit at tt, from the rows sndr_typical (dB) and power (mW)."""
    try:
        sndr_db = values["sndr_typical"]["tt"]
        power_w = values["power"]["tt"] / 1000
    except KeyError as missing:
        raise ValueError(f"the run has no {missing} value at tt for the figures of merit") from None
    return {"walden_fj_per_step": walden_j_per_step(power_w, sndr_db) * 1e15,
            "schreier_db": schreier_db(power_w, sndr_db)}


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    values = read_values(sys.argv[1])
    print(table(values))
    figures = merit(values)
    print()
    print(f"Walden figure of merit at tt: {figures['walden_fj_per_step']:.0f} fJ per conversion step")
    print(f"Schreier figure of merit at tt: {figures['schreier_db']:.1f} dB")
