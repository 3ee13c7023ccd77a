"""Model Monte Carlo bench: block runs at the corner, then the model's parameter file."""

import os
import sys
import time
from pathlib import Path

from betapipe import blocks

COMPARATOR_SAMPLES = 10
PARAMETER_FILE = "model_parameters.txt"


def parameter_text(parameters):
    lines = [f"# Betapipe model parameters at {parameters['corner']}, written by betapipe.model_mc from block runs"]
    for name in blocks.contract_names():
        value = parameters[name]
        lines.append(f"{name} {value}" if isinstance(value, str) else f"{name} {value:.9g}")
    return "\n".join(lines) + "\n"


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as missing:
        print(f"model_mc: environment not set by signoff ({missing})", file=sys.stderr)
        return 2

    start = time.monotonic()
    try:
        parameters, raw, seconds = blocks.block_parameters(folder / "blocks", header, netlist, vdd, temp_c, corner,
                                                           COMPARATOR_SAMPLES, noise=True)
        (folder / PARAMETER_FILE).write_text(parameter_text(parameters))
    except (blocks.BlockError, OSError, ValueError) as fault:
        print(f"model_mc: {fault}", file=sys.stderr)
        return 1

    for name in blocks.contract_names():
        value = parameters[name]
        print(f"{name} = {value}" if isinstance(value, str) else f"{name} = {value:.6g}")
    for name, value in raw.items():
        print(f"{name} = {value:.6g}")
    for name, value in seconds.items():
        print(f"time_{name}_s = {value:.1f}")
    print(f"time_blocks_s = {time.monotonic() - start:.1f}")
    print("note: the 200-die model conversion is not run yet, so yield_pct is not printed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
