"""Long records of the real-number model at one corner: python3 -m betapipe.records linearity|spectrum."""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from betapipe import blocks, model
from betapipe.linearity import code_density
from betapipe.spectrum import sine_figures

BITS = 8
CODES = 2 ** BITS
SAMPLE_RATE = 10e6

# code-density ramp
RAMP_SAMPLES = 2 ** 18
RAMP_OVERRANGE = 1.02
LINEARITY_SEED = 1
LINEARITY_FILE = "linearity.txt"

# coherent tones: cycles in the record, level, noise seed
RECORD = 4096
NYQUIST_SEED = 2
QUARTER_SEED = 3
TONES = {
    "nyquist": {"cycles": 2039, "dbfs": -1.0, "seed": NYQUIST_SEED},
    "quarter": {"cycles": 1021, "dbfs": -6.0, "seed": QUARTER_SEED},
}
SPECTRUM_FIGURES = ("sndr_db", "sfdr_db", "enob", "thd_db", "signal_dbfs")


class RecordError(RuntimeError):
    pass


def ramp(vref, samples=RAMP_SAMPLES, overrange=RAMP_OVERRANGE):
    return np.linspace(-overrange * vref, overrange * vref, samples)


def tone(cycles, dbfs, vref, samples=RECORD):
    amplitude = vref * 10 ** (dbfs / 20)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)


def tone_frequency(cycles, samples=RECORD):
    return cycles / samples * SAMPLE_RATE


# files in the run folder

def write_linearity(path, counts, result, title):
    lines = [f"# {title}", "# code hits dnl_lsb inl_lsb"]
    for index, code in enumerate(range(1, CODES - 1)):
        lines.append(f"{code} {int(counts[code])} {result['dnl'][index]:.6f} {result['inl'][index]:.6f}")
    Path(path).write_text("\n".join(lines) + "\n")


def _title_and_rows(path):
    title, rows = None, []
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        if line.startswith("#"):
            title = title or line[1:].strip()
        elif line.strip():
            rows.append((number, line.split()))
    if title is None:
        raise RecordError(f"{path} has no title line")
    return title, rows


def read_linearity(path):
    """The per-code table of a linearity run: title, and arrays code, hits, dnl, inl over the inner codes."""
    title, rows = _title_and_rows(path)
    table = []
    for number, words in rows:
        try:
            if len(words) != 4:
                raise ValueError
            table.append((int(words[0]), int(words[1]), float(words[2]), float(words[3])))
        except ValueError:
            raise RecordError(f"{path}:{number}: expected 'code hits dnl inl', got {' '.join(words)!r}") from None
    columns = np.array(table).T if table else np.empty((4, 0))
    if not np.array_equal(columns[0], np.arange(1, CODES - 1)):
        raise RecordError(f"{path} does not list the inner codes 1 to {CODES - 2} in order")
    return {"title": title, "code": columns[0].astype(int), "hits": columns[1].astype(int),
            "dnl": columns[2], "inl": columns[3]}


def write_codes(path, codes, title):
    Path(path).write_text(f"# {title}\n" + "".join(f"{int(code)}\n" for code in codes))


def read_codes(path, samples=RECORD):
    title, rows = _title_and_rows(path)
    codes = []
    for number, words in rows:
        if len(words) != 1 or not words[0].isdigit() or int(words[0]) >= CODES:
            raise RecordError(f"{path}:{number}: {' '.join(words)!r} is not a code")
        codes.append(int(words[0]))
    if len(codes) != samples:
        raise RecordError(f"{path} holds {len(codes)} codes, not {samples}")
    return title, np.array(codes)


def read_die_dnl(path, dies=None):
    """model_mc's die_dnl.txt as a dies x inner codes array, in LSB."""
    rows = []
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: a DNL value is not a number") from None
        if len(values) != CODES - 2 or not all(map(math.isfinite, values)):
            raise RecordError(f"{path}:{number}: {len(values)} values, expected {CODES - 2} finite DNL values")
        rows.append(values)
    if not rows or dies is not None and len(rows) != dies:
        raise RecordError(f"{path} holds {len(rows)} dies" + (f", expected {dies}" if dies else ""))
    return np.array(rows)


def dies_within(dnl, limit):
    """Dies whose every inner code is within limit LSB. A missing code has DNL -1, so it counts against."""
    return int(np.count_nonzero(np.max(np.abs(dnl), axis=1) <= limit))


# the records

def linearity(parameters, folder, convert=model.convert):
    """Code density of the nominal die, noise on, over a ramp past full scale at both ends."""
    vref = parameters["vref"]
    codes = convert(parameters, ramp(vref), folder / "model", dies=1, seed=LINEARITY_SEED,
                    noise=True, mismatch=False)[0]
    counts = np.bincount(codes, minlength=CODES)
    if counts[0] == 0 or counts[-1] == 0:
        raise RecordError("the ramp did not reach both end codes, so the end codes' widths are unknown")
    result = code_density(codes, BITS, "ramp")
    title = (f"model at {parameters['corner']}, nominal die, noise on, ramp of {RAMP_SAMPLES} samples "
             f"over +/-{RAMP_OVERRANGE} full scale, seed {LINEARITY_SEED}")
    write_linearity(folder / LINEARITY_FILE, counts, result, title)
    figures = {
        "ramp_samples": RAMP_SAMPLES,
        "hits_per_code": float(counts[1:-1].mean()),
        "dnl_max_lsb": result["dnl_max"],
        "dnl_min_lsb": float(result["dnl"].min()),
        "inl_max_lsb": result["inl_max"],
        "missing_codes": len(result["missing"]),
    }
    notes = [f"missing codes {' '.join(map(str, result['missing']))}"] if result["missing"] else []
    return figures, notes


def spectra(parameters, folder, convert=model.convert):
    """Both coherent tones on the nominal die with noise on; figures named after their tone."""
    figures = {}
    for name, setting in TONES.items():
        vin = tone(setting["cycles"], setting["dbfs"], parameters["vref"])
        codes = convert(parameters, vin, folder / "model", dies=1, seed=setting["seed"],
                        noise=True, mismatch=False)[0]
        title = (f"model at {parameters['corner']}, nominal die, noise on, {setting['cycles']} cycles "
                 f"in {RECORD} samples at {setting['dbfs']:g} dBFS, seed {setting['seed']}")
        write_codes(folder / f"{name}_codes.txt", codes, title)
        found = sine_figures(codes, setting["cycles"])
        for key in SPECTRUM_FIGURES:
            if not math.isfinite(found[key]):
                raise RecordError(f"{name} tone: {key} is {found[key]}")
            figures[f"{name}_{key}"] = found[key]
        figures[f"{name}_frequency_mhz"] = tone_frequency(setting["cycles"]) / 1e6
    return figures, []


RECORDS = {"linearity": linearity, "spectrum": spectra}


def main(argv):
    if len(argv) != 1 or argv[0] not in RECORDS:
        print(__doc__, file=sys.stderr)
        return 2
    if "SIGNOFF_DIR" not in os.environ:
        print("records: SIGNOFF_DIR is not set; run through signoff sim", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    start = time.monotonic()
    try:
        parameters, _, seconds = blocks.signoff_parameters(folder)
        blocks_done = time.monotonic()
        figures, notes = RECORDS[argv[0]](parameters, folder)
    except (RuntimeError, OSError, ValueError) as fault:
        print(f"records: {fault}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    for note in notes:
        print(f"note: {note}")
    for name, value in seconds.items():
        print(f"time_{name}_s = {value:.1f}")
    print(f"time_blocks_s = {blocks_done - start:.1f}")
    print(f"time_model_s = {time.monotonic() - blocks_done:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
