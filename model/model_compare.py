#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_compare.py    Model against the transistor loop's response
# ----------------------------------------------------------------------------
"""The fitted plant against the transistor loop, from the same preset state. Each phase-error response is
taken against its own final value (the mean of its last 16 cycles), so a difference in static offset, which
another row covers, does not count here."""

import argparse
import sys
from pathlib import Path

import numpy as np

import figures
import fit_deck
import fit_divider
import fit_plant
import fit_sampler
import fit_vco
import model_bench
import plant_file
import verilate

START_NAMES = ("band", "dac", "amp", "vctrl_v", "c1_v", "start_error_s", "f_open_hz", "trk", "ss_en")
FINAL_CYCLES = 16
PRESET_CYCLES = 100
SPAN = (-0.2, -0.1, -0.05, 0.1, 0.2)
VCO_PERIOD = fit_deck.VCO_PERIOD
TEMP = 27.0
SHIFT_RANGE = (-1.2e-9, 3.7e-9)


class CompareError(fit_deck.FitError):
    pass


# ---------------------------------------------------------------- the loop bench's files

def read_start(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise CompareError(f"{path} line {number}: expected 'name value'")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise CompareError(f"{path} line {number}: {words[1]} is not a number") from None
    missing = [name for name in START_NAMES if name not in values]
    if missing:
        raise CompareError(f"{path}: missing {', '.join(missing)}")
    for name in ("band", "dac", "amp", "trk", "ss_en"):
        if values[name] != int(values[name]):
            raise CompareError(f"{path}: {name} = {values[name]} is not a whole number")
        values[name] = int(values[name])
    return values


def read_errors(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CompareError(f"{path}: {error}") from None
    if table.shape[1] != 2 or table.shape[0] < FINAL_CYCLES + 1:
        raise CompareError(f"{path}: {table.shape} table, 2 columns and {FINAL_CYCLES + 1} rows needed")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise CompareError(f"{path}: edge times must rise and every value be finite")
    return table[:, 0], table[:, 1]


# ---------------------------------------------------------------- comparison

def deviation(errors, period=VCO_PERIOD):
    """Each error less the final one (the mean of the last 16), taken across the wrap at half a VCO period
    where the nearest crossing changes."""
    errors = np.asarray(errors, float)
    return (errors - errors[-FINAL_CYCLES:].mean() + period / 2) % period - period / 2


def model_error_pct(model, transistors):
    """Largest |model - transistor| of the two responses, each from its own final value, in per cent of
    the transistors' starting error."""
    model, transistors = np.asarray(model, float), np.asarray(transistors, float)
    if model.size != transistors.size:
        raise CompareError(f"{model.size} model cycles against {transistors.size} transistor cycles")
    reference = deviation(transistors)
    if abs(reference[0]) <= 0:
        raise CompareError("the transistor response has no starting error")
    return float(np.max(np.abs(deviation(model) - reference)) / abs(reference[0]) * 100)


# ---------------------------------------------------------------- model

def fit_sampling(corner, band, dac, amp, centre, fits=None):
    """The corner's block fits (or fits given) and the VCO, sampler and divider fitted at one band code
    around centre."""
    # Codes are held, so the amplitude detector is not read and keeps its design trip points
    fits = fits or fit_plant.Fits(corner, detector=False)
    shape = tuple(float(np.clip(centre + step, 0.2, 1.0)) for step in SPAN)
    vtrk = fits.vtrk(dac)
    run = fit_vco.lock_run(band, None, shape=shape, amp_codes=(), end=False, amp=amp, centre=centre,
                           name="vco_compare")
    fit_vco.simulate(corner, run, vtrk, corner.vdd)
    vco = fit_vco.fit_runs([], run)
    sampler = fit_sampler.fit(run.samples, vco["amplitude"])
    divider = fit_divider.fit_divider(corner, vco["amplitude"])
    return fits, fit_plant.VcoFit(vco, sampler, divider, [run], None)


def lock_error(result):
    """The sampling instant plus the pump curve's zero, folded into one VCO period: the phase error at which
    the model's sampling pump alone is balanced."""
    sampler = result.sampler
    return (sampler["tsample_s"] + sampler["zero_s"] + VCO_PERIOD / 2) % VCO_PERIOD - VCO_PERIOD / 2


def lock_point(corner, band, dac, amp, vctrl, fits=None):
    """The fits at one code and the phase error (VCO crossing less reference edge) at which the sampling
    pump balances there, the loop's lock point."""
    fits, result = fit_sampling(corner, band, dac, amp, vctrl, fits)
    return {"fits": fits, "result": result}, lock_error(result)


def plant(fits, result, start):
    """Plant parameters whose table gives the loop's settled open-loop frequency at the preset codes and
    vctrl."""
    params = fit_plant.params(fits, result, fits.corner.temp)
    model = model_bench.table_frequency(params, start["band"], start["vctrl_v"])
    model += params["fdac_hz"][start["band"]] * (start["dac"] - fit_vco.MID_DAC)
    params = plant_file.shifted(params, start["f_open_hz"] - model, temp_c=TEMP)
    params["pre_v"] = start["vctrl_v"]
    return params


def fit(corner, start):
    """The corner's fits with the VCO run at the loop's own codes around its preset vctrl."""
    fits, result = fit_sampling(corner, start["band"], start["dac"], start["amp"], start["vctrl_v"])
    return fits, result, plant(fits, result, start)


def run_plant(executable, folder, ledger, params_path, start, cycles, shift, label):
    trace = Path(folder) / f"{label}_trace.txt"
    plusargs = {"params0": params_path, "band": start["band"], "dac": start["dac"], "amp": start["amp"],
                "trk": start["trk"], "ss_en": start["ss_en"], "fll_en": 1, "preset": PRESET_CYCLES,
                "cycles": cycles, "shift": f"{shift:.6e}", "temp": TEMP, "trace": trace}
    figures = verilate.run(executable, plusargs, folder, ledger, label)
    table = np.loadtxt(trace, ndmin=2)
    first = int(figures["released_window"])
    rows = table[table[:, 0] >= first][:cycles]
    if rows.shape[0] != cycles:
        raise CompareError(f"{label}: {rows.shape[0]} model cycles, {cycles} needed")
    return {"errors": rows[:, 1], "act": int(rows[:, 3].max()), "slips": slips(rows[:, 1])}


def slips(errors, period=VCO_PERIOD):
    """Cycle slips against the final error: jumps of more than half a period in the response. A start
    near half a period from the reference edge wraps the error's own reading without any slip."""
    return int(np.count_nonzero(np.abs(np.diff(deviation(errors, period))) > period / 2))


def compare(folder, corner=None, fitted=None):
    """model_error_pct and its details from the loop bench's files in folder. fitted holds the fits and
    result of lock_point where the bench has already fitted the corner at the same codes."""
    folder = Path(folder)
    start = read_start(folder / "loop_start.txt")
    times, transistors = read_errors(folder / "loop_errors.txt")
    corner = corner or fit_deck.Corner.from_environment()
    if fitted is None:
        fits, result, params = fit(corner, start)
    else:
        fits, result = fitted["fits"], fitted["result"]
        params = plant(fits, result, start)
    path = plant_file.write(corner.folder / "compare_params.txt", params, ["model against the transistor loop"])
    executable = verilate.build(corner.folder, "plant_top", corner.ledger)

    # The model's reference moves so that it starts as far from its final error as the transistors did. The
    # first error after release is open-loop, so one pass gives it; the final error starts as the pump
    # curve's zero and is then read from a quiet run. Whole VCO periods more keep the helper's phase
    # detector inside its dead zone at the start.
    cycles = transistors.size
    wanted = deviation(transistors)[0]
    probe = run_plant(executable, corner.folder, corner.ledger, path, start, cycles, 0.0, "compare_probe")
    final = lock_error(result)
    shift = probe["errors"][0] - (final + wanted)
    chosen = None
    for whole in sorted(range(-8, 24), key=abs):
        candidate = shift + whole * VCO_PERIOD
        if not SHIFT_RANGE[0] < candidate < SHIFT_RANGE[1]:
            continue
        trial = run_plant(executable, corner.folder, corner.ledger, path, start, cycles, candidate, "compare_run")
        if trial["act"] or trial["slips"]:
            continue
        candidate += deviation(trial["errors"])[0] - wanted
        trial = run_plant(executable, corner.folder, corner.ledger, path, start, cycles, candidate, "compare_run")
        if trial["act"] == 0 and trial["slips"] == 0:
            chosen = (candidate, trial)
            break
    if chosen is None:
        raise CompareError("no reference shift keeps the model's helper silent at the start")
    candidate, trial = chosen
    model = trial["errors"]
    return {
        "model_error_pct": model_error_pct(model, transistors),
        "model_start_error_ps": deviation(model)[0] * 1e12,
        "transistor_start_error_ps": wanted * 1e12,
        "model_final_error_ps": model[-FINAL_CYCLES:].mean() * 1e12,
        "transistor_final_error_ps": transistors[-FINAL_CYCLES:].mean() * 1e12,
        "model_shift_ps": candidate * 1e12, "model_cycles": cycles,
        "compare_kd_ua_per_rad": fit_plant.kd(result) * 1e6,
        "compare_kvco_mhz_per_v": result.vco["tank"].kvco(start["band"], start["vctrl_v"]) / 1e6,
        "cpu_compare_s": corner.ledger.total(),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model_compare.py", description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, nargs="?", help="the loop bench's folder (default SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    def run(print_figure):
        folder = arguments.folder or fit_deck.Corner.from_environment().folder
        for name, value in compare(folder).items():
            print_figure(name, value)
        return 0

    return figures.main(run)


if __name__ == "__main__":
    sys.exit(main())
