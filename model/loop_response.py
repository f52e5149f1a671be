# ----------------------------------------------------------------------------
# loop_response.py    Closed-loop response from reference phase modulation
# ----------------------------------------------------------------------------
"""Closed-loop response from reference phase modulation by a sum of small tones. The VCO's edge
displacement is the phase error plus the reference shift, and H(f) is the ratio of their complex amplitudes
at each tone."""

from pathlib import Path

import numpy as np

REF_PERIOD = 5e-9
TONE_BASE = 0.25e6
HARMONICS = (1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 14, 16, 18, 20, 22, 24, 28, 32, 36, 40, 48)
TONE_AMPLITUDE = 0.2e-12
SEED = 20


class ResponseError(ValueError):
    pass


# ---------------------------------------------------------------- stimulus

def tone_plan(base=TONE_BASE, harmonics=HARMONICS, amplitude=TONE_AMPLITUDE, seed=SEED):
    """(frequency, amplitude, phase) of each tone; fixed random phases keep the sum's peak low."""
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, len(harmonics))
    return [(base * harmonic, amplitude, float(phase)) for harmonic, phase in zip(harmonics, phases)]


def write_tones(path, plan):
    Path(path).write_text("".join(f"{f:.9e} {a:.6e} {p:.9f}\n" for f, a, p in plan))
    return Path(path)


# ---------------------------------------------------------------- trace

def read_trace(path, columns=6):
    """Rows of the bench's per-cycle trace: point, cycle, shift, error, vctrl, slips."""
    path = Path(path)
    if not path.is_file():
        raise ResponseError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != columns:
            raise ResponseError(f"{path} line {number}: {len(words)} columns, {columns} expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ResponseError(f"{path} line {number}: not a number") from None
    if not rows:
        raise ResponseError(f"{path}: empty trace")
    return np.array(rows)


def points(table):
    """Trace rows split by operating point: {index: (cycles, shift, error, vctrl, slips)}."""
    found = {}
    for index in np.unique(table[:, 0]).astype(int):
        rows = table[table[:, 0] == index]
        if np.any(np.diff(rows[:, 1]) != 1):
            raise ResponseError(f"point {index}: reference cycles are not consecutive")
        found[index] = rows[:, 1:].T
    return found


# ---------------------------------------------------------------- response

def amplitudes(cycles, signal, frequencies, period=REF_PERIOD):
    """Complex amplitude of each frequency in signal, by least squares on sines and cosines."""
    time = np.asarray(cycles, float) * period
    columns = []
    for f in frequencies:
        columns += [np.cos(2 * np.pi * f * time), np.sin(2 * np.pi * f * time)]
    matrix = np.column_stack(columns + [np.ones_like(time)])
    coefficients, *_ = np.linalg.lstsq(matrix, np.asarray(signal, float), rcond=None)
    return coefficients[0:-1:2] - 1j * coefficients[1:-1:2]


def response(cycles, shift, error, frequencies, period=REF_PERIOD):
    """H(f) = VCO edge displacement / reference displacement at each tone."""
    cycles = np.asarray(cycles, float)
    span = (cycles[-1] - cycles[0] + 1) * period
    lowest = min(frequencies)
    if span * lowest < 0.999:
        raise ResponseError(f"the window of {span * 1e6:.2f} us holds less than one period of {lowest / 1e6:.3g} MHz")
    reference = amplitudes(cycles, shift, frequencies, period)
    if np.any(np.abs(reference) <= 0):
        raise ResponseError("a tone is missing from the reference shift")
    vco = amplitudes(cycles, np.asarray(error, float) + np.asarray(shift, float), frequencies, period)
    return vco / reference


def peaking(frequencies, magnitude_db):
    """Largest |H| in dB; a parabola in log f through the top three points refines an inner maximum."""
    frequencies, magnitude_db = np.asarray(frequencies, float), np.asarray(magnitude_db, float)
    top = int(np.argmax(magnitude_db))
    if 0 < top < frequencies.size - 1:
        x = np.log(frequencies[top - 1:top + 2])
        y = magnitude_db[top - 1:top + 2]
        a, b, c = np.polyfit(x, y, 2)
        if a < 0:
            vertex = -b / (2 * a)
            if x[0] <= vertex <= x[2]:
                return float(max(magnitude_db[top], c - b * b / (4 * a)))
    return float(magnitude_db[top])


def bandwidth(frequencies, magnitude_db, level=-3.0):
    """Frequency at which |H| in dB falls through level after its peak, interpolated in log f."""
    frequencies, magnitude_db = np.asarray(frequencies, float), np.asarray(magnitude_db, float)
    order = np.argsort(frequencies)
    frequencies, magnitude_db = frequencies[order], magnitude_db[order]
    top = int(np.argmax(magnitude_db))
    below = np.nonzero(magnitude_db[top:] < level)[0]
    if below.size == 0:
        raise ResponseError(f"|H| stays above {level} dB up to {frequencies[-1] / 1e6:.3g} MHz")
    k = top + below[0]
    if k == 0:
        raise ResponseError(f"|H| is below {level} dB at the lowest tone")
    x0, x1 = np.log(frequencies[k - 1]), np.log(frequencies[k])
    y0, y1 = magnitude_db[k - 1], magnitude_db[k]
    return float(np.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0)))


def figures(cycles, shift, error, plan, period=REF_PERIOD):
    """Bandwidth (Hz), peaking (dB) and |H| at the lowest tone (dB) of one operating point."""
    frequencies = [f for f, _, _ in plan]
    h = response(cycles, shift, error, frequencies, period)
    magnitude_db = 20 * np.log10(np.abs(h))
    return {"bandwidth_hz": bandwidth(frequencies, magnitude_db), "peaking_db": peaking(frequencies, magnitude_db),
            "low_db": float(magnitude_db[int(np.argmin(frequencies))]), "h": h, "frequencies": frequencies}


# ---------------------------------------------------------------- worst of several

def worst(values, larger_is_worse=True):
    """The worst value of a list; any missing or non-finite value is an error, never a pass."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise ResponseError(f"cannot take the worst of {values}")
    return max(values) if larger_is_worse else min(values)
