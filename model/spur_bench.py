# ----------------------------------------------------------------------------
# spur_bench.py    Reference spur of the closed sampling loop
# ----------------------------------------------------------------------------
"""`pll.py spur`: the transistor VCO, sspd and lpf as a closed sampling loop at the signoff corner."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit_ampdet  # noqa: E402
import fit_deck  # noqa: E402
import fit_plant  # noqa: E402
import fit_window  # noqa: E402
import ngspice_session  # noqa: E402
import spurmeter  # noqa: E402
import figures as bench_figures  # noqa: E402
from ngspice_session import BenchError  # noqa: E402

BENCH_CELLS = ["sg13g2_tiehi", "sg13g2_tielo", "sg13g2_buf_1"]

# Static logic inputs are driven through the output resistance of a kit buffer. The 18 buffers themselves
# cost 16 % of every step and carry no signal.
DRIVE = 200

F_TARGET   = spurmeter.VCO_FREQUENCY
REF_PERIOD = 1 / spurmeter.REF_FREQUENCY
VCO_PERIOD = 1 / F_TARGET
MAX_STEP   = VCO_PERIOD / 50
EDGE       = 30e-12

# ---------------------------------------------------------------- codes
DAC_CODE   = 32
START_CODE = 16
CODES      = 32

# Slow VCO nodes, carried from each run into the next. The search run starts from the operating point: the
# core's drains are tied to the coil's tap, so the core sits at its own bias there and starts from the kick.
SLOW_NODES  = ["vdc", "vg"]
START_NODES = {}
MIN_SWING   = 0.3

# Tank kick at t = 0: about the steady amplitude over coil Q, so the tank rings up within a few cycles
KICK        = 0.06
COMMON_MODE = 0.57

# ---------------------------------------------------------------- search and fit runs
SEARCH_LEAD  = 2e-9
FIT_LEAD     = 3e-9
FIT_CYCLES   = 16
CODE_STEP    = 15e6
GAIN_GUESS   = 130e6
BANK_CYCLES  = 2
CODE_TRIES   = 3
FIT_STEP     = 0.05
HOLD_MARGIN  = 0.05
SWITCH_LEAD  = 0.3e-9
PUMP_WINDOW  = 0.5e-9

# ---------------------------------------------------------------- loop run
LOOP_LEAD      = 3e-9
HOLD_CYCLES    = 1
RELEASE_GAP    = 0.3e-9
FIRST_GAP      = 0.7e-9
DUTIES         = (0.45, 0.50, 0.55)
# Cycles before the first window and between duty steps. With 2 and 1 the spur on the re-biased core moved
# 1.21 dB across a window at typ, against SETTLED_DB.
FIRST_SETTLE   = 4
SETTLE_CYCLES  = 2
MEASURE_CYCLES = 3
SETTLED_DB     = 1.0

# ---------------------------------------------------------------- environment

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    env = {"header": Path(os.environ["SIGNOFF_HEADER"]), "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
           "dir": Path(os.environ["SIGNOFF_DIR"]), "vdd": float(os.environ["SIGNOFF_VDD"]),
           "corner": os.environ["SIGNOFF_CORNER"], "cpu": 0.0, "steps": 0}
    for key in ("header", "netlist"):
        if not env[key].is_file():
            raise BenchError(f"{env[key]} is missing")
    env["kit"] = env["dir"] / "bench_cells.spice"
    try:
        env["kit"].write_text(fit_deck.kit_cells(fit_deck.defined_subcircuits(env["netlist"]), BENCH_CELLS))
    except fit_deck.FitError as error:
        raise BenchError(str(error)) from None
    env["window"] = (env["vdd"] / 3, 2 * env["vdd"] / 3)
    return env


# ---------------------------------------------------------------- stimuli

def reference_pwl(edges, vdd):
    """Reference from (rise, fall) pairs of mid-swing times, low before the first, with EDGE ramps."""
    points = [(0.0, 0.0)]
    for rise, fall in edges:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    text = [f"{time:.6e} {value:.4g}" for time, value in points]
    return "pwl(" + "\n+ ".join(" ".join(text[index:index + 6]) for index in range(0, len(text), 6)) + ")"


def pulse(vdd, first, duty, cycles):
    """PULSE vector whose first rising edge crosses mid-swing at first."""
    return [0, vdd, first - EDGE / 2, EDGE, EDGE, duty * REF_PERIOD - EDGE, REF_PERIOD, cycles]


def band_levels(code, vdd):
    return {f"vband{bit}": vdd * (code >> bit & 1) for bit in range(5)}


# ---------------------------------------------------------------- deck

def deck(env, name, code, reference, hold, ic, save):
    """Bench deck of the VCO with its readers. hold is the held vctrl of the fit run, or None for the loop run,
    where the filter is placed and a resistor that the run opens holds vctrl until the loop is released."""
    vdd = env["vdd"]
    logic = [f"{source:8s}{source[1:]}_in 0 {level:.4g}" for source, level in band_levels(code, vdd).items()]
    logic += [f"vamp{bit}   amp{bit}_in 0 {vdd * (env['amp'] >> bit & 1):.4g}" for bit in range(4)]
    logic += [f"vd{bit}     d{bit}_in 0 {vdd * (DAC_CODE >> bit & 1):.4g}" for bit in range(6)]
    logic += [f"ven     en_in 0 {vdd:.4g}", "vpd     pd_in 0 0", "vpre    pre_in 0 0"]
    drives = []
    for line in logic:
        node = line.split()[1]
        drives.append(f"r{node.removesuffix('_in'):8s}{node} {node.removesuffix('_in')} {DRIVE}")

    if hold is None:
        control = f"""xlpf    vdd 0 vctrl pre lpf
vhold   held 0 dc {ic['vctrl']:.6g}
rhold   held vctrl 1m"""
    else:
        control = f"vhold   vctrl 0 dc {hold:.6g}"

    return f"""* coatrap spur {name} {env['corner']}
.include {env['header']}
.include {env['netlist']}
.include {env['kit']}

* ---------------------------------------------------------------- supply
vdd     vdd 0 {vdd}

* ---------------------------------------------------------------- logic levels through a buffer's output resistance
{chr(10).join(logic)}
{chr(10).join(drives)}

* ---------------------------------------------------------------- reference, 50 ohm source
{reference}
rref    ref_src ref 50

* ---------------------------------------------------------------- oscillator, readers and filter
xvco    vdd 0 tkp tkn vctrl vtrk band4 band3 band2 band1 band0 amp3 amp2 amp1 amp0 vbn vco
xsspd   vdd 0 ref tkp tkn en vctrl far ibp_ss sspd
xbuf    vdd 0 tkp tkn outp outn ibn_buf buf
xampdet vdd 0 tkp tkn en ahi alo ampdet
xdiv2a  vdd 0 tkp tkn div2p div2n ibn_div div2
xdac    vdd 0 d5 d4 d3 d2 d1 d0 vtrk vlo vhi dac
xbias   vdd 0 pd vbn ibp_ss ibp_dz ibn_div ibn_buf bias
{control}

* ---------------------------------------------------------------- next stages and wire
* Second div2: its mirror diode and input load. Helper pump: its bias diode.
xd2dio  ibn_div ibn_div 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cd2p    div2p 0 40f
cd2n    div2n 0 40f
xdzdio  ibp_dz ibp_dz vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u
* Output buffer load: 300 um of wire as a pi of 30 ohm and 2 x 30 fF, then 60 fF
cwp1    outp 0 30f
rwp     outp outp_far 30
cwp2    outp_far 0 30f
cnp     outp_far 0 60f
cwn1    outn 0 30f
rwn     outn outn_far 30
cwn2    outn_far 0 30f
cnn     outn_far 0 60f
* Synchronizer inputs on far, ahi and alo, which hold still in lock: the input capacitance of a kit buffer
csync   far 0 2.3f
csynch  ahi 0 2.3f
csyncl  alo 0 2.3f
cw_tkp  tkp 0 28f
cw_tkn  tkn 0 28f
cw_d2p  div2p 0 10f
cw_d2n  div2n 0 10f
cw_ctl  vctrl 0 40f
cw_vlo  vlo 0 10f
cw_vhi  vhi 0 10f

.ic {' '.join(f'v({node})={value:.6g}' for node, value in ic.items())}
.options method=trap
.end
"""


# ---------------------------------------------------------------- ngspice session

class Session(ngspice_session.Session):
    """A session that books its CPU and steps to the bench when it closes."""

    def run_to(self, time, stop):
        super().run_to(time, stop, MAX_STEP)

    def close(self):
        vectors = self.vectors()
        status = super().close()
        self.env["cpu"] += self.cpu
        self.env["steps"] += vectors["time"].size - 1
        if status != 0:
            raise BenchError(f"{self.name}: ngspice exited with {status}")
        return vectors


def tank(vectors):
    return vectors["v(tkp)"] - vectors["v(tkn)"]


def oscillation(vectors, start, stop, name):
    """Frequency over [start, stop], refused where the tank swings less than MIN_SWING."""
    time, wave = vectors["time"], tank(vectors)
    inside = (time >= start) & (time <= stop)
    swing = (wave[inside].max() - wave[inside].min()) / 2 if np.any(inside) else 0.0
    if swing < MIN_SWING:
        raise BenchError(f"{name}: the tank swings {swing:.3f} V peak from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return spurmeter.frequency(time, wave, start, stop)


def start_state(common_mode, slow):
    """Tank kick centred on the tank's common mode, and the slow VCO nodes."""
    ic = {"tkp": common_mode + KICK / 2, "tkn": common_mode - KICK / 2}
    ic |= {f"xvco.{node}": value for node, value in slow.items()}
    return ic


# ---------------------------------------------------------------- amplitude calibration

def prepare_calibration(env):
    """The fit-deck corner, mid-scale vtrk and the detector's trip amplitudes for the amp calibration."""
    corner = fit_deck.Corner.from_environment()
    env["fit_corner"] = corner
    env["vtrk"] = fit_window.vtrk_at(fit_window.fit_dac(corner), DAC_CODE)
    env["ampdet"] = fit_ampdet.fit_ampdet(corner)
    env["calibrations"] = []


def calibrate(env, code, level):
    """Calibrated amp code at one band code and vctrl, which every later deck presets; returns whether it
    moved."""
    calibration = fit_plant.calibrate_at(env["fit_corner"], env["vtrk"], env["ampdet"], code, vctrl=level)
    env["calibrations"].append(calibration)
    moved = calibration.code != env.get("amp")
    env["amp"] = calibration.code
    return moved


def start(env):
    """Calibration at the search's code and mid-window, the search, and where the search moves the band
    code, calibration there and the search again at the new amp code, so the fit run starts from a state of
    its own amp code."""
    calibrate(env, START_CODE, env["vdd"] / 2)
    searched = search(env)
    if searched["code"] != START_CODE and calibrate(env, searched["code"], searched["level"]):
        searched = search(env)
    return searched


# ---------------------------------------------------------------- fit run

def search(env):
    """Frequency at START_CODE and mid-window from a short start-up run, the band code expected to put 6.4 GHz
    nearest mid-window, a first vctrl for it, and the tank and slow-node state to start the fit run from."""
    vdd = env["vdd"]
    middle = vdd / 2
    edges = [(SEARCH_LEAD, SEARCH_LEAD + REF_PERIOD / 2)]
    stop = SEARCH_LEAD + REF_PERIOD - SWITCH_LEAD
    save = ["v(tkp)", "v(tkn)"] + [f"v(xvco.{node})" for node in SLOW_NODES]
    reference = f"vref    ref_src 0 {reference_pwl(edges, vdd)}"
    text = deck(env, "search", START_CODE, reference, middle, start_state(COMMON_MODE, START_NODES), save)
    session = Session(env, "search", text, save)
    try:
        session.run_to(stop, stop + MAX_STEP)
        vectors = session.close()
    except BaseException:
        session.abort()
        raise
    base = oscillation(vectors, SEARCH_LEAD - SWITCH_LEAD, stop, "search")
    code = int(np.clip(START_CODE + np.round((base - F_TARGET) / CODE_STEP), 0, CODES - 1))
    level = middle + (F_TARGET - base - (START_CODE - code) * CODE_STEP) / GAIN_GUESS
    level = float(np.clip(level, env["window"][0] - HOLD_MARGIN, env["window"][1] + HOLD_MARGIN))
    return {"frequency": base, "code": code, "level": level, "state": final_state(vectors, stop)}


def final_state(vectors, stop):
    """Tank common mode and slow nodes over the last reference cycle of a run."""
    late = vectors["time"] > stop - REF_PERIOD
    return (float(((vectors["v(tkp)"] + vectors["v(tkn)"]) / 2)[late].mean()),
            {node: float(vectors[f"v(xvco.{node})"][late].mean()) for node in SLOW_NODES})


def fit(env, searched):
    """Band code, Kvco, the 6.4 GHz vctrl and the pump's balance offset, with vctrl held.

    The run starts at the searched code, moves to another if 6.4 GHz lies outside the window there, and steps
    vctrl about the lock point. The reference edge moves by a quarter VCO period every cycle, so any four
    cycles give the pump charge over the whole VCO cycle.
    """
    vdd, window = env["vdd"], env["window"]
    middle = vdd / 2
    period = REF_PERIOD + VCO_PERIOD / 4
    edges = [(FIT_LEAD + k * period, FIT_LEAD + k * period + REF_PERIOD / 2) for k in range(FIT_CYCLES)]
    rises = [rise for rise, _ in edges]
    stop = rises[-1]
    save = ["v(tkp)", "v(tkn)", "i(vhold)"] + [f"v(xvco.{node})" for node in SLOW_NODES]
    reference = f"vref    ref_src 0 {reference_pwl(edges, vdd)}"
    code, level = searched["code"], searched["level"]
    text = deck(env, "fit", code, reference, level, start_state(*searched["state"]), save)
    session = Session(env, "fit", text, save)
    switches = [rise - SWITCH_LEAD for rise in rises]
    try:
        cycle = 0

        def measure(level=None, code=None, settle=0):
            """Set vctrl and the code at the current pause and return the frequency over the whole reference
            cycle that follows settle cycles. Pauses sit just before rising edges, so a level change falls
            while the pump is off."""
            nonlocal cycle
            if level is not None:
                session.command(f"alter vhold dc = {level:.6g}")
            if code is not None:
                for source, value in band_levels(code, vdd).items():
                    session.command(f"alter {source} dc = {value:.4g}")
            cycle += settle
            if cycle + 1 >= len(switches):
                raise BenchError("fit: the run plan needs more reference cycles")
            session.run_to(switches[cycle + 1], stop)
            vectors = session.vectors()
            value = oscillation(vectors, switches[cycle], switches[cycle + 1], "fit")
            cycle += 1
            return value

        # Bank step from the search, or the assumed one where the search kept its code
        gain = GAIN_GUESS
        reached = measure()
        at_middle = reached + gain * (middle - level)
        step = CODE_STEP
        if code != START_CODE:
            step = (searched["frequency"] - at_middle) / (code - START_CODE)
        for attempt in range(CODE_TRIES):
            estimate = level + (F_TARGET - reached) / gain
            if window[0] <= estimate <= window[1]:
                break
            at_middle = reached + gain * (middle - level)
            if step <= 0:
                raise BenchError(f"fit: frequency does not fall with the band code near code {code}")
            move = int(np.round((at_middle - F_TARGET) / step)) or int(np.sign(at_middle - F_TARGET))
            new = int(np.clip(code + move, 0, CODES - 1))
            if new == code:
                raise BenchError(f"fit: 6.4 GHz lies beyond the bank at code {code}")
            level = float(np.clip(middle + (F_TARGET - at_middle - (code - new) * step) / gain,
                                  window[0] - HOLD_MARGIN, window[1] + HOLD_MARGIN))
            reached = measure(level=level, code=new, settle=BANK_CYCLES)
            step = (at_middle - (reached + gain * (middle - level))) / (new - code)
            code = new
        else:
            raise BenchError("fit: no band code puts 6.4 GHz inside the window")

        # Gain about the lock point, then back to it for the drift
        sweep_start = cycle
        levels = [estimate, estimate - FIT_STEP, estimate + FIT_STEP, estimate]
        frequencies = [measure(level=value) for value in levels]
        vectors = session.close()
    except BaseException:
        session.abort()
        raise

    lock, gain, drift = spurmeter.fit_gain(levels, frequencies)
    if not window[0] <= lock <= window[1]:
        raise BenchError(f"fit: 6.4 GHz at {lock:.3f} V lies outside the window at code {code}")

    # Pump charge over the last four cycles against the crossing offset at their edges
    time = vectors["time"]
    bounds = [(rise, rise + REF_PERIOD / 2 + PUMP_WINDOW) for rise in rises[sweep_start:cycle]]
    offsets = spurmeter.edge_offsets(time, tank(vectors), [rise for rise, _ in bounds])
    charges = spurmeter.charges(time, vectors["i(vhold)"], bounds)
    offset, size = spurmeter.lock_offset(offsets, charges)

    return {"code": code, "amp": env["amp"], "lock": lock, "gain": gain, "drift": drift, "offset": offset,
            "charge_size": size,
            "state": final_state(vectors, switches[cycle]), "levels": levels, "frequencies": frequencies,
            "offsets": offsets, "charges": charges}


# ---------------------------------------------------------------- loop run

def loop(env, found):
    """Closed loop from lock with the reference duty stepped; per-step spur figures.

    vctrl and C1 start at the fitted lock point and are held for HOLD_CYCLES while the VCO settles from the
    fit run's state. The hold then moves to the 6.4 GHz point measured in this run, the first edge of the
    stepped reference is placed at the pump's balance offset from a tank crossing, and the hold is opened.
    """
    vdd, gain, offset = env["vdd"], found["gain"], found["offset"]
    hold_edges = [(LOOP_LEAD + k * REF_PERIOD, LOOP_LEAD + (k + 0.5) * REF_PERIOD) for k in range(HOLD_CYCLES)]
    cycles = [(FIRST_SETTLE if index == 0 else SETTLE_CYCLES) + MEASURE_CYCLES for index in range(len(DUTIES))]
    measured_at = LOOP_LEAD + HOLD_CYCLES * REF_PERIOD
    stop = measured_at + RELEASE_GAP + FIRST_GAP + VCO_PERIOD + (sum(cycles) + 1) * REF_PERIOD

    names = [f"vref{round(duty * 100)}" for duty in DUTIES]
    nodes = ["ref_hold"] + [f"ref_{round(duty * 100)}" for duty in DUTIES[:-1]] + ["ref_src"]
    reference = [f"vrefh   ref_hold 0 {reference_pwl(hold_edges, vdd)}"]
    for name, low, high, duty, count in zip(names, nodes[:-1], nodes[1:], DUTIES, cycles):
        idle = " ".join(f"{value:.6g}" for value in pulse(vdd, 1.0, duty, count))
        reference.append(f"{name:8s}{high} {low} pulse({idle})")

    ic = start_state(*found["state"]) | {"vctrl": found["lock"], "xlpf.c1top": found["lock"]}
    save = ["v(tkp)", "v(tkn)", "v(vctrl)"]
    text = deck(env, "loop", found["code"], "\n".join(reference), None, ic, save)
    session = Session(env, "loop", text, save)
    try:
        session.run_to(measured_at, stop)
        vectors = session.vectors()
        time, wave = vectors["time"], tank(vectors)
        held = oscillation(vectors, hold_edges[-1][0], measured_at, "loop")
        lock = found["lock"] + (F_TARGET - held) / gain
        session.command(f"alter vhold dc = {lock:.6g}")

        # First edge: a tank crossing at 6.4 GHz from the last one, less the balance offset
        last = spurmeter.crossings(time, wave)[-1]
        release = time[-1] + RELEASE_GAP
        periods = np.ceil((release + FIRST_GAP + offset - last) * F_TARGET)
        first = last + periods / F_TARGET - offset
        starts = first + np.concatenate([[0], np.cumsum(cycles)[:-1]]) * REF_PERIOD
        for name, start, duty, count in zip(names, starts, DUTIES, cycles):
            vector = " ".join(f"{value:.6g}" for value in pulse(vdd, start, duty, count))
            session.command(f"alter @{name}[pulse] = [ {vector} ]")

        session.run_to(release, stop)
        session.command("alter rhold r = 1e12")
        end = first + sum(cycles) * REF_PERIOD
        session.run_to(end, stop)
        vectors = session.close()
    except BaseException:
        session.abort()
        raise

    time, wave, vctrl = vectors["time"], tank(vectors), vectors["v(vctrl)"]
    steps, windows, settling = {}, [], []
    for duty, start, count in zip(DUTIES, starts, cycles):
        window = start + (count - MEASURE_CYCLES) * REF_PERIOD
        windows.append(window)
        steps[duty] = spurmeter.measure_step(time, vctrl, wave, gain, window, MEASURE_CYCLES)

        # A settled step gives the same spur over the first and the last cycles of its window
        parts = [spurmeter.measure_step(time, vctrl, wave, gain, window + index * REF_PERIOD, MEASURE_CYCLES - 1)
                 for index in (0, 1)]
        settling.append(abs(parts[0]["spur_dbc"] - parts[1]["spur_dbc"]))
    if max(settling) > SETTLED_DB:
        raise BenchError(f"loop: the spur moves {max(settling):.2f} dB across a measurement window")

    edges = first + np.arange(sum(cycles)) * REF_PERIOD
    errors = spurmeter.edge_offsets(time, wave, edges) - offset
    return steps, {"held_mhz": (held - F_TARGET) / 1e6, "lock": lock, "first": first, "errors": errors,
                   "windows": windows, "settling": max(settling)}


# ---------------------------------------------------------------- bench

def figures(found, steps, run):
    duty, worst = spurmeter.worst_step(steps)
    result = {"spur_dbc": worst["spur_dbc"], "worst_duty_pct": duty * 100}
    for duty, terms in steps.items():
        for key in ("spur_dbc", "spur_ripple_dbc", "spur_kickback_dbc", "spur_tank_dbc", "vctrl_ripple_mv"):
            stem, unit = key.rsplit("_", 1)
            result[f"{stem}_d{round(duty * 100)}_{unit}"] = terms[key]
    errors = run["errors"]
    ends = np.cumsum([(FIRST_SETTLE if index == 0 else SETTLE_CYCLES) + MEASURE_CYCLES
                      for index in range(len(DUTIES))])
    for duty, end in zip(DUTIES, ends):
        result[f"phase_error_d{round(duty * 100)}_ps"] = errors[end - MEASURE_CYCLES:end].mean() * 1e12
    result |= {
        "kvco_fit_mhz_per_v": found["gain"] / 1e6,
        "band_code": found["code"],
        "amp_code": found["amp"],
        "vctrl_lock_v": run["lock"],
        "vctrl_fit_v": found["lock"],
        "hold_error_mhz": run["held_mhz"],
        "balance_offset_ps": found["offset"] * 1e12,
        "start_error_ps": errors[0] * 1e12,
        "settling_db": run["settling"],
    }
    return result


def run_bench(print_figure):
    env = environment()
    prepare_calibration(env)
    found = fit(env, start(env))
    steps, run = loop(env, found)
    result = figures(found, steps, run)
    calibrations, fitted = env["calibrations"], env["fit_corner"].ledger.total()
    result |= {"amp_cal_start_code": calibrations[0].code,
               "amp_cal_readings": sum(len(calibration.readings) for calibration in calibrations),
               "amp_cal_amplitude_v": calibrations[-1].amplitude,
               "ahi_v": env["ampdet"]["ahi_v"], "alo_v": env["ampdet"]["alo_v"],
               "steps": env["steps"], "steps_per_s": env["steps"] / env["cpu"],
               "calibration_cpu_s": fitted, "cpu_s": env["cpu"] + fitted}
    for key, value in result.items():
        print_figure(key, value)
    return 0


def main(argv=None):
    # A failed run still prints the CPU that it spent, which the CPU report needs
    return bench_figures.main(run_bench, (BenchError, spurmeter.SpurError))


if __name__ == "__main__":
    sys.exit(main())
