# ----------------------------------------------------------------------------
# model_bench.py    Cold start, bandwidth and peaking of the model
# ----------------------------------------------------------------------------
"""Cold start and closed-loop response of the fitted model. The loop is moved to a window edge by shifting
the VCO table so that the locked frequency sits at that vctrl, with the codes held in manual mode; the
shifted tables come in as extra parameter files one degree apart, which the plant interpolates as temp_c
moves."""

import numpy as np

import fit_deck
import fit_plant
import loop_response
import plant_file
import verilate

KD_NOMINAL = 6e-6
KVCO_NOMINAL = 125e6
R_NOMINAL = 4.2e3
POINTS = ("lock", "vlo", "vhi")


def table_frequency(params, code, vctrl):
    """The plant's own curve through the table: Fritsch-Carlson monotone cubic of f_hz at one code."""
    grid = np.asarray(params["vgrid_v"], float)
    row = np.asarray(params["f_hz"], float)[code]
    step = np.diff(row) / np.diff(grid)
    slope = np.empty_like(row)
    slope[0], slope[-1] = step[0], step[-1]
    for k in range(1, grid.size - 1):
        if step[k - 1] * step[k] <= 0:
            slope[k] = 0.0
        else:
            w1 = 2 * (grid[k + 1] - grid[k]) + (grid[k] - grid[k - 1])
            w2 = (grid[k + 1] - grid[k]) + 2 * (grid[k] - grid[k - 1])
            slope[k] = (w1 + w2) / (w1 / step[k - 1] + w2 / step[k])
    v = float(np.clip(vctrl, grid[0], grid[-1]))
    k = int(np.clip(np.searchsorted(grid, v) - 1, 0, grid.size - 2))
    h = grid[k + 1] - grid[k]
    t = (v - grid[k]) / h
    return float((2 * t**3 - 3 * t**2 + 1) * row[k] + (t**3 - 2 * t**2 + t) * h * slope[k]
                 + (-2 * t**3 + 3 * t**2) * row[k + 1] + (t**3 - t**2) * h * slope[k + 1])


def table_kvco(params, code, vctrl, step=5e-3):
    return (table_frequency(params, code, vctrl + step) - table_frequency(params, code, vctrl - step)) / (2 * step)


def loop_gain(kd, kvco, r):
    return kd * kvco * r / (KD_NOMINAL * KVCO_NOMINAL * R_NOMINAL)


def operating_files(folder, params, code, vctrl_lock, targets):
    """Parameter files: the fit itself, then one for each target vctrl with the VCO table moved so that the
    locked frequency sits at that target. They are labelled a degree below and above the fit's own
    temperature, so each move runs between the lock point and one edge."""
    files = [plant_file.write(folder / "model_params0.txt", params, ["model bench, fitted at the corner"])]
    temps = [params["temp_c"]]
    f_lock = table_frequency(params, code, vctrl_lock)
    for k, target in enumerate(targets, start=1):
        offset = f_lock - table_frequency(params, code, target)
        temp = params["temp_c"] + (-1 if k % 2 else 1) * ((k + 1) // 2)
        moved = plant_file.shifted(params, offset, temp)
        files.append(plant_file.write(folder / f"model_params{k}.txt", moved,
                                      [f"VCO table moved by {offset / 1e6:.3f} MHz to lock at {target:.4f} V"]))
        temps.append(temp)
    return files, temps


def run(print_figure):
    corner = fit_deck.Corner.from_environment()
    fits, fit, params = fit_plant.fit_corner(corner)
    folder = corner.folder
    executable = verilate.build_single(folder, "bench_top", corner.ledger)

    # cold start alone, to find the lock point
    first = plant_file.write(folder / "model_params0.txt", params, ["model bench, fitted at the corner"])
    cold = verilate.run(executable, {"params0": first, "mode": "cold", "temp_start": params["temp_c"]},
                        folder, corner.ledger, "model_cold")
    if cold.get("locked") != 1:
        raise fit_deck.FitError(f"the model did not lock from cold start (status {cold.get('lock_status')})")
    code, vctrl_lock = int(cold["lock_band"]), cold["lock_vctrl_v"]

    # closed loop at the lock point and both window edges, in one run
    targets = [params["vlo_v"], params["vhi_v"]]
    files, temps = operating_files(folder, params, code, vctrl_lock, targets)
    plan = loop_response.tone_plan()
    tones = loop_response.write_tones(folder / "model_tones.txt", plan)
    trace = folder / "model_trace.txt"
    plusargs = {f"params{k}": path for k, path in enumerate(files)}
    plusargs |= {f"temp{k}": temp for k, temp in enumerate(temps) if k}
    plusargs |= {"mode": "model", "temp_start": params["temp_c"], "points": len(files), "tones": tones,
                 "trace": trace}
    model = verilate.run(executable, plusargs, folder, corner.ledger, "model_loop")
    if model.get("locked") != 1 or model.get("lock_band") != code:
        raise fit_deck.FitError("the second cold start did not repeat the first")
    if model.get("model_slips", 1) != 0:
        raise fit_deck.FitError(f"{model.get('model_slips')} cycle slips while the operating point moved")

    sets = loop_response.points(loop_response.read_trace(trace))
    results = {}
    for index, name in enumerate(POINTS):
        if index not in sets:
            raise fit_deck.FitError(f"no trace of the {name} point")
        cycles, shift, error, vctrl, _ = sets[index]
        results[name] = loop_response.figures(cycles, shift, error, plan)
        results[name]["vctrl"] = float(np.mean(vctrl))

    # figures: the spec rows take every printed value, the labelled copies say which point is which
    print_figure("lock_time_us", cold["lock_time_us"])
    for name in POINTS:
        print_figure("bandwidth_mhz", results[name]["bandwidth_hz"] / 1e6)
    for name in POINTS:
        print_figure("peaking_db", results[name]["peaking_db"])
    kd = fit_plant.kd(fit) * params["amp_v"][int(cold["lock_amp"])] / params["isamp_amp_v"]
    for name in POINTS:
        kvco = table_kvco(params, code, results[name]["vctrl"])
        print_figure(f"bandwidth_{name}_mhz", results[name]["bandwidth_hz"] / 1e6)
        print_figure(f"peaking_{name}_db", results[name]["peaking_db"])
        print_figure(f"vctrl_{name}_v", results[name]["vctrl"])
        print_figure(f"kvco_{name}_mhz_per_v", kvco / 1e6)
        print_figure(f"loop_gain_{name}", loop_gain(kd, kvco, params["r_ohm"]))
        print_figure(f"low_tone_{name}_db", results[name]["low_db"])
    print_figure("kd_locked_ua_per_rad", kd * 1e6)
    for key in ("lock_band", "lock_dac", "lock_amp", "lock_status"):
        print_figure(key, cold[key])
    for name, value in fit_plant.corner_report(fits) + fit_plant.report(fits, fit):
        print_figure(name, value)
    print_figure("cpu_ngspice_s", corner.ledger.total("ngspice"))
    print_figure("cpu_verilator_s", corner.ledger.total("verilator"))
    print_figure("cpu_s", corner.ledger.total())
    return 0
