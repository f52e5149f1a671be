#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pll.py    Coatrap command benches
# ----------------------------------------------------------------------------
"""Command benches of the Coatrap PLL. `pll.py loop` runs the whole transistor loop at the corner that
signoff sets (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_CORNER)."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lockmeter  # noqa: E402
import rawfile  # noqa: E402
import spur_bench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
BENCH_CELLS = ["sg13g2_tiehi", "sg13g2_tielo", "sg13g2_buf_1"]

F_TARGET = 6.4e9
VCO_PERIOD = lockmeter.VCO_PERIOD
REF_PERIOD = lockmeter.REF_PERIOD
REF_DELAY = 6e-9
OPEN_SPAN = 3 * REF_PERIOD
MAX_STEP = VCO_PERIOD / 50
MID_DAC = 32
MID_AMP = 8
CODE_STEP = 24e6

# The PFD leaves reset this long before the first reference edge, so no feedback edge reaches it alone
RESET_LEAD = 1.5e-9

# Start phase: the VCO crossing is placed this far from the first sampling instant
START_OFFSET = 35e-12

# Tank kick at t = 0, so the measured and the locked runs share one start-up. It is centred on the core gate
# bias, where the tank settles, and carries about the steady tank energy (amplitude over coil Q).
KICK = 0.06


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- decks

def tank_kick(env):
    centre = env["vco_nodes"].get("xpll.xvco.vg", 0.57)
    return {"tkp": centre + KICK / 2, "tkn": centre - KICK / 2}


def kit_cells(defined):
    """Bench kit cells not already in the signoff netlist, copied from the kit's SPICE."""
    text = STDCELLS.read_text()
    blocks = []
    for name in BENCH_CELLS:
        if name.lower() in defined:
            continue
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise BenchError(f"kit cell {name} is not in {STDCELLS}")
        blocks.append(match[0])
    return "\n".join(blocks) + "\n"


def defined_subcircuits(path):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", Path(path).read_text(), re.M | re.I)}


def top_deck(env, name, code, vctrl, state, ref_delay, stop, sampling, save):
    """The whole Coatrap transistor deck with bench logic levels from tie cells."""
    import divstate

    vdd = env["vdd"]
    high, low = "tie_hi", "tie_lo"
    bits = [high if code >> bit & 1 else low for bit in (4, 3, 2, 1, 0)]
    dac = [high if MID_DAC >> bit & 1 else low for bit in (5, 4, 3, 2, 1, 0)]
    enable = high if sampling else low
    amp = [high if MID_AMP >> bit & 1 else low for bit in (3, 2, 1, 0)]
    ports = (["ref", "outp", "outn"] + bits + dac + amp
             + [enable, enable, high if sampling else low, low, "rst", low, low, "hi", "lo", "far", "act"])
    release = ref_delay - RESET_LEAD

    ic = {"xpll.vctrl": vctrl, "xpll.xlpf.c1top": vctrl}
    ic |= {f"xpll.{net}": value for net, value in tank_kick(env).items()}
    ic |= env["vco_nodes"]
    ic |= divstate.preset(state, vdd, env["vclock"], KICK)

    return f"""* coatrap {name} {env['corner']}
.include {env['header']}
.include {env['netlist']}
.include {env['kit']}
.include {ROOT}/circuits/coatrap.sp

* ---------------------------------------------------------------- supplies
vdda    vdd_ip  0  {vdd}
vddl    vdd_lg  0  {vdd}

* ---------------------------------------------------------------- reference, 50 ohm source
vref    ref_src 0  pulse(0 {vdd} {ref_delay:.6e} 30p 30p {REF_PERIOD / 2 - 30e-12:.6e} {REF_PERIOD:.6e})
rref    ref_src ref 50

* ---------------------------------------------------------------- bench logic levels
xtiehi  tie_hi  vdd_lg 0 sg13g2_tiehi
xtielo  tie_lo  vdd_lg 0 sg13g2_tielo

* PFD reset as the sequencer drives it: held until just before the first reference edge
vrst    rst_in  0  pwl(0 {vdd} {release:.6e} {vdd} {release + 50e-12:.6e} 0)
xrst    rst     rst_in vdd_lg 0 sg13g2_buf_1

* ---------------------------------------------------------------- PLL
xpll    vdd_ip 0 {' '.join(ports)} coatrap

* ---------------------------------------------------------------- next stages
* Output buffer load: 300 um of wire as a pi of 30 ohm and 2 x 30 fF, then 60 fF.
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

.ic {' '.join(f'v({node})={value:.6g}' for node, value in ic.items())}
.options method=trap

.control
set num_threads=1
set filetype=binary
save {' '.join(save)}
tran {MAX_STEP:.6e} {stop:.6e} 0 {MAX_STEP:.6e}
write {name}.raw {' '.join(save)}
.endc
.end
"""


def simulate(env, name, deck):
    """Run one deck in the bench folder; returns its vectors and the CPU seconds it took."""
    folder = env["dir"]
    (folder / f"{name}.sp").write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = (folder / f"{name}.log").read_text(errors="replace")
    problems = [line for line in text.splitlines()
                if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                             r"interrupted due to error|no such command|Unable to open", line)]
    if result.returncode != 0 or problems:
        raise BenchError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(problems[:3])}")
    return rawfile.read(folder / f"{name}.raw"), cpu


# ---------------------------------------------------------------- VCO steady state

# Slow VCO nodes: the drain supply behind its current source and the core gate bias settle over
# 100 to 200 ns after start-up, so every deck presets them from this run.
SLOW_NODES = ["vdc", "vg"]
SETTLE_STOP = 250e-9


def settle_deck(env, name, code, vctrl, presets):
    vdd = env["vdd"]
    ic = tank_kick(env)
    ic |= {node.removeprefix("xpll."): value for node, value in presets.items()}
    bands = "\n".join(f"vb{bit}     b{bit} 0 {vdd * (code >> bit & 1):.4g}" for bit in (4, 3, 2, 1, 0))
    bands += "\n" + "\n".join(f"va{bit}     a{bit} 0 {vdd * (MID_AMP >> bit & 1):.4g}" for bit in (3, 2, 1, 0))
    nodes = " ".join(["v(tkp)", "v(tkn)"] + [f"v(xvco.{node})" for node in SLOW_NODES])
    return f"""* coatrap VCO start-up {env['corner']}
.include {env['header']}
.include {env['netlist']}

vdd     vdd 0 {vdd}
vctl    vctrl 0 {vctrl}
{bands}
xvco    vdd 0 tkp tkn vctrl vtrk b4 b3 b2 b1 b0 a3 a2 a1 a0 vbn vco
xdac    vdd 0 vdd 0 0 0 0 0 vtrk vlo vhi dac
xbias   vdd 0 0 vbn ibp_ss ibp_dz ibn_div ibn_buf bias
vdiv    ibn_div 0 0.7
vbuf    ibn_buf 0 0.7
vss_ss  vdd ibp_ss 0
vss_dz  vdd ibp_dz 0

* Tank readers (sspd, buf, div2) and route as capacitance
ctkp    tkp 0 80f
ctkn    tkn 0 80f

.ic {' '.join(f'v({node})={value:.6g}' for node, value in ic.items())}
.options method=trap

.control
set num_threads=1
set filetype=binary
save {nodes}
tran {MAX_STEP:.6e} {SETTLE_STOP:.6e} 0 {MAX_STEP:.6e}
write {name}.raw {nodes}
.endc
.end
"""


def vco_steady_state(env, code, vctrl):
    """Mean of the slow VCO nodes over the last 20 ns of a long start-up at one code and vctrl."""
    env["vco_nodes"] = {}
    vectors, cpu = simulate(env, f"settle_c{code}", settle_deck(env, f"settle_c{code}", code, vctrl, {}))
    window = vectors["time"] > SETTLE_STOP - 20e-9
    return {f"xpll.xvco.{node}": float(vectors[f"v(xvco.{node})"][window].mean()) for node in SLOW_NODES}, cpu


def vco_drift(env, code, vctrl):
    """Frequency after the VCO has settled less that in the open-loop window, from presets as the loop uses."""
    name = f"drift_c{code}"
    vectors, cpu = simulate(env, name, settle_deck(env, name, code, vctrl, env["vco_nodes"]))
    rising = lockmeter.crossings(vectors["time"], vectors["v(tkp)"] - vectors["v(tkn)"], 0.0)
    early = rising[(rising > REF_DELAY) & (rising < REF_DELAY + OPEN_SPAN)]
    late = rising[rising > SETTLE_STOP - 20e-9]
    if early.size < 20 or late.size < 20:
        raise BenchError(f"{name}: the VCO did not oscillate through the start-up run")
    frequency = lambda crossings: (crossings.size - 1) / (crossings[-1] - crossings[0])
    return frequency(late) - frequency(early), cpu


# ---------------------------------------------------------------- open-loop measurement

OPEN_SAVE = ["v(xpll.tkp)", "v(xpll.tkn)", "v(ref)", "v(xpll.fbk)", "v(xpll.xsspd.track)", "v(xpll.ibn_div)",
             "v(xpll.vctrl)"]


def open_loop(env, code, vctrl, state, label):
    """Frequency, sampling delay and feedback-edge error of the VCO at one code and vctrl, pumps off."""
    stop = REF_DELAY + OPEN_SPAN
    deck = top_deck(env, f"open_{label}", code, vctrl, state, REF_DELAY, stop, sampling=False, save=OPEN_SAVE)
    vectors, cpu = simulate(env, f"open_{label}", deck)
    env["vclock"] = float(vectors["v(xpll.ibn_div)"][-1])
    time = vectors["time"]
    tank = vectors["v(xpll.tkp)"] - vectors["v(xpll.tkn)"]
    rising = lockmeter.crossings(time, tank, 0.0)
    settled = rising[rising > REF_DELAY]
    if settled.size < 20:
        raise BenchError(f"open_{label}: the VCO did not oscillate ({rising.size} crossings)")
    frequency = (settled.size - 1) / (settled[-1] - settled[0])

    edges = lockmeter.crossings(time, vectors["v(ref)"], env["vdd"] / 2)
    track = lockmeter.crossings(time, vectors["v(xpll.xsspd.track)"], env["vdd"] / 2, rising=False)
    fbk = lockmeter.crossings(time, vectors["v(xpll.fbk)"], env["vdd"] / 2)
    if edges.size < 2 or track.size < 2 or fbk.size < 2:
        raise BenchError(f"open_{label}: missing edges (ref {edges.size}, track {track.size}, fbk {fbk.size})")
    sample_delay = float(np.median([track[track > edge][0] - edge for edge in edges if np.any(track > edge)]))
    first_sample = edges[0] + sample_delay
    vco_offset = rising[np.argmin(np.abs(rising - first_sample))] - first_sample
    fbk_error = (fbk[-1] - edges[np.argmin(np.abs(edges - fbk[-1]))])
    drift = float(vectors["v(xpll.vctrl)"][-1] - vectors["v(xpll.vctrl)"][0])
    if abs(drift) > 2e-3:
        raise BenchError(f"open_{label}: vctrl drifted {drift * 1e3:.1f} mV with both pumps off")
    return {"f": frequency, "sample_delay": sample_delay, "vco_offset": vco_offset, "fbk_error": fbk_error,
            "rising": rising, "cpu": cpu}


def find_lock_point(env):
    """Band code, vctrl for 6.4 GHz, and the open-loop record nearest it."""
    cpu = 0.0
    code, runs, seen = 16, [], {}
    for attempt in range(4):
        low = open_loop(env, code, 0.55, 0, f"c{code}_a")
        high = open_loop(env, code, 0.65, 0, f"c{code}_b")
        cpu += low["cpu"] + high["cpu"]
        gain = (high["f"] - low["f"]) / 0.10
        if gain <= 0:
            raise BenchError(f"code {code}: frequency does not rise with vctrl")
        vctrl = 0.55 + (F_TARGET - low["f"]) / gain
        runs = [low, high]
        if 0.45 <= vctrl <= 0.75:
            break

        # Next code from the code step measured so far (about 24 MHz before two codes are known)
        seen[code] = low["f"] + gain * (0.60 - 0.55)
        step = CODE_STEP
        if len(seen) > 1:
            (c1, f1), (c2, f2) = sorted(seen.items())[:2]
            step = max((f1 - f2) / (c2 - c1), 1e6)
        code = int(np.clip(code + np.round((seen[code] - F_TARGET) / step), 0, 31))
        if code in seen:
            raise BenchError(f"band search returned to code {code}")
    else:
        raise BenchError("no band code puts 6.4 GHz inside the window")

    # Secant refinement to about 1 mV
    points = [(0.55, runs[0]["f"]), (0.65, runs[1]["f"])]
    for turn in range(2):
        probe = open_loop(env, code, vctrl, 1 if turn == 0 else 0, f"c{code}_s{turn}")
        cpu += probe["cpu"]
        runs.append(probe)
        points.append((vctrl, probe["f"]))
        (v1, f1), (v2, f2) = points[-2], points[-1]
        if abs(f2 - F_TARGET) < 0.05e6 or f2 == f1:
            break
        vctrl = v2 + (F_TARGET - f2) * (v2 - v1) / (f2 - f1)

    # The open-loop runs are short, and the VCO's amplitude keeps settling for about 200 ns, so the preset
    # aims at the settled frequency.
    drift, cpu_drift = vco_drift(env, code, vctrl)
    cpu += cpu_drift
    return code, vctrl - drift / gain, drift, runs, cpu


def choose_state(runs, ref_shift):
    """Divider count that puts the feedback edge nearest the reference edge, from runs at counts 0 and 1.

    ref_shift is how much later the reference of the locked run comes than that of the open-loop runs.
    """
    zero = runs[0]["fbk_error"] - ref_shift
    one = runs[2]["fbk_error"] - ref_shift
    shift = one - zero
    wrapped = (shift + REF_PERIOD / 2) % REF_PERIOD - REF_PERIOD / 2
    if abs(abs(wrapped) - VCO_PERIOD) > 0.3 * VCO_PERIOD:
        raise BenchError(f"one divider count moved the feedback edge by {wrapped * 1e12:.1f} ps")
    sign = np.sign(wrapped)
    best = min(range(32), key=lambda k: abs((zero + sign * k * VCO_PERIOD + REF_PERIOD / 2) % REF_PERIOD
                                            - REF_PERIOD / 2))
    error = (zero + sign * best * VCO_PERIOD + REF_PERIOD / 2) % REF_PERIOD - REF_PERIOD / 2
    return best, error


# ---------------------------------------------------------------- loop bench

LOOP_SAVE = ["v(xpll.tkp)", "v(xpll.tkn)", "v(ref)", "v(xpll.vctrl)", "v(xpll.fbk)", "v(act)", "v(far)",
             "i(vdda)"]


def corner_environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
               if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    env = {"header": Path(os.environ["SIGNOFF_HEADER"]), "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
           "dir": Path(os.environ["SIGNOFF_DIR"]), "vdd": float(os.environ["SIGNOFF_VDD"]),
           "corner": os.environ["SIGNOFF_CORNER"]}
    for key in ("header", "netlist"):
        if not env[key].is_file():
            raise BenchError(f"{env[key]} is missing")
    # Divider clock-gate bias until the first open-loop run measures it
    env["vclock"] = 0.69
    kit = env["dir"] / "bench_cells.spice"
    kit.write_text(kit_cells(defined_subcircuits(env["netlist"])))
    env["kit"] = kit
    return env


def plot_lock(path, state, vectors, corner, vctrl="v(xpll.vctrl)"):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    upper.plot(state["edges"] * 1e9, state["errors"] * 1e12, ".-", markersize=3)
    upper.set_ylabel("phase error (ps)")
    upper.set_title(f"Transistor loop, {corner} corner (schematic)" if vctrl == "v(xpll.vctrl)" else f"Loop, {corner}")
    upper.grid(True, alpha=0.3)
    lower.plot(vectors["time"] * 1e9, vectors[vctrl] * 1e3, linewidth=0.8)
    lower.set_ylabel("vctrl (mV)")
    lower.set_xlabel("time (ns)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def loop(arguments):
    env = corner_environment()
    env["vco_nodes"], cpu_settle = vco_steady_state(env, 16, 0.60)
    code, vctrl, drift, runs, cpu_presets = find_lock_point(env)
    cpu_presets += cpu_settle

    # Start phase: the VCO starts off its settled frequency by -drift, so it starts on the side of the lock
    # point that this drift carries it away from.
    offset = -START_OFFSET if drift > 0 else START_OFFSET
    shift = (runs[-1]["vco_offset"] - offset) % VCO_PERIOD
    ref_delay = REF_DELAY + shift
    state, predicted = choose_state(runs, shift)

    stop = arguments.stop
    deck = top_deck(env, "loop", code, vctrl, state, ref_delay, stop, sampling=True, save=LOOP_SAVE)
    vectors, cpu_loop = simulate(env, "loop", deck)
    time = vectors["time"]
    tank = vectors["v(xpll.tkp)"] - vectors["v(xpll.tkn)"]
    result = lockmeter.lock_state(time, tank, vectors["v(ref)"], env["vdd"])
    edges = result["edges"]
    fbk_error = lockmeter.feedback_error(time, vectors["v(xpll.fbk)"], vectors["v(ref)"], env["vdd"],
                                         ref_delay - RESET_LEAD)
    power = lockmeter.mean_power(time, -vectors["i(vdda)"], env["vdd"], edges[-lockmeter.LOCK_CYCLES], edges[-1])
    plot_lock(env["dir"] / "lock_transient.png", result, vectors, env["corner"])

    steps = time.size - 1
    figures = {
        "locked": result["locked"],
        "start_error_ps": result["start_error_ps"],
        "power_mw": power * 1e3,
        "span_ps": result["span_ps"],
        "period_ppm": result["period_ppm"],
        "final_error_ps": result["final_error_ps"],
        "band_code": code,
        "vctrl_preset_v": vctrl,
        "vco_drift_mhz": drift / 1e6,
        "divider_state": state,
        "fbk_start_error_ps": fbk_error * 1e12,
        "fbk_predicted_error_ps": predicted * 1e12,
        "run_ns": stop * 1e9,
        "steps": steps,
        "cpu_s": cpu_loop,
        "steps_per_s": steps / cpu_loop,
        "preset_cpu_s": cpu_presets,
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


def measure(arguments):
    """Lock figures of a loop raw file written by another deck (the behavioural development deck)."""
    vectors = rawfile.read(arguments.raw)
    names = [arguments.tkp, arguments.tkn, arguments.ref]
    missing = [name for name in names if name not in vectors]
    if missing:
        raise BenchError(f"{arguments.raw}: no vector {', '.join(missing)}")
    tank = vectors[arguments.tkp] - vectors[arguments.tkn]
    result = lockmeter.lock_state(vectors["time"], tank, vectors[arguments.ref], arguments.vdd)
    for key in ("locked", "start_error_ps", "span_ps", "period_ppm", "final_error_ps"):
        print(f"{key} = {result[key]:.6g}")
    if arguments.plot:
        plot_lock(arguments.plot, result, vectors, arguments.label, arguments.vctrl)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pll.py")
    commands = parser.add_subparsers(dest="command", required=True)
    loop_parser = commands.add_parser("loop", help="whole transistor loop at the signoff corner")
    loop_parser.add_argument("--stop", type=float, default=500e-9, help="run length in seconds (at least 500 ns)")
    measure_parser = commands.add_parser("measure", help="lock figures of a raw file from another loop deck")
    measure_parser.add_argument("raw", type=Path)
    measure_parser.add_argument("--tkp", default="v(tkp)")
    measure_parser.add_argument("--tkn", default="v(tkn)")
    measure_parser.add_argument("--ref", default="v(ref)")
    measure_parser.add_argument("--vctrl", default="v(vctrl)")
    measure_parser.add_argument("--vdd", type=float, default=1.2)
    measure_parser.add_argument("--plot", type=Path)
    measure_parser.add_argument("--label", default="behavioural stand-ins")
    commands.add_parser("spur", help="reference spur of the closed sampling loop at the signoff corner")
    commands.add_parser("model", help="cold start, bandwidth and peaking of the fitted model")
    commands.add_parser("ramp", help="0 to 110 C ramps of the fitted model in lock")
    arguments = parser.parse_args(argv)
    if arguments.command == "spur":
        return spur_bench.main()
    if arguments.command in ("model", "ramp"):
        import figures
        return figures.main(__import__(f"{arguments.command}_bench").run)
    try:
        if arguments.command == "measure":
            return measure(arguments)
        if arguments.stop < 500e-9:
            raise BenchError("the loop run lasts at least 500 ns")
        return loop(arguments)
    except (BenchError, rawfile.RawFileError, lockmeter.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
