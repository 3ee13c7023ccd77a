import pytest

from betapipe.netlist import gate_loads, project_subcircuits, read_deck

PHASES = ["ph1", "ph1b", "ph1e", "ph1eb", "ph2", "ph2b", "ph2e", "ph2eb"]


def test_clockgen_bench_loads_each_phase_as_the_chain_does():
    chain_widths, chain_caps = gate_loads(project_subcircuits(), "betapipe", PHASES, skip={"clockgen"})
    bench = read_deck("benches/clockgen_timing.sp", "bench")
    bench_widths, bench_caps = gate_loads(bench, "bench", PHASES, skip={"clockgen"})
    for phase in PHASES:
        assert set(bench_widths[phase]) == set(chain_widths[phase]), phase
        for device, width in chain_widths[phase].items():
            assert bench_widths[phase][device] == pytest.approx(width, rel=0.01), (phase, device)
        assert bench_caps[phase] == pytest.approx(chain_caps[phase], rel=0.01), phase
