"""SNDR, SFDR and ENOB of a coherently sampled sine."""

import math

import numpy as np


def _check_record(codes, cycles):
    record = np.asarray(codes, dtype=float)
    if record.ndim != 1 or record.size < 8:
        raise ValueError("a record needs at least 8 samples in one dimension")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds a value that is not a finite number")
    if not 0 < cycles < record.size / 2 or cycles != int(cycles):
        raise ValueError(f"{cycles} cycles can't be coherent in {record.size} samples")
    if math.gcd(int(cycles), record.size) != 1:
        raise ValueError(f"{cycles} cycles in {record.size} samples repeat the same codes; use co-prime counts")
    return record


def spectrum(codes, cycles):
    """One-sided power of each bin, DC included, with no window (the record is coherent)."""
    record = _check_record(codes, cycles)
    bins = np.fft.rfft(record - record.mean()) / record.size
    power = np.abs(bins) ** 2
    power[1:-1] *= 2
    return power


def sine_figures(codes, cycles, harmonics=5):
    """Figures of a coherent sine record: SNDR, SFDR, THD and ENOB in dB and bits."""
    power = spectrum(codes, cycles)
    count = (len(power) - 1) * 2
    signal = power[cycles]
    rest = power.copy()
    rest[0] = 0
    rest[cycles] = 0
    noise_and_distortion = rest.sum()
    if signal <= 0:
        raise ValueError("the record holds no signal at the stated frequency")
    if noise_and_distortion <= 0:
        raise ValueError("the record is a perfect sine, so SNDR is unbounded")

    aliased = []
    for order in range(2, harmonics + 1):
        place = (order * cycles) % count
        aliased.append(min(place, count - place))
    distortion = sum(power[place] for place in set(aliased) if place not in (0, cycles))

    sndr = 10 * math.log10(signal / noise_and_distortion)
    return {
        "sndr_db": sndr,
        "sfdr_db": 10 * math.log10(signal / rest.max()),
        "thd_db": 10 * math.log10(distortion / signal) if distortion > 0 else -math.inf,
        "enob": (sndr - 1.76) / 6.02,
        "signal_dbfs": 10 * math.log10(2 * signal / 128 ** 2),
    }
