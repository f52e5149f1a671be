#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vco_figures.py    VCO bench figures from the operating-point table
# ----------------------------------------------------------------------------
"""Reads vco_points.txt (code vctrl dac f_hz amp_v idd_a) and prints the VCO bench figures."""

import math
import os
import sys
from pathlib import Path

COLUMNS = ["code", "vctrl", "dac", "f_hz", "amp_v", "idd_a"]
CODES = range(32)
HOLD = (0.25, 0.95)
WINDOW = (0.40, 0.80)
KVCO_CODE = 16
KVCO_POINTS = (0.25, 0.40, 0.80, 0.95)
MID_DAC = 32
MID_VCTRL = 0.60

# Window loss: two comparator offsets of 15 mV and a helper residual of 20 mV
WINDOW_LOSS = 2 * 0.015 + 0.020


class PointsError(ValueError):
    pass


def read_points(path):
    """The table as {(code, vctrl, dac): (f_hz, amp_v, idd_a)}. A missing file or a garbled line raises."""
    path = Path(path)
    if not path.is_file():
        raise PointsError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != COLUMNS:
        raise PointsError(f"{path}: header is not '{' '.join(COLUMNS)}'")
    points = {}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(COLUMNS):
            raise PointsError(f"{path}:{number}: {len(words)} columns, expected {len(COLUMNS)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise PointsError(f"{path}:{number}: not a number in {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in values):
            raise PointsError(f"{path}:{number}: value is not finite")
        code, vctrl, dac, f_hz, amp_v, idd_a = values
        if f_hz <= 0:
            raise PointsError(f"{path}:{number}: no oscillation (f_hz = {f_hz})")
        points[(int(round(code)), round(vctrl, 3), int(round(dac)))] = (f_hz, amp_v, idd_a)
    return points


def frequency(points, code, vctrl, dac=MID_DAC):
    key = (code, round(vctrl, 3), dac)
    if key not in points:
        raise PointsError(f"point code={code} vctrl={vctrl} dac={dac} is missing")
    return points[key][0]


def overlap_pct(low_a, high_a, low_b, high_b):
    """Overlap of two spans as a share of the smaller one, in per cent."""
    smaller = min(high_a - low_a, high_b - low_b)
    if smaller <= 0:
        raise PointsError("a code's span is not positive: frequency does not rise with vctrl")
    shared = min(high_a, high_b) - max(low_a, low_b)
    return 100.0 * max(shared, 0.0) / smaller


def slope(points, code, low, high, dac=MID_DAC):
    return (frequency(points, code, high, dac) - frequency(points, code, low, dac)) / (high - low)


def kvco_at(points, vctrl, code=KVCO_CODE):
    """Local Kvco in Hz/V from the nearest measured neighbours of vctrl at one code."""
    available = sorted(v for (c, v, d) in points if c == code and d == MID_DAC)
    if vctrl not in available:
        raise PointsError(f"Kvco point code={code} vctrl={vctrl} is missing")
    index = available.index(vctrl)
    low = available[max(index - 1, 0)]
    high = available[min(index + 1, len(available) - 1)]
    if low == high:
        raise PointsError(f"no neighbour for Kvco at vctrl={vctrl}")
    return slope(points, code, low, high)


def figures(points):
    """Every figure of the VCO bench, in the units it prints."""
    spans = {code: (frequency(points, code, HOLD[0]), frequency(points, code, HOLD[1])) for code in CODES}
    result = {
        "f_low_ghz": min(low for low, high in spans.values()) / 1e9,
        "f_high_ghz": max(high for low, high in spans.values()) / 1e9,
        "overlap_min_pct": min(overlap_pct(*spans[code], *spans[code + 1]) for code in CODES[:-1]),
    }

    # DAC step from the chord between measured DAC codes
    dacs = sorted(d for (c, v, d) in points if c == KVCO_CODE and v == MID_VCTRL)
    if len(dacs) < 2:
        raise PointsError("fewer than two DAC points")
    steps = [abs(frequency(points, KVCO_CODE, MID_VCTRL, b) - frequency(points, KVCO_CODE, MID_VCTRL, a)) / (b - a)
             for a, b in zip(dacs, dacs[1:])]
    result["dac_step_mhz"] = max(steps) / 1e6

    # Kvco at the hold and window ends, mid code
    for vctrl in KVCO_POINTS:
        result[f"kvco_{round(vctrl * 100):03d}_mhz_per_v"] = kvco_at(points, vctrl) / 1e6

    # Window Kvco of every code, and coverage of each adjacent step
    window = {code: slope(points, code, *WINDOW) for code in CODES}
    result["kvco_window_min_mhz_per_v"] = min(window.values()) / 1e6
    result["kvco_window_max_mhz_per_v"] = max(window.values()) / 1e6
    ratios, code_steps = [], []
    for code in CODES[:-1]:
        step = max(frequency(points, code, v) - frequency(points, code + 1, v) for v in WINDOW)
        if step <= 0:
            raise PointsError(f"code {code + 1} is not below code {code}")
        code_steps.append(step)
        ratios.append(min(window[code], window[code + 1]) * (WINDOW[1] - WINDOW[0] - WINDOW_LOSS) / step)
    result["code_step_max_mhz"] = max(code_steps) / 1e6
    result["window_ratio_min"] = min(ratios)

    f_mid, amp_v, idd_a = points.get((KVCO_CODE, MID_VCTRL, MID_DAC), (None, None, None))
    if f_mid is None:
        raise PointsError(f"mid point code={KVCO_CODE} vctrl={MID_VCTRL} dac={MID_DAC} is missing")
    result["amplitude_v"] = amp_v
    result["current_ma"] = idd_a * 1e3
    return result


def main(argv):
    name = argv[1] if len(argv) > 1 else "vco_points.txt"
    path = Path(os.environ.get("SIGNOFF_DIR", "."), name)
    try:
        values = figures(read_points(path))
    except PointsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
