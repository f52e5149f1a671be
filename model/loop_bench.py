# ----------------------------------------------------------------------------
# loop_bench.py    Whole transistor loop against the model
# ----------------------------------------------------------------------------
"""`pll.py loop`: the loop at the signoff corner, started with a phase and a frequency error from presets that
short VCO and open-loop runs measure. A settling run, with the fitted oscillator and divider in place of the
VCO and its dividers, carries the loop from that start to lock; the whole transistor deck then runs on from
the settling run's end state, and the fitted model runs from the same start as the settling run. With
COATRAP_LOOP_MODE=control the same start runs with the sampling path off (ss_en low) and the helper tracking,
and the model is not compared."""

import os

import subprocess
from pathlib import Path

import numpy as np

import divstate
import fit_deck
import lockmeter
import loop_split
from figures import cpu_seconds
from loop_split import around
from ngspice_session import BenchError, Session, check_log, read_vectors

ROOT = Path(__file__).resolve().parent.parent
BENCH_CELLS = ["sg13g2_tiehi", "sg13g2_tielo", "sg13g2_buf_1"]

F_TARGET   = 6.4e9
VCO_PERIOD = lockmeter.VCO_PERIOD
REF_PERIOD = lockmeter.REF_PERIOD
MAX_STEP   = VCO_PERIOD / 50
MID_DAC    = 32
MID_AMP    = 8

# ---------------------------------------------------------------- start state
REF_DELAY     = 6e-9
OPEN_SPAN     = REF_PERIOD
START_CODE    = 16
START_VCTRL   = 0.60
WINDOW        = (0.45, 0.75)
CODE_STEP     = 18e6
KVCO_GUESS    = 125e6
CODE_TRIES    = 4
NEAR_CENTRE   = 0.05
AIM_PPM       = 150.0
AIM_TOLERANCE = 40.0
MIN_PPM       = 100.0
MIN_START_PS  = 20.0

# The PFD leaves reset this long before the first reference edge, so no feedback edge reaches it alone
RESET_LEAD = 1.5e-9

# The VCO crossing is placed this far from the first sampling instant
START_OFFSET = 40e-12

# Every run starts the divider at this count and moves the reference instead
DIVIDER_COUNT = 0

# The moved reference may start where the VCO's remaining drift changes sign; a drift under this share of the
# frequency cannot carry a dead loop across the start error
DRIFT_FLOOR = 25e-6

# A secant through two open-loop runs takes over from the VCO run's gain where their vctrl lie this far apart
SECANT_SPAN = 10e-3

# Tank kick at t = 0, centred on the core gate bias, about the steady tank energy (amplitude over coil Q)
KICK = 0.06

# ---------------------------------------------------------------- VCO runs
# The drain supply vdc and the core gate bias vg are read at each run's end and preset in every later deck.
# The first VCO run starts vdc at 0.26 V, the level of an earlier core whose drains sat below its gates; the
# re-biased core's drains are tied to the coil's tap and reach their level (about 0.5 V) within 1 ns of it.
SLOW_NODES  = ["vdc", "vg"]
FIRST_NODES = {"vdc": 0.26}
VCO_SPAN    = 8 * REF_PERIOD
SEARCH_SPAN = 4 * REF_PERIOD
KVCO_SPAN   = 2 * REF_PERIOD
KVCO_STEP   = 0.03
TAIL        = 0.3e-9
TAU_GRID    = np.geomspace(5e-9, 200e-9, 400)

# ---------------------------------------------------------------- settling and transistor runs
MIN_RUN       = 500e-9
MAX_RUN       = 1.2e-6
SETTLE_FACTOR = 1.5

# The settling run's tank is the fitted oscillator's ideal source, so its step need not resolve a transistor
# VCO's cycle. At T/25 the settling run's phase errors at typ stayed within 0.04 ps of those at T/50, and at
# T/16 within 0.09 ps of those at T/25, with the same settling time, for 0.74 of the CPU.
SETTLE_STEP = VCO_PERIOD / 16

# The transistor run starts from the settling run's end state and lasts this many reference cycles, more
# in steps of TRANSISTOR_STEP up to TRANSISTOR_MAX while it does not meet the lock test
TRANSISTOR_CYCLES = 20
TRANSISTOR_STEP   = 4
TRANSISTOR_MAX    = 36

# ---------------------------------------------------------------- pure steps, tested alone

def next_code(seen, target=F_TARGET, step=CODE_STEP):
    """Next band code from {code: settled frequency at the same vctrl}. Higher codes add bank capacitance,
    so the frequency falls with the code; the step is taken from the two measured codes nearest the target."""
    if not seen:
        raise BenchError("no code measured")
    codes = sorted(seen, key=lambda code: abs(seen[code] - target))
    code = codes[0]
    if len(codes) > 1:
        other = codes[1]
        step = (seen[other] - seen[code]) / (code - other)
        if step <= 0:
            raise BenchError(f"frequency does not fall from code {min(code, other)} to {max(code, other)}")
    return int(np.clip(code + np.round((seen[code] - target) / step), 0, 31))


def aim(frequency, vctrl, kvco, target):
    """vctrl that moves a VCO measured at (vctrl, frequency) to target along a line of slope kvco."""
    if not kvco > 0:
        raise BenchError(f"VCO gain {kvco / 1e6:.1f} MHz/V is not positive")
    return vctrl + (target - frequency) / kvco


def choose_code(measure, target=F_TARGET, start=START_CODE, vctrl=START_VCTRL, window=WINDOW, tries=CODE_TRIES,
                near=NEAR_CENTRE):
    """Band code and vctrl for target. measure(code, vctrl) returns (settled frequency, VCO gain) at that
    code and vctrl; a code is taken once its own line puts target inside window, and a code that puts it
    more than near from vctrl is weighed against its neighbour toward vctrl, so the loop runs near mid-range
    gain."""
    seen, wanted, code = {}, {}, start

    def try_code(code):
        frequency, kvco = measure(code, vctrl)
        seen[code] = frequency
        wanted[code] = aim(frequency, vctrl, kvco, target)
        return window[0] <= wanted[code] <= window[1]

    for _ in range(tries):
        if try_code(code):
            break
        code = next_code(seen, target)
        if code in seen:
            raise BenchError(f"band search returned to code {code}")
    else:
        raise BenchError(f"no band code puts {target / 1e9:.4f} GHz inside {window[0]:.2f} to {window[1]:.2f} V")

    # Higher codes lower the frequency, so a target above vctrl's reach is nearer at the code below
    if abs(wanted[code] - vctrl) > near:
        other = code - 1 if wanted[code] > vctrl else code + 1
        if 0 <= other <= 31 and (other in wanted or try_code(other)) and window[0] <= wanted[other] <= window[1] \
                and abs(wanted[other] - vctrl) < abs(wanted[code] - vctrl):
            code = other
    return code, wanted[code], seen


def settled_value(times, values, grid=TAU_GRID):
    """(final value, time constant) of a + b exp(-t / tau) fitted to samples, tau from a grid. A record with
    no decay gives its last value."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.size < 4 or times.size != values.size or not np.all(np.isfinite(values)):
        raise BenchError(f"{times.size} samples for a settling fit, at least 4 needed")
    best = None
    for tau in grid:
        matrix = np.column_stack([np.ones_like(times), np.exp(-(times - times[0]) / tau)])
        coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
        residual = float(np.sum((matrix @ coefficients - values) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(coefficients[0]), float(tau))
    spread = np.ptp(values)
    if spread == 0:
        return float(values[-1]), np.inf

    # An extrapolation far beyond the recorded change is an ill-conditioned fit, not a settled value
    if abs(best[1] - values[-1]) > 3 * spread:
        return float(values[-1]), np.inf
    return best[1], best[2]


def window_frequencies(rising, starts, span):
    """Mean frequency over [start, start + span] for each start, from the interpolated crossing count."""
    starts = np.asarray(starts, float)
    if rising.size < 2 or starts.size == 0 or starts[0] < rising[0] or starts[-1] + span > rising[-1]:
        raise BenchError("a frequency window lies outside the VCO record")
    count = np.interp(np.concatenate([starts, starts + span]), rising, np.arange(rising.size))
    return (count[starts.size:] - count[:starts.size]) / span


def wrap(value):
    return (value + REF_PERIOD / 2) % REF_PERIOD - REF_PERIOD / 2


def reference_periods(error):
    """Whole VCO periods by which the reference moves on to meet the feedback edge, from the feedback-edge
    error at the unmoved reference; returns the periods and the error left."""
    periods = int(np.round(wrap(error) / VCO_PERIOD)) % 32
    return periods, wrap(error - periods * VCO_PERIOD)


def gain_between(first, second, kvco, span=SECANT_SPAN):
    """VCO gain for the next vctrl correction: the secant through two open-loop runs where their vctrl lie
    span apart or more and the secant lies within a factor of 2 of kvco, else kvco."""
    step = second["vctrl"] - first["vctrl"]
    if abs(step) < span:
        return kvco
    secant = (second["f"] - first["f"]) / step
    return secant if 0.5 * kvco <= secant <= 2 * kvco else kvco


def start_side(drift):
    """Sign of the settled frequency error: opposite to the VCO's own settling drift, so the drift never
    carries the open-loop VCO through the target. A VCO with no drift starts slow."""
    return -1.0 if drift >= 0 else 1.0


# ---------------------------------------------------------------- environment and ngspice

def corner_environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    env = {"header": Path(os.environ["SIGNOFF_HEADER"]), "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
           "dir": Path(os.environ["SIGNOFF_DIR"]), "vdd": float(os.environ["SIGNOFF_VDD"]),
           "corner": os.environ["SIGNOFF_CORNER"]}
    for key in ("header", "netlist"):
        if not env[key].is_file():
            raise BenchError(f"{env[key]} is missing")
    env["kit"] = env["dir"] / "bench_cells.spice"
    try:
        env["kit"].write_text(fit_deck.kit_cells(fit_deck.defined_subcircuits(env["netlist"]), BENCH_CELLS))
    except fit_deck.FitError as error:
        raise BenchError(str(error)) from None

    # Divider clock-gate bias until the first open-loop run measures it
    env["vclock"] = 0.69
    env["steps"] = 0
    env["amp"] = MID_AMP
    return env


def simulate(env, name, deck, save):
    """Runs one batch deck in the bench folder and returns its vectors."""
    folder = env["dir"]
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    check_log(name, (folder / f"{name}.log").read_text(errors="replace"), result.returncode)
    vectors = read_vectors(folder / f"{name}.raw", save)
    env["steps"] += vectors["time"].size - 1
    return vectors


# ---------------------------------------------------------------- decks

def batch_control(name, stop, save):
    """Control section of a batch deck: one transient to stop, saving only the vectors read."""
    return f"""
.control
set num_threads=1
set filetype=binary
save {' '.join(save)}
tran {MAX_STEP:.6e} {stop:.6e} 0 {MAX_STEP:.6e}
write {name}.raw {' '.join(save)}
.endc"""


def tank_kick(nodes):
    centre = nodes.get("vg", 0.57)
    return {"tkp": centre + KICK / 2, "tkn": centre - KICK / 2}


def vco_deck(env, name, code, vctrl, nodes, stop, step_at=None):
    """The VCO with its bias and DAC at one code, vctrl held by a source and the tank's readers as
    capacitance. With step_at, vctrl rises by KVCO_STEP at that time for the gain."""
    vdd = env["vdd"]
    bands = "\n".join(f"vb{bit}     b{bit} 0 {vdd * (code >> bit & 1):.4g}" for bit in (4, 3, 2, 1, 0))
    amps = "\n".join(f"va{bit}     a{bit} 0 {vdd * (env['amp'] >> bit & 1):.4g}" for bit in (3, 2, 1, 0))
    dacs = "\n".join(f"vd{bit}     d{bit} 0 {vdd * (MID_DAC >> bit & 1):.4g}" for bit in (5, 4, 3, 2, 1, 0))
    if step_at is None:
        control = f"vctl    vctrl 0 {vctrl:.6g}"
    else:
        control = (f"vctl    vctrl 0 pwl(0 {vctrl:.6g} {step_at:.6e} {vctrl:.6g} {step_at + 20e-12:.6e} "
                   f"{vctrl + KVCO_STEP:.6g})")
    ic = tank_kick(nodes) | {f"xvco.{node}": value for node, value in nodes.items()}
    save = vco_save()
    return f"""* coatrap loop VCO run {name} {env['corner']}
.include {env['header']}
.include {env['netlist']}
.include {env['kit']}

* ---------------------------------------------------------------- supply, codes and vctrl
vdd     vdd 0 {vdd}
{bands}
{amps}
{dacs}
{control}

* ---------------------------------------------------------------- oscillator, bias and DAC
xvco    vdd 0 tkp tkn vctrl vtrk b4 b3 b2 b1 b0 a3 a2 a1 a0 vbn vco
xdac    vdd 0 d5 d4 d3 d2 d1 d0 vtrk vlo vhi dac
xbias   vdd 0 0 vbn ibp_ss ibp_dz ibn_div ibn_buf bias
vdiv    ibn_div 0 0.7
vbuf    ibn_buf 0 0.7
vss_ss  vdd ibp_ss 0
vss_dz  vdd ibp_dz 0

* Tank readers (sspd, buf, div2, ampdet) and route as capacitance, sized so that this deck runs within a few
* MHz of the whole deck at typ. The open-loop runs on the whole deck correct the rest. With the readers placed
* the deck ran four times slower and still 8 MHz from the whole deck.
ctkp    tkp 0 92f
ctkn    tkn 0 92f
cw_vlo  vlo 0 10f
cw_vhi  vhi 0 10f

.ic {' '.join(f'v({node})={value:.6g}' for node, value in ic.items())}
.options method=trap
{batch_control(name, stop, save)}
.end
"""


def vco_save():
    return ["v(tkp)", "v(tkn)"] + [f"v(xvco.{node})" for node in SLOW_NODES]


def top_deck(env, name, start, stop=None, save=(), osc=None):
    """The whole Coatrap deck with bench logic levels from tie cells. start holds code, vctrl, state, ref_delay,
    the VCO presets and the enables (ss_en, fll_en, trk), and may hold c1 apart from vctrl. With osc the
    fitted oscillator and divider of those parameters replace the VCO and its dividers. Without stop the
    control section is left to a session."""
    vdd = env["vdd"]
    high, low = "tie_hi", "tie_lo"
    level = lambda bit: high if bit else low
    bits = [level(start["code"] >> bit & 1) for bit in (4, 3, 2, 1, 0)]
    dac = [level(MID_DAC >> bit & 1) for bit in (5, 4, 3, 2, 1, 0)]
    amp = [level(env["amp"] >> bit & 1) for bit in (3, 2, 1, 0)]
    ports = (["ref", "outp", "outn"] + bits + dac + amp
             + [level(start["ss_en"]), level(start["fll_en"]), level(start["trk"]), low, "rst", low, low, high,
                "hi", "lo", "far", "act", "ahi", "alo"])
    release = start["ref_delay"] - RESET_LEAD

    ic = {"xpll.vctrl": start["vctrl"], "xpll.xlpf.c1top": start.get("c1", start["vctrl"])}
    if osc is None:
        top, cell = f".include {ROOT}/circuits/coatrap.sp", "coatrap"
        ic |= {f"xpll.{net}": value for net, value in tank_kick(start["nodes"]).items()}
        ic |= {f"xpll.xvco.{node}": value for node, value in start["nodes"].items()}
        ic |= divstate.preset(start["state"], vdd, start.get("vclock", env["vclock"]), KICK)
    else:
        path = env["dir"] / f"{name}_top.sp"
        path.write_text(loop_split.settle_top((ROOT / "circuits" / "coatrap.sp").read_text(), osc))
        top, cell = f".include {ROOT}/model/osc_fit.sp\n.include {path}", "coatrap_settle"

        # Without it the operating point leaves the integrator at its leak resistance times any vctrl offset
        ic["xpll.xosc.excess"] = 0.0

    control = batch_control(name, stop, save) if stop is not None else ""

    return f"""* coatrap loop {name} {env['corner']}
.include {env['header']}
.include {env['netlist']}
.include {env['kit']}
{top}

* ---------------------------------------------------------------- supplies
vdda    vdd_ip  0  {vdd}
vddl    vdd_lg  0  {vdd}

* ---------------------------------------------------------------- reference, 50 ohm source
vref    ref_src 0  pulse(0 {vdd} {start['ref_delay']:.6e} 30p 30p {REF_PERIOD / 2 - 30e-12:.6e} {REF_PERIOD:.6e})
rref    ref_src ref 50

* ---------------------------------------------------------------- bench logic levels
xtiehi  tie_hi  vdd_lg 0 sg13g2_tiehi
xtielo  tie_lo  vdd_lg 0 sg13g2_tielo

* PFD reset as the sequencer drives it: held until just before the first reference edge
vrst    rst_in  0  pwl(0 {vdd} {release:.6e} {vdd} {release + 50e-12:.6e} 0)
xrst    rst     rst_in vdd_lg 0 sg13g2_buf_1

* ---------------------------------------------------------------- PLL
xpll    vdd_ip 0 {' '.join(ports)} {cell}

* ---------------------------------------------------------------- next stages
* Output-buffer load: 300 um of wire as a pi of 30 ohm and 2 x 30 fF, then 60 fF
cwp1    outp    0  30f
rwp     outp    outp_far 30
cwp2    outp_far 0 30f
cnp     outp_far 0 60f
cwn1    outn    0  30f
rwn     outn    outn_far 30
cwn2    outn_far 0 30f
cnn     outn_far 0 60f

* Synchroniser inputs of the logic
xsync_hi  sync_hi  hi  vdd_lg 0 sg13g2_buf_1
xsync_lo  sync_lo  lo  vdd_lg 0 sg13g2_buf_1
xsync_far sync_far far vdd_lg 0 sg13g2_buf_1
xsync_act sync_act act vdd_lg 0 sg13g2_buf_1
xsync_ahi sync_ahi ahi vdd_lg 0 sg13g2_buf_1
xsync_alo sync_alo alo vdd_lg 0 sg13g2_buf_1

.ic {' '.join(f'v({node})={value:.6g}' for node, value in ic.items())}
.options method=trap
{control}
.end
"""


# ---------------------------------------------------------------- VCO runs

def vco_run(env, name, code, vctrl, nodes, kvco=False, span=VCO_SPAN):
    """Settled frequency, the slow nodes' settled values and, with kvco, the gain of one VCO run. The
    frequency and nodes are read per reference period from the first reference edge and extrapolated to
    their settled values; the open-loop window's frequency is returned as well for the drift."""
    stop = REF_DELAY + span + (KVCO_SPAN + REF_PERIOD if kvco else 0) + TAIL
    step_at = REF_DELAY + span if kvco else None
    vectors = simulate(env, name, vco_deck(env, name, code, vctrl, nodes, stop, step_at), vco_save())
    time = vectors["time"]
    rising = lockmeter.crossings(time, vectors["v(tkp)"] - vectors["v(tkn)"], 0.0)
    if rising.size < 0.8 * stop / VCO_PERIOD:
        raise BenchError(f"{name}: the VCO did not oscillate ({rising.size} crossings)")
    starts = REF_DELAY + REF_PERIOD * np.arange(int(round(span / REF_PERIOD)))
    frequencies = window_frequencies(rising, starts, REF_PERIOD)
    middles = starts + REF_PERIOD / 2
    settled, tau = settled_value(middles, frequencies)
    early = window_frequencies(rising, [REF_DELAY], OPEN_SPAN)[0]

    values = {}
    for node in SLOW_NODES:
        wave = vectors[f"v(xvco.{node})"]
        means = [wave[(time >= begin) & (time < begin + REF_PERIOD)].mean() for begin in starts]
        values[node] = settled_value(middles, means)[0]

    result = {"f": settled, "f_early": early, "f_last": frequencies[-1], "tau": tau, "nodes": values, "rising": rising,
              "kvco": np.nan}
    if kvco:
        after = window_frequencies(rising, [step_at + REF_PERIOD], KVCO_SPAN)[0]
        trend = (frequencies[-1] - frequencies[-2]) / REF_PERIOD
        before = frequencies[-1] + trend * (step_at + REF_PERIOD + KVCO_SPAN / 2 - middles[-1])
        result["kvco"] = (after - before) / KVCO_STEP
    return result


# ---------------------------------------------------------------- open-loop runs

OPEN_SAVE = ["v(xpll.tkp)", "v(xpll.tkn)", "v(ref)", "v(xpll.fbk)", "v(xpll.xsspd.trk)", "v(xpll.ibn_div)",
             "v(xpll.vctrl)"]


def open_loop(env, start, label):
    """Frequency, sampling delay and feedback-edge error of the whole deck with both pumps off."""
    stop = start["ref_delay"] + OPEN_SPAN + 0.6e-9
    name = f"open_{label}"
    state = dict(start, ss_en=0, fll_en=0, trk=0)
    vectors = simulate(env, name, top_deck(env, name, state, stop, OPEN_SAVE), OPEN_SAVE)
    env["vclock"] = float(vectors["v(xpll.ibn_div)"][-1])
    time = vectors["time"]
    rising = lockmeter.crossings(time, vectors["v(xpll.tkp)"] - vectors["v(xpll.tkn)"], 0.0)
    if rising.size < 20 or rising[-1] < start["ref_delay"] + OPEN_SPAN:
        raise BenchError(f"{name}: the VCO did not oscillate ({rising.size} crossings)")
    frequency = window_frequencies(rising, [start["ref_delay"]], OPEN_SPAN)[0]

    # The sampling switches are NMOS on trk, so the sample is taken on its falling edge
    edges = lockmeter.crossings(time, vectors["v(ref)"], env["vdd"] / 2)
    track = lockmeter.crossings(time, vectors["v(xpll.xsspd.trk)"], env["vdd"] / 2, rising=False)
    fbk = lockmeter.crossings(time, vectors["v(xpll.fbk)"], env["vdd"] / 2)
    if edges.size < 1 or track.size < 1 or fbk.size < 1:
        raise BenchError(f"{name}: missing edges (ref {edges.size}, trk {track.size}, fbk {fbk.size})")
    sample_delay = float(np.median([track[track > edge][0] - edge for edge in edges if np.any(track > edge)]))
    first_sample = edges[0] + sample_delay
    vco_offset = rising[np.argmin(np.abs(rising - first_sample))] - first_sample
    fbk_error = wrap(fbk[-1] - edges[np.argmin(np.abs(edges - fbk[-1]))])
    drift = float(vectors["v(xpll.vctrl)"][-1] - vectors["v(xpll.vctrl)"][0])
    if abs(drift) > 2e-3:
        raise BenchError(f"{name}: vctrl drifted {drift * 1e3:.1f} mV with both pumps off")
    return {"f": frequency, "sample_delay": sample_delay, "vco_offset": vco_offset, "fbk_error": fbk_error,
            "vctrl": start["vctrl"], "first_sample": first_sample, "rising": rising, "fbk_edges": fbk, "time": time,
            "tkp": vectors["v(xpll.tkp)"], "tkn": vectors["v(xpll.tkn)"]}


# ---------------------------------------------------------------- start state

def drift_at(run, start):
    """VCO run's settled frequency less its frequency over the open-loop window from start: the drift that an
    open-loop run's reading still has to make."""
    return run["f"] - window_frequencies(run["rising"], [start], OPEN_SPAN)[0]


def find_start(env, lock_error=None, calibrate=None):
    """Band code, presets, vctrl for the aimed settled frequency error, phase and reference delay, and the
    fitted oscillator of the settling run. lock_error(code, vctrl) gives the phase error at which the loop
    will lock, so that the start lies START_OFFSET from it; without it the start is placed from the
    sampling instant. calibrate(code, vctrl) gives the calibrated amp code there, which every deck from
    then on presets: first at the band search's start and again at the band code it finds."""
    if calibrate is not None:
        env["amp"] = calibrate(START_CODE, START_VCTRL)
    first = vco_run(env, f"vco_c{START_CODE}", START_CODE, START_VCTRL, FIRST_NODES, kvco=True)
    nodes = first["nodes"]
    runs = {START_CODE: first}
    if not 0.3 * KVCO_GUESS < first["kvco"] < 3 * KVCO_GUESS:
        raise BenchError(f"VCO gain at code {START_CODE} read {first['kvco'] / 1e6:.1f} MHz/V")

    # Band search: one VCO run at each new code, from the first run's settled nodes, with its gain
    def measure(code, vctrl):
        if code not in runs:
            runs[code] = vco_run(env, f"vco_c{code}", code, vctrl, nodes, span=SEARCH_SPAN)
        return runs[code]["f"], first["kvco"]

    code, vctrl, seen = choose_code(measure)
    if calibrate is not None and code != START_CODE:
        env["amp"] = calibrate(code, vctrl)

    # At the chosen code: settling drift from the loop's own presets, gain, and the aimed frequency
    here = vco_run(env, f"vco_start_c{code}", code, vctrl, nodes, kvco=True, span=SEARCH_SPAN)
    drift = drift_at(here, REF_DELAY)
    side = start_side(drift)
    target = F_TARGET * (1 + side * AIM_PPM * 1e-6)
    kvco = here["kvco"]
    if not 0.3 * KVCO_GUESS < kvco < 3 * KVCO_GUESS:
        raise BenchError(f"VCO gain at code {code} read {kvco / 1e6:.1f} MHz/V")
    vctrl = aim(here["f"], vctrl, kvco, target)

    # Whole deck, pumps off, frequency read over the first reference period: the reference's start moves the
    # tank by several MHz, so every reading starts at the reference. The first run corrects vctrl and places
    # the phase, the second reads the start as the loop will run it, and a third follows a correction where
    # that reading lies over AIM_TOLERANCE from the aim. The divider starts at one count in every run, because
    # its preset moves the tank's early frequency by up to 100 ppm.
    start = {"code": code, "vctrl": vctrl, "nodes": nodes, "state": DIVIDER_COUNT, "ref_delay": REF_DELAY}
    first_open = open_loop(env, start, f"c{code}_a")
    first_open["f"] += drift
    vctrl = aim(first_open["f"], vctrl, kvco, target)

    # Start phase: VCO crossing START_OFFSET from the lock point, on the side the drift carries the phase
    # away from, and the reference moved on by whole VCO periods to meet the feedback edge. The loop locks
    # 20 to 40 ps before the sampling instant read at trk's mid-swing, so a start placed from that instant
    # alone lay up to half a VCO period from lock.
    lock_offset = 0.0
    if lock_error is not None:
        lock_offset = around(lock_error(code, vctrl) - first_open["sample_delay"])
    offset = (-START_OFFSET if drift > 0 else START_OFFSET) + lock_offset
    shift = (first_open["vco_offset"] - offset) % VCO_PERIOD
    periods, _ = reference_periods(first_open["fbk_error"] - shift)
    start = dict(start, vctrl=vctrl, ref_delay=REF_DELAY + shift + periods * VCO_PERIOD)
    drift = drift_at(here, start["ref_delay"])
    if start_side(drift) != side and abs(drift) > DRIFT_FLOOR * F_TARGET:
        raise BenchError(f"the VCO drifts {drift / 1e6:+.3f} MHz from the loop's start, toward the aimed side")
    final = open_loop(env, start, f"c{code}_b")
    final["f"] += drift
    opens = 2
    if abs(final["f"] / target - 1) > AIM_TOLERANCE * 1e-6:
        vctrl = aim(final["f"], vctrl, gain_between(first_open, final, kvco), target)
        start = dict(start, vctrl=vctrl)
        final = open_loop(env, start, f"c{code}_c")
        final["f"] += drift
        opens += 1
    settled = final["f"]
    gain = gain_between(first_open, final, kvco)

    # The last run's own phase trims the reference by the few picoseconds that its vctrl moved the VCO
    trim = around(final["vco_offset"] - offset)
    predicted = wrap(final["fbk_error"] - trim)
    if abs(predicted) > VCO_PERIOD:
        raise BenchError(f"the feedback edge starts {predicted * 1e12:.1f} ps from the reference")
    start.update(ref_delay=start["ref_delay"] + trim, vclock=env["vclock"])

    # Fitted oscillator: the last open-loop run's tank and feedback edge, its crossing by the first
    # sampling instant placed where the trimmed reference expects it
    osc = loop_split.fit_oscillator(final["time"], final["tkp"], final["tkn"], final["rising"], final["fbk_edges"],
                                    final["first_sample"], settled, REF_PERIOD / 2)
    osc.update(v0=vctrl, kvco=gain, high=env["vdd"])
    details = {
        "band_code": code, "codes_tried": len(seen), "open_runs": opens, "vctrl_preset_v": vctrl,
        "kvco_mhz_per_v": kvco / 1e6,
        "vco_drift_mhz": drift / 1e6, "vco_settle_ns": here["tau"] * 1e9, "f_open_settled_hz": settled,
        "start_freq_error_ppm": abs(settled / F_TARGET - 1) * 1e6, "start_freq_side": side,
        "sample_delay_ps": final["sample_delay"] * 1e12, "divider_state": start["state"],
        "reference_periods": periods, "fbk_predicted_error_ps": predicted * 1e12,
        "full_less_vco_mhz": (first_open["f"] - here["f"]) / 1e6, "lock_offset_ps": lock_offset * 1e12,
        "osc_kvco_mhz_per_v": gain / 1e6, "osc_amplitude_v": osc["amp"], "osc_count": osc["count"],
    }
    return start, details, osc


# ---------------------------------------------------------------- settling run

SETTLE_SAVE = ["v(xpll.tkp)", "v(xpll.tkn)", "v(ref)", "v(xpll.vctrl)", "v(xpll.xlpf.c1top)", "v(xpll.fbk)", "v(act)",
               "v(far)"]
TRANSISTOR_SAVE = ["v(xpll.tkp)", "v(xpll.tkn)", "v(ref)", "v(xpll.vctrl)", "v(xpll.fbk)", "v(act)", "v(far)",
                   "i(vdda)"]


def lock_figures(env, vectors):
    time = vectors["time"]
    tank = vectors["v(xpll.tkp)"] - vectors["v(xpll.tkn)"]
    return lockmeter.lock_state(time, tank, vectors["v(ref)"], env["vdd"], vectors["v(act)"], vectors["v(far)"])


def finish(session, name):
    status = session.close()
    if status != 0:
        raise BenchError(f"{name}: ngspice exited with {status}")


def settle_run(env, start, osc, name="settle"):
    """The loop with the fitted oscillator from start, run to MIN_RUN and on to SETTLE_FACTOR times its
    settling time where that is longer; returns the vectors and the lock figures."""
    session = Session(env, name, top_deck(env, name, start, osc=osc), SETTLE_SAVE)
    try:
        stop = MIN_RUN
        while True:
            session.run_to(stop, MAX_RUN, SETTLE_STEP)
            vectors = session.vectors()
            state = lock_figures(env, vectors)
            needed = start["ref_delay"] + SETTLE_FACTOR * state["settle_s"]
            if not (state["locked"] and np.isfinite(needed)) or needed <= vectors["time"][-1] \
                    or stop >= MAX_RUN - REF_PERIOD:
                break
            stop = min(needed + 2 * REF_PERIOD, MAX_RUN - REF_PERIOD)
    except BaseException:
        session.abort()
        raise
    finish(session, name)
    env["steps"] += vectors["time"].size - 1
    return vectors, state


def handover(env, start, vectors, state, gain):
    """Start of the transistor run from the settling run's end: vctrl and C1 a reference lead before one of
    its last reference edges, and the reference delay that reproduces its settled phase and feedback edge on
    the transistor tank."""
    time, vdd = vectors["time"], env["vdd"]
    errors = state["errors"]
    final_error = errors[-lockmeter.LOCK_CYCLES:].mean()
    edges = state["edges"]
    start_fbk = lockmeter.feedback_error(time, vectors["v(xpll.fbk)"], vectors["v(ref)"], vdd,
                                         start["ref_delay"] - RESET_LEAD)
    final_fbk = lockmeter.feedback_error(time, vectors["v(xpll.fbk)"], vectors["v(ref)"], vdd,
                                         edges[-3] + REF_PERIOD / 2)
    last = time >= edges[-lockmeter.LOCK_CYCLES]
    step = gain * (vectors["v(xpll.vctrl)"][last].mean() - start["vctrl"])
    delay = loop_split.handover_delay(start["ref_delay"], errors[0], final_error, start_fbk, final_fbk, step,
                                      F_TARGET)
    point = loop_split.handover_point(edges, delay, time[-1])
    vctrl = float(np.interp(point, time, vectors["v(xpll.vctrl)"]))
    c1 = float(np.interp(point, time, vectors["v(xpll.xlpf.c1top)"]))
    figures = {"handover_ns": point * 1e9, "handover_vctrl_v": vctrl, "handover_c1_v": c1,
               "handover_ref_delay_ns": delay * 1e9, "settle_run_final_fbk_ps": final_fbk * 1e12}
    return dict(start, vctrl=vctrl, c1=c1, ref_delay=delay), figures


def transistor_run(env, start, name="transistor"):
    """The whole transistor deck from the handover for TRANSISTOR_CYCLES reference cycles, more while it
    does not meet the lock test, up to TRANSISTOR_MAX."""
    session = Session(env, name, top_deck(env, name, start), TRANSISTOR_SAVE)
    end = lambda cycles: start["ref_delay"] + cycles * REF_PERIOD + VCO_PERIOD
    try:
        cycles = TRANSISTOR_CYCLES
        while True:
            session.run_to(end(cycles), end(TRANSISTOR_MAX) + REF_PERIOD, MAX_STEP)
            vectors = session.vectors()
            state = lock_figures(env, vectors)
            if state["locked"] or cycles >= TRANSISTOR_MAX:
                break
            cycles += TRANSISTOR_STEP
    except BaseException:
        session.abort()
        raise
    finish(session, name)
    env["steps"] += vectors["time"].size - 1
    return vectors, state


def write_compare_files(folder, start, state, settled, amp):
    """Start state and phase-error response of the settling run, for the model comparison."""
    lines = ["# start state of the loop's settling run, written by model/loop_bench.py",
             f"band {start['code']}", f"dac {MID_DAC}", f"amp {amp}", f"vctrl_v {start['vctrl']:.6f}",
             f"c1_v {start['vctrl']:.6f}", f"start_error_s {state['start_error_ps'] * 1e-12:.6e}",
             f"f_open_hz {settled:.1f}", f"trk {start['trk']}", f"ss_en {start['ss_en']}"]
    (folder / "loop_start.txt").write_text("\n".join(lines) + "\n")
    table = np.column_stack([state["edges"], state["errors"]])
    np.savetxt(folder / "loop_errors.txt", table, fmt="%.9e",
               header="reference edge (s), phase error (s), written by model/loop_bench.py")


def plot_lock(path, runs, corner, control):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    for label, (state, vectors, offset) in runs.items():
        upper.plot((state["edges"] + offset) * 1e9, state["errors"] * 1e12, ".-", markersize=3, label=label)
        lower.plot((vectors["time"] + offset) * 1e9, vectors["v(xpll.vctrl)"] * 1e3, linewidth=0.8, label=label)
    upper.set_ylabel("phase error (ps)")
    title = "sampling path off" if control else "loop"
    upper.set_title(f"{title.capitalize()}, {corner} corner (schematic)")
    upper.grid(True, alpha=0.3)
    upper.legend(fontsize=7)
    lower.set_ylabel("vctrl (mV)")
    lower.set_xlabel("time (ns)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def cpu_total(start):
    return cpu_seconds() - start


def run_figures(prefix, state, run_length):
    return {
        f"{prefix}_locked": state["locked"], f"{prefix}_span_ps": state["span_ps"],
        f"{prefix}_period_ppm": state["period_ppm"], f"{prefix}_act_set": state["act"],
        f"{prefix}_far_set": state["far"], f"{prefix}_start_error_ps": state["start_error_ps"],
        f"{prefix}_final_error_ps": state["final_error_ps"], f"{prefix}_ns": run_length * 1e9,
    }


def run(print_figure, control=False):
    """The loop bench; control runs the same start with the sampling path off and compares no model."""
    begin = cpu_seconds()
    env = corner_environment()
    corner = fit_deck.Corner.from_environment()

    # The model's fit at the loop's codes places the start from the lock point and serves the comparison
    import fit_plant
    import model_compare

    fitted, calibrations = {}, []
    fits = fit_plant.Fits(corner)

    def lock_error(code, vctrl):
        fitted["fit"], error = model_compare.lock_point(corner, code, MID_DAC, env["amp"], vctrl, fits)
        fitted["lock_error_ps"] = error * 1e12
        return error

    # The calibration's VCO runs go to the preset's CPU, the other fits to the comparison's
    def calibrate(code, vctrl):
        before = corner.ledger.total()
        calibrations.append(fit_plant.calibrate(fits, code, vctrl=vctrl))
        fitted["calibration_cpu"] = fitted.get("calibration_cpu", 0.0) + corner.ledger.total() - before
        return calibrations[-1].code

    fit_cpu = lambda: corner.ledger.total() - fitted.get("calibration_cpu", 0.0)
    start, details, osc = find_start(env, lock_error, calibrate)
    start.update(ss_en=0 if control else 1, fll_en=1, trk=1)
    compare_cpu = fit_cpu()
    preset_cpu = cpu_total(begin) - compare_cpu

    mark = cpu_total(begin)
    settle_vectors, settle = settle_run(env, start, osc)
    settle_cpu = cpu_total(begin) - mark
    settle_length = settle_vectors["time"][-1] - start["ref_delay"]
    settled = settle["locked"] and settle_length >= SETTLE_FACTOR * settle["settle_s"] \
        and settle_vectors["time"][-1] >= MIN_RUN

    mark = cpu_total(begin)
    handed, handover_figures = handover(env, start, settle_vectors, settle, osc["kvco"])
    vectors, state = transistor_run(env, handed)
    transistor_cpu = cpu_total(begin) - mark

    time = vectors["time"]
    edges = state["edges"]
    power = lockmeter.mean_power(time, -vectors["i(vdda)"], env["vdd"], edges[-lockmeter.LOCK_CYCLES], edges[-1])
    last = (time >= edges[-lockmeter.LOCK_CYCLES]) & (time <= edges[-1])
    vctrl_final = float(vectors["v(xpll.vctrl)"][last].mean())
    fbk_error = lockmeter.feedback_error(settle_vectors["time"], settle_vectors["v(xpll.fbk)"],
                                         settle_vectors["v(ref)"], env["vdd"], start["ref_delay"] - RESET_LEAD)
    runs = {"settling run": (settle, settle_vectors, 0.0),
            "transistor run": (state, vectors, handover_figures["handover_ns"] * 1e-9)}
    plot_lock(env["dir"] / "lock_transient.png", runs, env["corner"], control)

    # Lock needs the settling run to settle and last SETTLE_FACTOR times its settling time, and the
    # transistor run from its end state to meet the lock test
    locked = settled and state["locked"]

    print("note: locked is the transistor run's lock test after a settled settling run; start_error_ps and "
          "model_error_pct are the settling run's, start_freq_error_ppm the open-loop runs', power_mw the "
          "transistor run's")
    print_figure("locked", int(locked))
    print_figure("start_error_ps", settle["start_error_ps"])
    print_figure("start_freq_error_ppm", details["start_freq_error_ppm"])
    print_figure("power_mw", power * 1e3)

    figures = {"sampling_path": start["ss_en"], "amp_code": env["amp"],
               "amp_cal_start_code": calibrations[0].code, "amp_cal_readings": sum(len(c.readings) for c in calibrations),
               "amp_cal_amplitude_v": calibrations[-1].amplitude,
               "amp_cal_cpu_s": fitted.get("calibration_cpu", 0.0)}
    figures |= run_figures("settle_run", settle, settle_length)
    figures |= {
        "settle_run_settled": int(settled), "settle_run_settle_ns": settle["settle_s"] * 1e9,
        "settle_run_to_settle": settle_length / settle["settle_s"] if settle["settle_s"] > 0 else np.inf,
        "settle_run_fbk_start_error_ps": fbk_error * 1e12,
    }
    figures |= handover_figures | {"model_lock_error_ps": fitted["lock_error_ps"]}
    figures |= run_figures("transistor_run", state, time[-1] - handed["ref_delay"])
    figures |= {
        "transistor_run_vctrl_final_v": vctrl_final,
        "transistor_run_vctrl_moved_mv": (vctrl_final - start["vctrl"]) * 1e3,
        "vctrl_expected_mv": (F_TARGET - details["f_open_settled_hz"]) / (details["kvco_mhz_per_v"] * 1e6) * 1e3,
    } | {key: value for key, value in details.items() if key != "start_freq_error_ppm"}
    for key, value in figures.items():
        print_figure(key, value)

    # The model runs last, so a failed comparison leaves the loop's own figures in the log
    if not control:
        write_compare_files(env["dir"], start, settle, details["f_open_settled_hz"], env["amp"])
        result = model_compare.compare(env["dir"], corner, fitted.get("fit"))
        compare_cpu = fit_cpu()
        print("note: model_error_pct compares the model with the settling run")
        print_figure("model_error_pct", result.pop("model_error_pct"))
        for key, value in result.items():
            print_figure(key, value)

    print_figure("steps", env["steps"])
    print_figure("preset_cpu_s", preset_cpu)
    print_figure("settle_cpu_s", settle_cpu)
    print_figure("transistor_cpu_s", transistor_cpu)
    print_figure("compare_cpu_s", compare_cpu)
    print_figure("cpu_s", cpu_total(begin))
    if details["start_freq_error_ppm"] < MIN_PPM or settle["start_error_ps"] < MIN_START_PS:
        print("note: the start errors are below the evidence the lock test needs")
    return 0
