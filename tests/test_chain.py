
import numpy as np
import pytest

from betapipe.chain import clock_edges, ideal_codes, read_waveforms, replay_lines, run_header, sampling_instants
from betapipe.rtl import replay


def ideal_stage_codes(x):
    """Codes b1..b6 and bf of an ideal pipeline for x in -1..1 of full scale."""
    codes, residue = [], x
    for _ in range(6):
        digit = 1 if residue > 0.25 else -1 if residue < -0.25 else 0
        codes.append(digit + 1)
        residue = 2 * residue - digit
    codes.append(int(np.clip(np.floor(2 * residue + 2), 0, 3)))
    return codes


def ideal_code(x):
    return int(np.clip(np.floor(128 * (x + 1)), 0, 255))


def test_ideal_codes_add_up_to_the_8_bit_code():
    for x in np.linspace(-0.999, 0.999, 2001):
        codes = ideal_stage_codes(x)
        assert sum(code << (6 - index) for index, code in enumerate(codes[:6])) + codes[6] == ideal_code(x)


def replay_from_samples(samples):
    """Replay lines with each stage's code standing as it would on the chip before each edge."""
    codes = [ideal_stage_codes(x) for x in samples]

    def held(sample):
        return codes[sample] if sample >= 0 else [1, 1, 1, 1, 1, 1, 0]

    lines = []
    for edge in range(len(samples) + 6):
        for kind in "rf":
            # sample number standing in stages 1..6 and the flash just before this edge
            ago = [1, 1, 2, 2, 3, 3, 4] if kind == "r" else [0, 1, 1, 2, 2, 3, 3]
            stage = [held(edge - back if edge - back < len(samples) else -1)[index] for index, back in enumerate(ago)]
            lines.append(kind + " " + " ".join(format(code, "02b") for code in stage))
    return lines


def test_rtl_aligns_and_adds_ideal_codes(tmp_path):
    # the replay holds reset through two rising edges, so the record starts at sample 4
    samples = np.concatenate([np.zeros(4), np.sin(2 * np.pi * 29 * np.arange(64) / 64 + 0.3) * 0.89])
    corrected = replay(replay_from_samples(samples), tmp_path)
    got = [corrected[index + 4][0] for index in range(4, 68)]
    assert got == [ideal_code(x) for x in samples[4:]]
    assert all(corrected[index + 4][1] for index in range(4, 68))


def test_edges_and_codes_are_read_before_each_edge(tmp_path):
    time = np.arange(0, 400e-9, 1e-9)
    clock = np.where((time % 100e-9) >= 50e-9, 1.8, 0.0)
    b1 = np.where(time > 52e-9, 1.8, 0.0)
    table = [time, clock] + [b1 if index == 0 else np.zeros_like(time) for index in range(14)]
    names = ["time", "v(clk)", "v(b1_1)", "v(b1_0)", "v(b2_1)", "v(b2_0)", "v(b3_1)", "v(b3_0)", "v(b4_1)", "v(b4_0)",
             "v(b5_1)", "v(b5_0)", "v(b6_1)", "v(b6_0)", "v(bf_1)", "v(bf_0)"]
    path = tmp_path / "codes.txt"
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6g}" for value in row) for row in zip(*table)))
    waves = read_waveforms(path)
    edges = clock_edges(waves["time"], waves["clk"], 0.9)
    assert [kind for _, kind in edges][:3] == ["r", "f", "r"]
    assert edges[0][0] == pytest.approx(49.5e-9, abs=1e-12)
    lines = replay_lines(waves, 1.8)
    assert lines[0].startswith("r 00") and lines[1].startswith("f 10")


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("time v(clk)\n0 0\n1e-9\n")
    with pytest.raises(ValueError):
        read_waveforms(path)


def sampling_record(falls, level):
    time = np.arange(0, 500e-9, 0.1e-9)
    ph1e = np.full_like(time, 1.8)
    for when in falls:
        ph1e[(time >= when) & (time < when + 40e-9)] = 0.0
    return {"time": time, "xdut.ph1e": ph1e, "inp_s": 0.8 + level(time) / 2, "inn_s": 0.8 - level(time) / 2}


def test_sampling_instants_follow_each_rising_edge():
    record = sampling_record([51.2e-9, 151.2e-9, 251.2e-9], lambda t: 0 * t)
    instants = sampling_instants([50e-9, 150e-9, 250e-9], record, 1.8)
    assert instants == pytest.approx([51.15e-9, 151.15e-9, 251.15e-9], abs=0.06e-9)


def test_sampling_instant_missing_fails():
    record = sampling_record([51.2e-9], lambda t: 0 * t)
    with pytest.raises(ValueError):
        sampling_instants([50e-9, 150e-9], record, 1.8)


def test_ideal_codes_of_known_levels():
    # a ramp of 1 V/us through 0.25 V at 250 ns: codes 192, 128 at 0 V and 253 at 0.49 V
    record = sampling_record([], lambda t: (t - 250e-9) * 1e6 + 0.25)
    codes = ideal_codes(record, np.array([250e-9, 0.0, 490e-9]))
    assert list(codes) == [192, 128, 253]
    record = sampling_record([], lambda t: -0.25 + 0 * t)
    assert list(ideal_codes(record, np.array([100e-9]))) == [64]


def test_header_is_the_deck_ahead_of_its_cells(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt\n.param MC_MM_SWITCH=0\n.temp 27\n.param vdd=1.8\n"
                                     ".include cells.spice\nxdut a b c betapipe\n.end\n")
    assert run_header(tmp_path) == ".param MC_MM_SWITCH=0\n.temp 27\n.param vdd=1.8\n"


def test_header_without_cells_line_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt\n.temp 27\nxdut a b c betapipe\n.end\n")
    with pytest.raises(ValueError):
        run_header(tmp_path)
