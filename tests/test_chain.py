
import numpy as np
import pytest

from betapipe.chain import (clock_edges, code_fit, ideal_codes, read_waveforms, replay_lines, run_header,
                            sampling_instants)
from betapipe.spectrum import sine_figures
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


def test_sampling_instant_just_ahead_of_the_clock_midpoint():
    # ff_cold on the chain: ph1e fell at 650.49 ns and clk crossed vdd/2 at 650.50 ns
    record = sampling_record([49.99e-9, 149.5e-9, 251.2e-9], lambda t: 0 * t)
    instants = sampling_instants([50e-9, 150e-9, 250e-9], record, 1.8)
    assert instants == pytest.approx([49.95e-9, 149.45e-9, 251.15e-9], abs=0.06e-9)


def test_sampling_instant_long_before_the_edge_is_not_taken():
    # a fall 2 ns ahead belongs to no edge, and one 40 ns late is past the window
    with pytest.raises(ValueError):
        sampling_instants([50e-9], sampling_record([48e-9], lambda t: 0 * t), 1.8)
    with pytest.raises(ValueError):
        sampling_instants([50e-9], sampling_record([90e-9], lambda t: 0 * t), 1.8)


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


def tone_record(amplitude=0.445):
    """The chain's tone, 29 cycles in 64 samples of 10 MHz, on a 0.1 ns grid."""
    time = np.arange(0, 7.4e-6, 0.1e-9)
    level = amplitude * np.sin(2 * np.pi * 29 / 64 * 10e6 * time + 0.3)
    return {"time": time, "xdut.ph1e": np.zeros_like(time), "inp_s": 0.8 + level / 2, "inn_s": 0.8 - level / 2}


TONE_INSTANTS = 651.2e-9 + np.arange(64) * 100e-9


def test_fit_finds_an_ideal_quantizers_delay():
    record = tone_record()
    codes = ideal_codes(record, TONE_INSTANTS - 2.5e-9)
    fit = code_fit(codes, record, TONE_INSTANTS)
    assert fit["delay"] == pytest.approx(2.5e-9, abs=0.05e-9)
    assert fit["gain"] == pytest.approx(1.0, abs=0.01)
    assert fit["offset"] == pytest.approx(-0.5, abs=0.1)
    assert 0.25 < fit["residual_lsb"] < 0.31

    # the ideal reference at the fitted instants is the record itself
    again = ideal_codes(record, TONE_INSTANTS - fit["delay"])
    assert np.sum(again != codes) <= 2
    assert sine_figures(again, 29)["sndr_db"] == pytest.approx(sine_figures(codes, 29)["sndr_db"], abs=0.3)


def test_fit_tells_a_late_sample_from_an_early_one():
    record = tone_record()
    fit = code_fit(ideal_codes(record, TONE_INSTANTS + 1.0e-9), record, TONE_INSTANTS)
    assert fit["delay"] == pytest.approx(-1.0e-9, abs=0.05e-9)


def test_fit_reads_a_gain_error_and_a_swapped_sign():
    record = tone_record()
    level = np.interp(TONE_INSTANTS - 0.4e-9, record["time"], record["inp_s"] - record["inn_s"])
    units = 128 * (level / 0.5 + 1)
    fit = code_fit(np.floor(0.9 * (units - 128) + 128), record, TONE_INSTANTS)
    assert fit["gain"] == pytest.approx(0.9, abs=0.005)
    assert fit["delay"] == pytest.approx(0.4e-9, abs=0.05e-9)
    assert 0.25 < fit["residual_lsb"] < 0.31
    swapped = code_fit(255 - np.floor(units), record, TONE_INSTANTS)
    assert swapped["gain"] == pytest.approx(-1.0, abs=0.01)
    assert swapped["delay"] == pytest.approx(0.4e-9, abs=0.05e-9)


def test_fit_residual_sees_analog_loss():
    # 1 LSB rms of noise ahead of the quantizer leaves about sqrt(1 + 1/12) = 1.04 LSB
    record = tone_record()
    level = np.interp(TONE_INSTANTS, record["time"], record["inp_s"] - record["inn_s"])
    noise = np.random.default_rng(7).normal(0, 1, TONE_INSTANTS.size)
    codes = np.clip(np.floor(128 * (level / 0.5 + 1) + noise), 0, 255)
    assert 0.85 < code_fit(codes, record, TONE_INSTANTS)["residual_lsb"] < 1.25


@pytest.mark.parametrize("garble", ["nan", "short", "range", "fraction", "constant", "uncovered"])
def test_fit_of_a_garbled_record_fails(garble):
    record = tone_record()
    instants = TONE_INSTANTS
    codes = ideal_codes(record, instants).astype(float)
    if garble == "nan":
        codes[10] = np.nan
    elif garble == "short":
        codes = codes[:-1]
    elif garble == "range":
        codes[3] = 256
    elif garble == "fraction":
        codes[3] += 0.5
    elif garble == "constant":
        codes[:] = 128
    else:
        instants = instants + 7e-6
    with pytest.raises(ValueError):
        code_fit(codes, record, instants)


def test_fit_of_a_still_source_fails():
    record = tone_record(amplitude=0.0)
    codes = np.arange(64) % 256
    with pytest.raises(ValueError):
        code_fit(codes, record, TONE_INSTANTS)
