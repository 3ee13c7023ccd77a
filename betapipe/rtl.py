"""The correction RTL in Icarus, replaying stage codes recorded from a transistor run."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "betapipe_correct.sv", ROOT / "rtl" / "replay_tb.sv"]


def replay(lines, folder):
    """Corrected (d, valid) after each rising edge, for replay lines 'r|f b1 .. b6 bf'."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise RuntimeError(f"{tool} is not on PATH")
    folder = Path(folder)
    codes, out, binary = folder / "replay_codes.txt", folder / "replay_out.txt", folder / "replay.vvp"
    codes.write_text("\n".join(lines) + "\n")
    out.unlink(missing_ok=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)], check=True)
    subprocess.run(["vvp", "-n", str(binary), f"+codes={codes}", f"+out={out}"], check=True,
                   stdout=subprocess.DEVNULL)
    results = []
    for number, line in enumerate(out.read_text().split("\n"), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2 or not all(word.isdigit() for word in words):
            raise RuntimeError(f"{out}:{number}: '{line}' is not 'd valid'")
        results.append((int(words[0]), int(words[1])))
    if not results:
        raise RuntimeError(f"the replay wrote nothing to {out}")
    return results
