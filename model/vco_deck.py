# ----------------------------------------------------------------------------
# vco_deck.py    VCO run with its readers, stepped through points
# ----------------------------------------------------------------------------
"""One transient of the transistor VCO at one band code with its real readers (sspd sampling, buf, div2,
ampdet), stepped through vctrl, DAC and amp points. Every point ends with a window of exactly one
reference period, so the sampler's kickback averages out of the frequency, and every window holds one
reference edge, placed where the tank has settled, which gives one sample of the sampling pump."""

from dataclasses import dataclass, field

import numpy as np

import fit_deck
import lockmeter

REF_PERIOD = fit_deck.REF_PERIOD
VCO_PERIOD = fit_deck.VCO_PERIOD
START = 4e-9
SETTLE = 1.25e-9

# The core's drain supply carries 2 pF, so a step of the amp code settles the tank amplitude with a time constant
# of about 1.8 ns on the re-biased core. A point after an amp step waits this long before its window.
AMP_SETTLE = 6e-9
EDGE_IN_WINDOW = 1.35e-9
GOLDEN = 0.6180339887
TAIL = 0.3e-9
DRIVE = 200
KICK_TIME = 0.1e-9

SAVE = ["v(tkp)", "v(tkn)", "v(ref)", "v(vctrl)", "v(vtrk)", "i(vpump)", "v(far)"]


@dataclass
class Point:
    vctrl: float
    amp: int = 8
    vtrk: float = None
    periods: int = 1
    role: str = "fit"
    settle: float = SETTLE
    start: float = 0.0
    stop: float = 0.0
    readout: dict = field(default_factory=dict)


@dataclass
class Run:
    code: int
    points: list
    temp: float = None
    name: str = "vco"
    samples: list = field(default_factory=list)
    start_up: dict = field(default_factory=dict)
    cycles: tuple = ()


def schedule(points):
    """Each point starts with a step, settles, and ends with its window of whole reference periods."""
    time = 0.0
    for index, point in enumerate(points):
        point.start = time
        time += (START if index == 0 else point.settle) + point.periods * REF_PERIOD
        point.stop = time
    return time


def reference_edges(points):
    """Rising edges of the bench reference: one in each point's window, 1.35 ns into it, so the sampled
    tank has settled from the step, and one during start-up. Each is moved by a golden-ratio share of a VCO
    period, so the sampling pump is read at phases spread over the whole VCO cycle. The reference stays
    high for half of 5 ns, as in the loop, so the pump's on-time is the loop's."""
    times = [EDGE_IN_WINDOW] + [point.stop - k * REF_PERIOD + EDGE_IN_WINDOW
                                for point in points for k in range(point.periods, 0, -1)]
    return [time + (k * GOLDEN % 1.0) * VCO_PERIOD for k, time in enumerate(times)]


def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def deck(corner, run, vtrk_mid):
    vdd = corner.vdd
    points = run.points
    stop = schedule(points)
    lines = []

    # logic levels through the output resistance of a kit buffer, band fixed for the run
    for bit in range(5):
        level = vdd if bits(run.code, 5)[bit] else 0.0
        lines.append(f"vband{bit} band{bit}_in 0 {level:.4g}")
        lines.append(f"rband{bit} band{bit}_in band{bit} {DRIVE}")
    for bit in range(4):
        changes = [(point.start, bits(point.amp, 4)[bit]) for point in points]
        lines.append(fit_deck.logic_source(f"vamp{bit}", f"amp{bit}_in", vdd, changes))
        lines.append(f"ramp{bit} amp{bit}_in amp{bit} {DRIVE}")

    # vctrl and vtrk, stepped through their source impedances
    control, track = [], []
    for point in points:
        value = vtrk_mid if point.vtrk is None else point.vtrk
        for series, level in ((control, point.vctrl), (track, value)):
            if series:
                series += [(point.start, series[-1][1]), (point.start + 20e-12, level)]
            else:
                series.append((0.0, level))
    lines.append(fit_deck.pwl("vctl", "vctrl_src", control))
    lines.append(fit_deck.pwl("vtk", "vtrk_src", track))

    reference = [(0.0, 0.0)]
    for edge in reference_edges(points):
        reference += [(edge - 15e-12, 0.0), (edge + 15e-12, vdd),
                      (edge + REF_PERIOD / 2 - 15e-12, vdd), (edge + REF_PERIOD / 2 + 15e-12, 0.0)]
    lines.append(fit_deck.pwl("vrefs", "ref_src", reference))

    text = fit_deck.head(corner, f"{run.name} code {run.code}", run.temp) + f"""
* ---------------------------------------------------------------- supplies, reference and codes
vdd     vdd     0  {vdd}
rref    ref_src ref 50
{chr(10).join(lines)}
ren     vdd     en      {DRIVE}
rpd     pd      0       {DRIVE}
{fit_deck.logic_source("vpre", "pre_in", vdd, [(0.0, 1), (1e-9, 0)])}
rpre    pre_in  pre     {DRIVE}

* The loop filter's C2 holds vctrl at the VCO and the DAC's output capacitor holds vtrk. Both are driven
* through small resistors, so a step settles in well under a nanosecond.
rctl    vctrl_src vctrl 50
cctl    vctrl   0  4p
rtrk    vtrk_src  vtrk  200
ctrk    vtrk    0  1p

* ---------------------------------------------------------------- oscillator and its readers
xvco    vdd 0 tkp tkn vctrl vtrk band4 band3 band2 band1 band0 amp3 amp2 amp1 amp0 vbn vco
xbias   vdd 0 pd vbn ibp_ss ibp_dz ibn_div ibn_buf bias
xsspd   vdd 0 ref tkp tkn en pump far ibp_ss sspd
vpump   pump    filt 0
xlpf    vdd 0 filt pre lpf
xbuf    vdd 0 tkp tkn outp outn ibn_buf buf
xdiv2a  vdd 0 tkp tkn div2p div2n ibn_div div2
xampdet vdd 0 tkp tkn en ahi alo ampdet

* ---------------------------------------------------------------- next stages and wire
* The second divider stage is its input alone: the mirror diode on ibn_div and the coupling load. The helper
* pump is not placed, so its bias branch returns to vdd.
xd2dio  ibn_div ibn_div 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
vdz     vdd     ibp_dz  0
cld2p   div2p   0  40f
cld2n   div2n   0  40f
cwp1    outp    0  30f
rwp     outp    outp_far 30
cwp2    outp_far 0 30f
cnp     outp_far 0 60f
cwn1    outn    0  30f
rwn     outn    outn_far 30
cwn2    outn_far 0 30f
cnn     outn_far 0 60f
cw_tkp  tkp     0  28f
cw_tkn  tkn     0  28f
cw_far  far     0  5f
cw_ahi  ahi     0  5f
cw_alo  alo     0  5f

* A differential charge kick starts the tank from its operating point, as device noise would.
ikick   tkp     tkn  pulse(0 2m 0.1n 10p 10p 20p 1)
.options method=trap
"""
    analysis = f"tran {fit_deck.MAX_STEP:.6e} {stop + TAIL:.6e} 0 {fit_deck.MAX_STEP:.6e}"
    return text + fit_deck.control(analysis, SAVE, run.name)


# ---------------------------------------------------------------- readout

def cycles(time, tank):
    """Rising zero crossings and the peak differential voltage of each cycle between them."""
    rising = lockmeter.crossings(time, tank, 0.0)
    if rising.size < 3:
        return rising, np.zeros(0)
    index = np.searchsorted(time, rising)
    peaks = np.array([tank[a:b].max() for a, b in zip(index[:-1], index[1:])])
    return rising, peaks


def read_points(vectors, run):
    """Frequency, amplitude, vctrl and vtrk of each point over its last reference period."""
    time = vectors["time"]
    tank = vectors["v(tkp)"] - vectors["v(tkn)"]
    rising, peaks = cycles(time, tank)
    if rising.size < 20:
        raise fit_deck.FitError(f"{run.name}: the VCO at code {run.code} did not oscillate ({rising.size} crossings)")
    middles = 0.5 * (rising[1:] + rising[:-1])
    for point in run.points:
        begin, end = point.stop - REF_PERIOD, point.stop
        phase = np.interp([begin, end], rising, np.arange(rising.size))
        window = (time >= begin) & (time <= end)
        amplitude = peaks[(middles >= begin) & (middles <= end)]
        if phase[1] - phase[0] < 20 or amplitude.size < 10:
            raise fit_deck.FitError(f"{run.name}: point at {point.vctrl:.3f} V has too few VCO cycles")
        point.readout = {
            "t": 0.5 * (begin + end),
            "f": (phase[1] - phase[0]) / (end - begin),
            "amplitude": float(amplitude.mean()),
            "vctrl": float(vectors["v(vctrl)"][window].mean()),
            "vtrk": float(vectors["v(vtrk)"][window].mean()),
        }
    run.start_up = start_up(rising, peaks, run.points[0])
    run.cycles = (rising, peaks)
    return rising, peaks


def late_amplitude(run, share=0.5):
    """Mean cycle peak over the last share of the run's last window, clear of the tank's start-up, which
    still lifts the amplitude through the first nanosecond of a first point's window."""
    rising, peaks = run.cycles
    middles = 0.5 * (rising[1:] + rising[:-1])
    stop = run.points[-1].stop
    inside = (middles >= stop - share * REF_PERIOD) & (middles <= stop)
    if np.count_nonzero(inside) < 10:
        raise fit_deck.FitError(f"{run.name}: {np.count_nonzero(inside)} VCO cycles in the amplitude window")
    return float(peaks[inside].mean())


def start_up(rising, peaks, first):
    """Kick amplitude, growth time constant of the kicked tank and its time to 90 % of the first point's
    amplitude, counted from the kick."""
    final = first.readout["amplitude"]
    middles = 0.5 * (rising[1:] + rising[:-1])
    after = middles > KICK_TIME + 0.1e-9
    middles, peaks = middles[after], peaks[after]
    growing = (peaks > 0.1 * final) & (peaks < 0.4 * final) & (middles < START)
    tau = np.nan
    if np.count_nonzero(growing) >= 3:
        slope = np.polyfit(middles[growing], np.log(peaks[growing]), 1)[0]
        tau = 1.0 / slope if slope > 0 else np.nan
    reached = middles[peaks >= 0.9 * final]
    return {"kick": float(peaks[0]) if peaks.size else np.nan, "tau": tau,
            "t90": float(reached[0] - KICK_TIME) if reached.size else np.nan}
