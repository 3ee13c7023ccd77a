"""DNL, INL and missing codes from a code-density histogram."""

import numpy as np


def _histogram(codes, bits):
    record = np.asarray(codes)
    if record.ndim != 1 or record.size == 0:
        raise ValueError("a histogram needs a one-dimensional record of codes")
    if not np.issubdtype(record.dtype, np.integer):
        if not np.all(np.isfinite(record)) or np.any(record != np.round(record)):
            raise ValueError("codes must be whole numbers")
        record = record.astype(int)
    if record.min() < 0 or record.max() >= 2 ** bits:
        raise ValueError(f"a code lies outside 0 to {2 ** bits - 1}")
    return np.bincount(record, minlength=2 ** bits)


def ideal_sine_density(bits, amplitude, offset=0.0):
    """Expected share of each code for a sine of the given amplitude and offset, in LSB about mid-scale."""
    edges = np.arange(1, 2 ** bits) - 2 ** (bits - 1) - offset
    clipped = np.clip(edges / amplitude, -1, 1)
    cumulative = np.concatenate([[0.0], 0.5 + np.arcsin(clipped) / np.pi, [1.0]])
    return np.diff(cumulative)


def code_density(codes, bits=8, stimulus="ramp"):
    """DNL and INL in LSB for the inner codes, and the inner codes that never came.

    A ramp should overrange both ends. For a sine, amplitude and offset are estimated from the end
    codes' counts, as the usual sine-histogram method does.
    """
    counts = _histogram(codes, bits).astype(float)
    total = counts.sum()
    inner = slice(1, 2 ** bits - 1)
    if stimulus == "ramp":
        expected = np.full(2 ** bits, counts[inner].mean())
    elif stimulus == "sine":
        low = np.cos(np.pi * counts[0] / total)
        high = np.cos(np.pi * counts[-1] / total)
        half = 2 ** (bits - 1) - 1
        amplitude = 2 * half / (low + high)
        offset = half * (high - low) / (high + low)
        expected = ideal_sine_density(bits, amplitude, offset) * total
    else:
        raise ValueError(f"stimulus is ramp or sine, not {stimulus!r}")
    if np.any(expected[inner] <= 0):
        raise ValueError("the stimulus does not reach every inner code")
    dnl = counts[inner] / expected[inner] - 1
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    missing = [int(code) for code in np.flatnonzero(counts[inner] == 0) + 1]
    return {"dnl": dnl, "inl": inl, "missing": missing,
            "dnl_max": float(np.max(np.abs(dnl))), "inl_max": float(np.max(np.abs(inl)))}
