# ----------------------------------------------------------------------------
# ramp_bench.py    Temperature ramps of the model in lock
# ----------------------------------------------------------------------------
"""Temperature ramps of the fitted model in lock. A run starts in lock with vctrl just inside a window edge
by moving the VCO table of all three temperature files by one offset before a cold start, which is where a
part whose VCO sits that far off would lock; the drift over temperature is the fitted one."""

import numpy as np

import fit_deck
import fit_plant
import fit_vco
import figures
import loop_response
import model_bench
import plant_file
import verilate

TEMPS = (0.0, 55.0, 110.0)
MIDDLE = 55.0
RATE = 5.0
MARGIN = 0.015
OFFSET_SPAN = 120e6
OFFSET_STEP = 5e6
SCAN_VCTRL = (fit_vco.V_MID,)
SCAN_CODES = (0, 31)
SIDE_SHAPE = (0.4, 0.8)
SUBSTEPS = 10
RUNS = ((0.0, 110.0, "vlo"), (0.0, 110.0, "vhi"), (110.0, 0.0, "vlo"), (110.0, 0.0, "vhi"))


# ---------------------------------------------------------------- fits at three temperatures

def fit_temperatures(fits, scans):
    """VCO, sampler and divider at 55 C (with scans for the lock code) and at 0 and 110 C around it. Every
    temperature has its own calibrated amp code, and its lock run measures the amplitude and amp gain around
    that code, because the code the logic tracks to moves by several codes over the ramp. The side
    temperatures measure the curve's offset and slope at the lock code; the DAC gain and the bank come from
    55 C. The three calibrations come first, so a temperature where no amp code reaches the detector's window
    stops the bench before any lock run; the two side lock runs may run side by side."""
    code = fit_vco.lock_code(scans)
    calibrations = dict(zip(TEMPS, fit_deck.together(
        *[lambda temp=temp: fit_plant.calibrate(fits, code, temp) for temp in TEMPS])))
    middle = fit_plant.fit_temperature(fits, code, scans, temp=MIDDLE, shape=fit_plant.RAMP_SHAPE, end=False,
                                       calibration=calibrations[MIDDLE])
    sides = [temp for temp in TEMPS if temp != MIDDLE]
    fitted = fit_deck.together(*[
        lambda temp=temp: fit_plant.fit_temperature(fits, code, temp=temp, shape=SIDE_SHAPE, dac=False,
                                                    calibration=calibrations[temp], reference=middle,
                                                    known_delay=middle.divider["div_delay_s"])
        for temp in sides])
    return code, {MIDDLE: middle} | dict(zip(sides, fitted))


def interpolated(tables, temps, temp):
    """Lagrange interpolation in temperature, as the plant does it."""
    weights = []
    for k, tk in enumerate(temps):
        weight = 1.0
        for m, tm in enumerate(temps):
            if m != k:
                weight *= (temp - tm) / (tk - tm)
        weights.append(weight)
    return sum(weight * np.asarray(table, float) for weight, table in zip(weights, tables))


def shifted_files(folder, sets, offset, label):
    return [plant_file.write(folder / f"ramp_{label}_{int(params['temp_c'])}.txt",
                             plant_file.shifted(params, offset),
                             [f"ramp bench at {params['temp_c']:g} C, VCO table moved by {offset / 1e6:.3f} MHz"])
            for params in sets]


def frequency_at(sets, temp, code, vctrl):
    table = interpolated([params["f_hz"] for params in sets], TEMPS, temp)
    return model_bench.table_frequency(dict(sets[0], f_hz=table), code, vctrl)


# ---------------------------------------------------------------- one ramp

def cold_lock(executable, folder, ledger, sets, start, offset, label):
    files = shifted_files(folder, sets, offset, f"{label}_probe")
    plusargs = {f"params{k}": path for k, path in enumerate(files)} | {"mode": "cold", "temp_start": start}
    probe = verilate.run(executable, plusargs, folder, ledger, f"ramp_{label}_probe")
    if probe.get("locked") != 1:
        return None
    return int(probe["lock_band"]), probe["lock_vctrl_v"]


def start_in_lock(executable, folder, ledger, sets, start, edge, label, tolerance=3e-3):
    """A table offset at which a cold start locks with vctrl just inside the edge. Band search takes the first
    code on its path whose vctrl lies in the window, so the lock jumps between codes as the table moves, and
    the helper's overshoot during a trial keeps it off the last few tens of millivolts below vhi. A grid of
    offsets finds the lock nearest the target, which is then moved closer at its own code while the code
    holds; the nearest lock reached is taken, and its distance from the edge is reported."""
    window = sets[0]["vlo_v"], sets[0]["vhi_v"]
    target = window[0] + MARGIN if edge == "vlo" else window[1] - MARGIN
    found = []
    for offset in np.arange(-OFFSET_SPAN, OFFSET_SPAN + 1.0, OFFSET_STEP):
        lock = cold_lock(executable, folder, ledger, sets, start, offset, label)
        if lock is not None:
            found.append((abs(lock[1] - target), offset, lock))
    if not found:
        raise fit_deck.FitError(f"ramp {label}: no cold start locked at {start:g} C")
    miss, offset, (code, vctrl) = min(found, key=lambda entry: (round(entry[0], 2), abs(entry[1])))
    for turn in range(4):
        if miss < tolerance:
            break
        trial = offset + frequency_at(sets, start, code, vctrl) - frequency_at(sets, start, code, target)
        lock = cold_lock(executable, folder, ledger, sets, start, trial, label)
        if lock is None or lock[0] != code or abs(lock[1] - target) >= miss:
            trial = 0.5 * (offset + trial)
            lock = cold_lock(executable, folder, ledger, sets, start, trial, label)
            if lock is None or lock[0] != code or abs(lock[1] - target) >= miss:
                break
        offset, (code, vctrl), miss = trial, lock, abs(lock[1] - target)
    return offset, code, vctrl


def outward(sets, code, start, end, edge, vctrl, margin):
    """Whether the VCO's drift over the ramp carries vctrl past the edge it started near."""
    drift = frequency_at(sets, end, code, vctrl) - frequency_at(sets, start, code, vctrl)
    kvco = model_bench.table_kvco(dict(sets[0], f_hz=interpolated([p["f_hz"] for p in sets], TEMPS, start)),
                                  code, vctrl)
    move = -drift / kvco
    return (move > margin) if edge == "vhi" else (move < -margin), move


def ramp(executable, folder, ledger, sets, start, end, edge, label):
    offset, code, probe_vctrl = start_in_lock(executable, folder, ledger, sets, start, edge, label)
    files = shifted_files(folder, sets, offset, label)
    plan = loop_response.tone_plan()
    tones = loop_response.write_tones(folder / "ramp_tones.txt", plan)
    trace = folder / f"ramp_{label}_far.txt"
    plusargs = {f"params{k}": path for k, path in enumerate(files)}
    plusargs |= {"mode": "ramp", "temp_start": start, "temp_end": end, "rate": RATE, "tones": tones,
                 "trace": trace, "ramp_log": folder / f"ramp_{label}_log.txt"}
    result = verilate.run(executable, plusargs, folder, ledger, f"ramp_{label}")
    if result.get("locked") != 1:
        raise fit_deck.FitError(f"ramp {label}: no lock from cold start with the moved table")
    if int(result["lock_band"]) != code or abs(result["lock_vctrl_v"] - probe_vctrl) > 1e-4:
        raise fit_deck.FitError(f"ramp {label}: the cold start before the ramp did not repeat its probe")
    cycles, shift, error, _, _ = loop_response.points(loop_response.read_trace(trace))[0]
    response = loop_response.figures(cycles, shift, error, plan)
    status = int(result["end_status"])
    lol_flags = max(int(result["lock_drops"]), int(result["end_lolcnt"]), (status >> 4) & 1)
    going_out, move = outward(sets, code, start, end, edge, result["start_vctrl_v"], MARGIN)
    return {
        "label": label, "code": code, "offset_hz": offset,
        "edge_margin_v": (probe_vctrl - sets[0]["vlo_v"]) if edge == "vlo" else (sets[0]["vhi_v"] - probe_vctrl),
        "start_vctrl_v": result["start_vctrl_v"], "slips": result["slips"], "lol_flags": lol_flags,
        "peak_phase_ps": result["peak_phase_ps"], "dac_steps": result["dac_steps"], "amp_steps": result["amp_steps"],
        "far_cycles": result["far_cycles"], "act_cycles": result["act_cycles"],
        "vctrl_low_v": result["vctrl_low_v"], "vctrl_high_v": result["vctrl_high_v"],
        "dac_low": result["dac_low"], "dac_high": result["dac_high"],
        "bandwidth_far_mhz": response["bandwidth_hz"] / 1e6, "peaking_far_db": response["peaking_db"],
        "outward": going_out, "drift_move_v": move,
    }


# ---------------------------------------------------------------- bench

def run(print_figure):
    corner = fit_deck.Corner.from_environment()
    fits = fit_plant.Fits(corner, alongside=fit_plant.scan_calls(codes=SCAN_CODES, temp=MIDDLE, vctrl=SCAN_VCTRL))
    code, by_temp = fit_temperatures(fits, fits.alongside)
    sets = [fit_plant.params(fits, by_temp[temp], temp) for temp in TEMPS]
    folder = corner.folder
    executable = verilate.build_single(folder, "bench_top", corner.ledger, {"SUBSTEPS": SUBSTEPS},
                                      long_runs=True)

    results = []
    for start, end, edge in RUNS:
        label = f"{'up' if end > start else 'down'}_{edge}"
        results.append(ramp(executable, folder, corner.ledger, sets, start, end, edge, label))

    worst = loop_response.worst
    print_figure("slips", worst([r["slips"] for r in results]))
    print_figure("lol_flags", worst([r["lol_flags"] for r in results]))
    print_figure("peak_phase_ps", worst([r["peak_phase_ps"] for r in results]))
    print_figure("dac_steps", worst([r["dac_steps"] for r in results]))
    print_figure("amp_steps", worst([r["amp_steps"] for r in results]))
    print_figure("bandwidth_far_mhz", worst([r["bandwidth_far_mhz"] for r in results], larger_is_worse=False))
    for r in results:
        for key in ("start_vctrl_v", "edge_margin_v", "slips", "lol_flags", "peak_phase_ps", "dac_steps",
                    "amp_steps", "far_cycles", "act_cycles", "vctrl_low_v", "vctrl_high_v", "dac_low", "dac_high",
                    "bandwidth_far_mhz", "peaking_far_db", "drift_move_v"):
            print_figure(f"{r['label']}_{key}", r[key])
        print_figure(f"{r['label']}_table_offset_mhz", r["offset_hz"] / 1e6)
    print_figure("lock_code", code)
    for temp in TEMPS:
        for name, value in fit_plant.report(fits, by_temp[temp], prefix=f"t{int(temp)}_"):
            print_figure(name, value)
    for name, value in fit_plant.corner_report(fits):
        print_figure(name, value)
    print_figure("cpu_ngspice_s", corner.ledger.total("ngspice"))
    print_figure("cpu_verilator_s", corner.ledger.total("verilator"))
    print_figure("cpu_s", corner.ledger.total())

    stuck = [r["label"] for r in results if r["outward"] and r["dac_steps"] == 0]
    if stuck:
        raise figures.FigureError(f"drift carried vctrl outward and the DAC never stepped: {', '.join(stuck)}")
    return 0
