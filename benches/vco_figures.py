#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vco_figures.py    VCO bench figures from its runs and schedule
# ----------------------------------------------------------------------------
"""Reads the VCO bench's schedule (vco_schedule.txt), window thresholds (vco_thresholds.txt), amplitude
calibration (vco_amp_cal.txt), run files and CPU seconds (vco_cpu.txt) from $SIGNOFF_DIR and prints the VCO bench
figures. Any reading that is missing,
too short, below the amplitude floor, still growing or decaying, or unsettled fails the bench, and so does a hold
reading that did not run with the real readers or another reading that did."""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import rawfile  # noqa: E402

COLUMNS = ["kind", "run", "code", "vctrl", "dac", "amp", "start", "stop", "windows", "cycles"]
KINDS = ("band", "hold", "settle", "kvco", "dac", "amp")
# Readings on the VCO alone, with the readers as their admittance
LIGHT_KINDS = ("band", "settle", "kvco", "dac", "amp")
BANDS = range(32)
HOLD = (0.25, 0.95)
KVCO_CODE = 16
KVCO_POINTS = (0.25, 0.40, 0.80, 0.95)
DAC_BANDS = (0, 16, 31)
MID_DAC = 32
AMP_CODES = range(16)

# The run's last time point may fall a rounding short of its stop time
END_SLACK = 1e-12

AMPLITUDE_FLOOR = 0.3
GROWTH_LIMIT = 0.02
DECAY_LIMIT = 0.05
HOLD_DRIFT_HZ = 0.15e6
BAND_SETTLE_HZ = 3e6

# Window loss: two comparator offsets of 15 mV and a helper residual of 20 mV
WINDOW_LOSS = 2 * 0.015 + 0.020


class PointsError(ValueError):
    pass


@dataclass
class Reading:
    kind: str
    run: str
    code: int
    vctrl: float
    dac: int
    amp: int
    start: float
    stop: float
    windows: int
    cycles: int
    frequencies: tuple = ()
    amplitude: float = 0.0
    current: float = 0.0

    @property
    def frequency(self):
        return self.frequencies[-1]


# ---------------------------------------------------------------- inputs

def read_schedule(path):
    """Readings in the order the bench ran them. A missing file or a garbled line raises."""
    path = Path(path)
    if not path.is_file():
        raise PointsError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != COLUMNS:
        raise PointsError(f"{path}: header is not '{' '.join(COLUMNS)}'")
    readings = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(COLUMNS):
            raise PointsError(f"{path}:{number}: {len(words)} columns, expected {len(COLUMNS)}")
        if words[0] not in KINDS:
            raise PointsError(f"{path}:{number}: unknown kind '{words[0]}'")
        try:
            code, dac, amp, windows, cycles = (int(words[i]) for i in (2, 4, 5, 8, 9))
            vctrl, start, stop = (float(words[i]) for i in (3, 6, 7))
        except ValueError:
            raise PointsError(f"{path}:{number}: not a number in {' '.join(words)}") from None
        if not (math.isfinite(start) and math.isfinite(stop) and 0 <= start < stop):
            raise PointsError(f"{path}:{number}: window {start} to {stop} is not a time span")
        if windows < 1 or cycles < 1:
            raise PointsError(f"{path}:{number}: a reading needs at least one window of one cycle")
        readings.append(Reading(words[0], words[1], code, round(vctrl, 3), dac, amp, start, stop, windows, cycles))
    if not readings:
        raise PointsError(f"{path}: no readings")
    return readings


def read_values(path, names):
    """NAME = NUMBER lines of a small text file, each name exactly once."""
    path = Path(path)
    if not path.is_file():
        raise PointsError(f"{path}: no such file")
    text = path.read_text()
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*(?:\([^)]*\))?\s*=\s*(\S+)", text, re.M)
        if len(found) != 1:
            raise PointsError(f"{path}: {len(found)} values of '{name}', expected one")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise PointsError(f"{path}: '{name}' is not a number") from None
        if not math.isfinite(values[name]):
            raise PointsError(f"{path}: '{name}' is not finite")
    return values


def read_calibration(path):
    """Trials of the amplitude calibration as (code, amplitude) in run order, and the code it left."""
    path = Path(path)
    if not path.is_file():
        raise PointsError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["trial", "code", "amplitude"]:
        raise PointsError(f"{path}: header is not 'trial code amplitude'")
    trials, final = [], None
    for number, words in enumerate(lines[1:], start=2):
        try:
            if words[0] == "final" and len(words) == 2 and final is None:
                final = int(words[1])
                code = final
            elif len(words) == 3 and final is None and int(words[0]) == len(trials) + 1:
                code, amplitude = int(words[1]), float(words[2])
                if not math.isfinite(amplitude) or amplitude < 0:
                    raise ValueError
                trials.append((code, amplitude))
            else:
                raise ValueError
        except ValueError:
            raise PointsError(f"{path}:{number}: cannot read '{' '.join(words)}'") from None
        if code not in AMP_CODES:
            raise PointsError(f"{path}:{number}: amp code {code} is outside 0 to {AMP_CODES[-1]}")
    if not trials or final is None:
        raise PointsError(f"{path}: the calibration needs its trials and a final code")
    return trials, final


def calibrated_code(readings, final):
    """The amp code of every reading but the amplitude steps, which must be the calibration's own."""
    codes = sorted({r.amp for r in readings if r.kind != "amp"})
    if codes != [final]:
        raise PointsError(f"readings ran at amp codes {codes}, the calibration left {final}")
    return final


# ---------------------------------------------------------------- one reading

def rising_crossings(time, value):
    """Times at which value rises through zero, linearly interpolated."""
    before, after = value[:-1], value[1:]
    hits = np.nonzero((before < 0) & (after >= 0))[0]
    share = before[hits] / (before[hits] - after[hits])
    return time[hits] + share * (time[hits + 1] - time[hits])


def measure(reading, time, tank, current):
    """Fills in the window frequencies, the amplitude and the mean supply current of one reading; a reading that
    is too short, below the amplitude floor, growing or decaying raises."""
    label = f"{reading.kind} code {reading.code} vctrl {reading.vctrl} dac {reading.dac} amp {reading.amp}"
    if time[0] > reading.start or time[-1] < reading.stop - END_SLACK:
        raise PointsError(f"{label}: the run does not cover {reading.start:.4g} to {reading.stop:.4g} s")
    inside = (time >= reading.start) & (time <= reading.stop)
    crossings = rising_crossings(time[inside], tank[inside])
    count = reading.windows * reading.cycles
    if crossings.size < count + 1:
        raise PointsError(f"{label}: {max(crossings.size - 1, 0)} whole cycles in the reading, {count} needed")
    edges = crossings[:count + 1]
    bounds = edges[::reading.cycles]
    frequencies = tuple(reading.cycles / (b - a) for a, b in zip(bounds[:-1], bounds[1:]))

    peaks = []
    for a, b in zip(edges[:-1], edges[1:]):
        cycle = tank[(time >= a) & (time <= b)]
        if cycle.size < 2:
            raise PointsError(f"{label}: a cycle holds fewer than two time points")
        peaks.append((cycle.max() - cycle.min()) / 2)
    first, last = peaks[0], peaks[-1]
    if min(peaks) < AMPLITUDE_FLOOR:
        raise PointsError(f"{label}: amplitude {min(peaks):.3f} V is below the {AMPLITUDE_FLOOR} V floor")
    if last > first * (1 + GROWTH_LIMIT):
        raise PointsError(f"{label}: amplitude still growing ({first:.3f} to {last:.3f} V)")
    if last < first * (1 - DECAY_LIMIT):
        raise PointsError(f"{label}: amplitude decaying ({first:.3f} to {last:.3f} V)")

    span = (time >= edges[0]) & (time <= edges[-1])
    reading.frequencies = frequencies
    reading.amplitude = float(np.mean(peaks))
    reading.current = float(-np.trapezoid(current[span], time[span]) / (time[span][-1] - time[span][0]))
    return reading


def measure_all(readings, folder):
    runs = {}
    for reading in readings:
        if reading.run not in runs:
            try:
                vectors = rawfile.read(Path(folder, reading.run))
            except rawfile.RawFileError as error:
                raise PointsError(str(error)) from None
            names = ("time", "v(tkp)", "v(tkn)", "i(vvco)") + (("i(vbias)",) if reading.kind in LIGHT_KINDS else ())
            missing = [name for name in names if name not in vectors]
            if missing:
                raise PointsError(f"{reading.run}: no vector {', '.join(missing)}")
            if reading.kind == "hold" and "i(vbias)" in vectors:
                raise PointsError(f"{reading.run}: a hold reading ran without the real loads")
            runs[reading.run] = (vectors["time"], vectors["v(tkp)"] - vectors["v(tkn)"], vectors["i(vvco)"])
        measure(reading, *runs[reading.run])
    return readings


# ---------------------------------------------------------------- figures

def table(readings, kind):
    """{(code, vctrl, dac, amp): reading}; a point read twice raises."""
    points = {}
    for reading in readings:
        if reading.kind == kind:
            key = (reading.code, reading.vctrl, reading.dac, reading.amp)
            if key in points:
                raise PointsError(f"{kind} point {key} is read twice")
            points[key] = reading
    return points


def band_frequency(bands, code, vctrl):
    found = [r for (c, v, d, a), r in bands.items() if c == code and v == round(vctrl, 3)]
    if len(found) != 1:
        raise PointsError(f"band point code={code} vctrl={vctrl} is missing")
    return found[0].frequency


def overlap_pct(low_a, high_a, low_b, high_b):
    """Overlap of two spans as a share of the smaller one, in per cent."""
    smaller = min(high_a - low_a, high_b - low_b)
    if smaller <= 0:
        raise PointsError("a code's span is not positive: frequency does not rise with vctrl")
    shared = min(high_a, high_b) - max(low_a, low_b)
    return 100.0 * max(shared, 0.0) / smaller


def settled(reading):
    """A held reading's frequency, once its windows agree to within the drift allowed."""
    drift = reading.frequencies[-1] - reading.frequencies[0]
    if abs(drift) > HOLD_DRIFT_HZ:
        raise PointsError(f"hold code {reading.code} vctrl {reading.vctrl}: frequency still moving "
                          f"({drift / 1e6:.3f} MHz across the reading)")
    return reading.frequency


def local_slope(points, vctrl):
    """Hz/V at vctrl from its nearest measured neighbours."""
    available = sorted(points)
    if vctrl not in available:
        raise PointsError(f"Kvco point vctrl={vctrl} is missing")
    index = available.index(vctrl)
    low, high = available[max(index - 1, 0)], available[min(index + 1, len(available) - 1)]
    if low == high:
        raise PointsError(f"no neighbour for Kvco at vctrl={vctrl}")
    return (points[high] - points[low]) / (high - low)


def single_steps(readings):
    """|B - (A + A')/2| of every A, B, A triple of one DAC code step, in run order."""
    steps = []
    for first, middle, last in zip(readings, readings[1:], readings[2:]):
        if first.dac == last.dac and abs(middle.dac - first.dac) == 1:
            steps.append(abs(middle.frequency - 0.5 * (first.frequency + last.frequency)))
    return steps


def figures(readings, thresholds):
    """Every figure of the VCO bench, in the units it prints."""
    vlo, vhi = round(thresholds["vlo"], 3), round(thresholds["vhi"], 3)
    if not 0 < vlo < vhi:
        raise PointsError(f"window thresholds {vlo} and {vhi} V are not in order")
    bands = table(readings, "band")
    result = {"vlo_v": vlo, "vhi_v": vhi}

    # Settled points: the hold-range ends, and the band table's offset from every settled point
    holds = table(readings, "hold")
    high = [r for r in holds.values() if r.code == BANDS[0] and r.vctrl == HOLD[1]]
    low = [r for r in holds.values() if r.code == BANDS[-1] and r.vctrl == HOLD[0]]
    if len(high) != 1 or len(low) != 1:
        raise PointsError("the settled hold-range ends (code 0 at 0.95 V, code 31 at 0.25 V) are missing")
    result["f_low_ghz"] = settled(low[0]) / 1e9
    result["f_high_ghz"] = settled(high[0]) / 1e9
    checks = list(holds.values()) + list(table(readings, "settle").values())
    offset = max(abs(band_frequency(bands, r.code, r.vctrl) - settled(r)) for r in checks)
    if offset > BAND_SETTLE_HZ:
        raise PointsError(f"band table reads {offset / 1e6:.2f} MHz from its settled points")
    result["band_settle_mhz"] = offset / 1e6

    # Spans over the hold range and their overlap
    spans = {code: (band_frequency(bands, code, HOLD[0]), band_frequency(bands, code, HOLD[1])) for code in BANDS}
    result["overlap_min_pct"] = min(overlap_pct(*spans[code], *spans[code + 1]) for code in BANDS[:-1])

    # Window Kvco of every code, and coverage of each adjacent step
    window = {code: (band_frequency(bands, code, vhi) - band_frequency(bands, code, vlo)) / (vhi - vlo)
              for code in BANDS}
    if min(window.values()) <= 0:
        raise PointsError("frequency does not rise with vctrl over the window")
    result["kvco_window_min_mhz_per_v"] = min(window.values()) / 1e6
    result["kvco_window_max_mhz_per_v"] = max(window.values()) / 1e6
    ratios, code_steps = [], []
    for code in BANDS[:-1]:
        step = max(band_frequency(bands, code, v) - band_frequency(bands, code + 1, v) for v in (vlo, vhi))
        if step <= 0:
            raise PointsError(f"code {code + 1} is not below code {code}")
        code_steps.append(step)
        ratios.append(min(window[code], window[code + 1]) * (vhi - vlo - WINDOW_LOSS) / step)
    result["code_step_max_mhz"] = max(code_steps) / 1e6
    result["window_ratio_min"] = min(ratios)

    # Kvco at the hold and named window points, mid code, each level averaged over its readings
    kvco = {}
    for r in readings:
        if r.kind == "kvco" and r.code == KVCO_CODE:
            kvco.setdefault(r.vctrl, []).append(r.frequency)
    kvco = {vctrl: float(np.mean(values)) for vctrl, values in kvco.items()}
    for vctrl in KVCO_POINTS:
        result[f"kvco_{round(vctrl * 100):03d}_mhz_per_v"] = local_slope(kvco, vctrl) / 1e6

    # Single DAC steps at the three bank codes
    largest = 0.0
    for code in DAC_BANDS:
        run = [r for r in readings if r.kind == "dac" and r.code == code]
        steps = single_steps(run)
        if not steps:
            raise PointsError(f"no single DAC step read at code {code}")
        result[f"dac_step_c{code}_mhz"] = max(steps) / 1e6
        largest = max(largest, max(steps))
    result["dac_step_mhz"] = largest / 1e6

    # One amplitude-code step each way around the calibrated code, mid code
    mid = [r for r in readings if r.kind == "dac" and r.code == KVCO_CODE and r.dac == MID_DAC]
    if not mid:
        raise PointsError(f"mid point code={KVCO_CODE} dac={MID_DAC} is missing")
    amps = [mid[-1]] + [r for r in readings if r.kind == "amp"]
    moves = [abs(middle.frequency - 0.5 * (first.frequency + last.frequency))
             for first, middle, last in zip(amps, amps[1:], amps[2:])
             if first.amp == last.amp and abs(middle.amp - first.amp) == 1]
    if not moves:
        raise PointsError("no amplitude-code step read")
    result["amp_step_mhz"] = max(moves) / 1e6

    result["amplitude_v"] = mid[0].amplitude
    result["current_ma"] = mid[0].current * 1e3
    return result


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    name = argv[1] if len(argv) > 1 else "vco_schedule.txt"
    try:
        readings = measure_all(read_schedule(folder / name), folder)
        values = figures(readings, read_values(folder / "vco_thresholds.txt", ("vlo", "vhi")))
        trials, final = read_calibration(folder / "vco_amp_cal.txt")
        values["amp_code"] = calibrated_code(readings, final)
        values["amp_trials"] = len(trials)
        seconds = read_values(folder / "vco_cpu.txt", ("cpu_s",))["cpu_s"]
    except PointsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    values["cpu_s"] = seconds
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
