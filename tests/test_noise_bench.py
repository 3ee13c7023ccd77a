import math

import numpy as np
import pytest

from betapipe import loops
from betapipe.noise import BOLTZMANN
from betapipe.noise_bench import (NoiseBenchError, capacitance_control, capacitance_lines, integrate_density,
                                  read_capacitance, read_spectrum, read_wiring, sampled_variance, sampling_caps,
                                  sparse_header)
from betapipe.noise import ktc_differential

KT = BOLTZMANN * 300.15

# A stand-in for the kit's MIM (2 fF/um2, no fringe) and a cell shaped like the MDAC: two units
# per side on the summing nodes at l = 10 k, plus caps that must not be counted.
CELL = """* stand-in cells
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c1 c0 c1 {2e-15*w*l}
.ends
.subckt mdac inp inn sump sumn outp outn cmo vssa k=1 ko=1
XC1P b1p sump sky130_fd_pr__cap_mim_m3_1 w=3 l={10*k}
XC2P sump b2p sky130_fd_pr__cap_mim_m3_1
+ w=3 l={10*k}
XC1N b1n sumn sky130_fd_pr__cap_mim_m3_1 w=3 l={10*k}
XC2N b2n sumn sky130_fd_pr__cap_mim_m3_1 w=3 l={10*k}
* not sampling caps
XCS outp cmo sky130_fd_pr__cap_mim_m3_1 w=2 l={5*ko}
XCD vssa vssa sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends mdac
"""


def spiceinit(folder):
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")


def test_rc_spectrum_integrates_to_kt_over_c():
    # 1 kohm and 1 pF: 4kTR / (1 + (f/fc)^2) integrates to kT/C
    fc = 1 / (2 * math.pi * 1e3 * 1e-12)
    freq = np.logspace(math.log10(fc) - 4, math.log10(fc) + 5, 9 * 40 + 1)
    density = np.sqrt(4 * KT * 1e3 / (1 + (freq / fc) ** 2))
    assert integrate_density(freq, density) == pytest.approx(KT / 1e-12, rel=2e-3)


def test_flat_density_gives_bandwidth_times_density():
    freq = np.logspace(3, 6, 3 * 100 + 1)
    assert integrate_density(freq, np.full_like(freq, 10e-9)) == pytest.approx(1e-16 * (1e6 - 1e3), rel=1e-3)


def test_ngspice_rc_noise_is_kt_over_c(tmp_path):
    spiceinit(tmp_path)
    deck = ("rc noise\nV1 a 0 DC 0 AC 1\nR1 a b 1k\nC1 b 0 1p\n.control\nset noaskquit\n"
            "noise v(b) V1 dec 20 1k 1e13\nsetplot noise1\nwrdata rc.txt onoise_spectrum\n.endc\n.end\n")
    loops.run_ngspice(deck, tmp_path, "rc")
    freq, density = read_spectrum(tmp_path / "rc.txt")
    assert integrate_density(freq, density) == pytest.approx(BOLTZMANN * 300.15 / 1e-12, rel=0.01)


def test_sampling_caps_are_those_on_the_summing_nodes():
    params, sides, wiring = sampling_caps(CELL, "mdac")
    assert params == "k=1 ko=1"
    assert [name for name, _, _ in sides["sump"]] == ["XC1P", "XC2P"]
    assert [name for name, _, _ in sides["sumn"]] == ["XC1N", "XC2N"]
    assert sides["sump"][1] == ("XC2P", "b2p", "w=3 l={10*k}")
    assert wiring == {"sump": [], "sumn": []}


def test_plain_capacitors_on_a_summing_node_are_its_wiring():
    text = CELL.replace("* not sampling caps", "C1 sump 0 10f\nC2 b1n sumn 4.5e-15\nC3 outp 0 3f")
    _, _, wiring = sampling_caps(text, "mdac")
    assert wiring == {"sump": [("C1", "0", "10f")], "sumn": [("C2", "b1n", "4.5e-15")]}


def test_wiring_adds_its_share_to_the_sampled_noise():
    # kT (Cs + Cp) / Cs^2: 400 fF sampling with 40 fF of wiring reads 10 % more variance
    assert sampled_variance(400e-15, 40e-15, 27) == pytest.approx(1.1 * ktc_differential(400e-15, 27), rel=1e-12)
    assert read_wiring({"cwire1p": 3e-14, "cwire1n": 4e-14}, {"1": ("mdac1", {})})["1"] == pytest.approx(4e-14)
    assert read_wiring({"cwire1p": 0.0, "cwire1n": 0.0}, {"1": ("mdac1", {})})["1"] == 0.0
    with pytest.raises(NoiseBenchError, match="wiring capacitance was not measured"):
        read_wiring({"cwire1p": 3e-14}, {"1": ("mdac1", {})})


def test_ngspice_reads_the_cell_capacitance_at_its_k(tmp_path):
    # at k = 0.5 each unit is 2 fF x 3 um x 5 um = 30 fF, two per side
    spiceinit(tmp_path)
    (tmp_path / "cells.sp").write_text(CELL)
    cells = {"2": ("mdac", {"k": 0.5, "ko": 0.4})}
    deck = "\n".join(["capacitance", ".include cells.sp"] + capacitance_lines(CELL, cells)
                     + [".control", "set noaskquit", capacitance_control(cells), ".endc", ".end", ""])
    log = loops.run_ngspice(deck, tmp_path, "caps")
    values = loops.printed(log)
    assert read_capacitance(values, cells)["2"] == pytest.approx(60e-15, rel=1e-6)
    assert read_wiring(values, cells)["2"] == pytest.approx(0.0, abs=1e-20)


def test_ngspice_reads_the_wiring_on_each_summing_node(tmp_path):
    spiceinit(tmp_path)
    text = CELL.replace("* not sampling caps", "Cw1 sump 0 10f\nCw2 b1n sumn 4e-15\nCw3 sumn 0 8e-15")
    (tmp_path / "cells.sp").write_text(text)
    cells = {"1": ("mdac", {"k": 1, "ko": 1})}
    deck = "\n".join(["capacitance", ".include cells.sp"] + capacitance_lines(text, cells)
                     + [".control", "set noaskquit", capacitance_control(cells), ".endc", ".end", ""])
    values = loops.printed(loops.run_ngspice(deck, tmp_path, "wires"))
    assert values["cwire1p"] == pytest.approx(10e-15, rel=1e-6)
    assert values["cwire1n"] == pytest.approx(12e-15, rel=1e-6)
    assert read_wiring(values, cells)["1"] == pytest.approx(12e-15, rel=1e-6)


@pytest.mark.parametrize("text, fault", [
    (CELL.replace(".subckt mdac ", ".subckt mdacx "), "not in the netlist"),
    (CELL.replace("sumn sky130", "sumx sky130"), "no sky130_fd_pr__cap_mim_m3_1 on sumn"),
    (CELL.replace(".ends mdac", ""), "no .ends"),
    (CELL + "\n.subckt mdac inp inn sump sumn k=1\nXC sump b sky130_fd_pr__cap_mim_m3_1 w=3 l=3\n"
     "XD sumn b sky130_fd_pr__cap_mim_m3_1 w=3 l=3\n.ends\n", "differing definitions"),
    (CELL.replace("* not sampling caps", "CX sump 0"), "not 'name node node value'"),
])
def test_garbled_netlists_fail(text, fault):
    with pytest.raises(NoiseBenchError, match=fault):
        sampling_caps(text, "mdac")


def test_missing_or_unequal_capacitance_fails():
    cells = {"1": ("mdac1", {})}
    with pytest.raises(NoiseBenchError, match="not measured"):
        read_capacitance({"csense1p": 4e-13}, cells)
    with pytest.raises(NoiseBenchError, match="sides differ"):
        read_capacitance({"csense1p": 4e-13, "csense1n": 3.8e-13}, cells)


@pytest.mark.parametrize("freq, density", [
    ([1e3], [1e-9]),
    ([1e3, 1e4, 1e4], [1e-9, 1e-9, 1e-9]),
    ([1e3, 1e4], [1e-9, float("nan")]),
    ([0.0, 1e4], [1e-9, 1e-9]),
    ([1e3, 1e4], [1e-9, -1e-9]),
])
def test_garbled_spectra_fail(freq, density):
    with pytest.raises(NoiseBenchError):
        integrate_density(freq, density)


def test_unreadable_spectrum_file_fails(tmp_path):
    with pytest.raises(NoiseBenchError):
        read_spectrum(tmp_path / "absent.txt")
    (tmp_path / "garbled.txt").write_text("frequency density\n1e3 oops\n")
    with pytest.raises(NoiseBenchError):
        read_spectrum(tmp_path / "garbled.txt")
    (tmp_path / "short.txt").write_text("1e3 1e-9\n1e4 1e-9\n")
    with pytest.raises(NoiseBenchError):
        read_spectrum(tmp_path / "short.txt")


def test_noise_decks_run_on_sparse_under_a_klu_header(tmp_path):
    spiceinit(tmp_path)
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1 reltol=1e-3 trtol=1 klu\n.temp 27\n")
    deck = f"solver\n.include {sparse_header(tmp_path, header)}\nR1 a 0 1k\nV1 a 0 DC 1\n.control\nop\n.endc\n.end\n"
    log = loops.run_ngspice(deck, tmp_path, "solver")
    assert "Using SPARSE 1.3 as Direct Linear Solver" in log
