# ----------------------------------------------------------------------------
# fit_helper.py    Helper pump, dead zones, PFD minimum pulse, bias start
# ----------------------------------------------------------------------------
"""Helper pump currents and dead zones from the charge the pump puts into the loop filter in each reference
cycle, with the feedback edge set at known offsets from the reference, and the bias start-up time."""

import numpy as np

import fit_deck
import lockmeter

REF_PERIOD = fit_deck.REF_PERIOD
DRIVE = 200
PRESET_END = 4e-9
RESET_END = 8e-9
FIRST_EDGE = 10e-9
MAX_STEP = 50e-12
SEARCH_OFFSETS = (0.0, 150e-12, -150e-12, 400e-12, -400e-12)
# Offsets of one sign run together with a zero between the signs, so that no two feedback edges come within
# a pulse of each other even at 2.2 ns.
TRACK_OFFSETS = (1200e-12, 1700e-12, 2200e-12, 0.0, -1200e-12, -1700e-12, -2200e-12)
BEYOND = 0.1

# Feedback pulses are kept short so that offsets of opposite sign in adjacent cycles never overlap; the PFD
# reads only the rising edges.
FEEDBACK_HIGH = 0.5e-9
LEAD = 0.3e-9
TAIL = 2.0e-9


class HelperError(fit_deck.FitError):
    pass


def edges():
    """(reference edge, feedback edge, tracking) for every cycle."""
    cycles = [(offset, False) for offset in SEARCH_OFFSETS] + [(offset, True) for offset in TRACK_OFFSETS]
    return [(FIRST_EDGE + k * REF_PERIOD, FIRST_EDGE + k * REF_PERIOD + offset, track)
            for k, (offset, track) in enumerate(cycles)]


def clock(name, node, times, vdd, high=None):
    """Pulses of 30 ps edges rising at each time, high for half a reference period."""
    high = REF_PERIOD / 2 if high is None else high
    points = [(0.0, 0.0)]
    for time in times:
        points += [(time - 15e-12, 0.0), (time + 15e-12, vdd), (time + high - 15e-12, vdd), (time + high + 15e-12, 0.0)]
    return fit_deck.pwl(name, node, points)


def helper_deck(corner, temp=None):
    vdd = corner.vdd
    cycles = edges()
    stop = cycles[-1][0] + REF_PERIOD - 0.5e-9
    switch = next(ref for ref, _, track in cycles if track) - REF_PERIOD / 2
    text = fit_deck.head(corner, "helper", temp) + f"""
vdd     vdd     0  {vdd}
{clock("vref", "ref_src", [ref for ref, _, _ in cycles], vdd)}
rref    ref_src ref 50
{clock("vfbk", "fbk_src", [fbk for _, fbk, _ in cycles], vdd, high=FEEDBACK_HIGH)}
rfbk    fbk_src fbk {DRIVE}
rpd     pd      0   {DRIVE}
{fit_deck.logic_source("vrst", "rst_src", vdd, [(0.0, 1), (RESET_END, 0)])}
rrst    rst_src rst {DRIVE}
{fit_deck.logic_source("vpre", "pre_src", vdd, [(0.0, 1), (PRESET_END, 0)])}
rpre    pre_src pre {DRIVE}
{fit_deck.logic_source("vtrk", "trk_src", vdd, [(0.0, 0), (switch, 1)])}
rtrk    trk_src trk {DRIVE}
ren     vdd     en  {DRIVE}
rclr    clr     0   {DRIVE}

xbias   vdd 0 pd vbn ibp_ss ibp_dz ibn_div ibn_buf bias
xpfd    vdd 0 ref fbk rst up dn pfd
xdzcp   vdd 0 up dn en trk pump act clr ibp_dz dzcp
vpump   pump    vctrl 0
xlpf    vdd 0 vctrl pre lpf

* ---------------------------------------------------------------- bias loads of the other blocks
* The sampler's bias branch returns to vdd; the divider and buffer inputs are their mirror diodes.
vss_ss  vdd     ibp_ss 0
xdiv    ibn_div ibn_div 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdiv2   ibn_div ibn_div 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbufd   ibn_buf ibn_buf 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cvbn    vbn     0  50f
* Synchroniser input of the logic and the feedback wire
xsync   sync_act act vdd 0 sg13g2_buf_1
cw_fbk  fbk     0  30f
.options method=trap
"""
    save = ["v(ref)", "v(fbk)", "v(up)", "v(dn)", "i(vpump)"]
    analysis = f"tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}"
    return text + fit_deck.control(analysis, save, "fit_helper"), cycles


def charges(time, current, cycles):
    """Charge of each cycle, from just before its first edge to 2 ns after its last, which holds the pump's
    delayed turn-off; the cycles' windows never overlap because offsets of one sign run together."""
    found = []
    for ref, fbk, _ in cycles:
        window = (time >= min(ref, fbk) - LEAD) & (time < max(ref, fbk) + TAIL)
        found.append(np.trapezoid(current[window], time[window]))
    return np.array(found)


def dead_zone(offsets, charge):
    """Current and dead zone of each side from Q = I (|offset| - dz) on the points beyond the dead zone."""
    offsets, charge = np.asarray(offsets, float), np.asarray(charge, float)
    peak = np.abs(charge).max()
    if peak <= 0:
        raise HelperError("the helper pump delivered no charge")
    sides = {}
    for name, sign in (("up", 1), ("down", -1)):
        beyond = (sign * offsets > 0) & (sign * charge > BEYOND * peak)
        if np.count_nonzero(beyond) < 2:
            raise HelperError(f"{np.count_nonzero(beyond)} {name} points beyond the dead zone, 2 needed")
        slope, intercept = np.polyfit(sign * offsets[beyond], sign * charge[beyond], 1)
        if slope <= 0:
            raise HelperError(f"{name} charge does not grow with the offset")
        sides[name] = {"current": float(slope), "dead_zone": float(-intercept / slope)}
    return sides


def pulse_widths(time, signal, level, start, stop):
    rising = lockmeter.crossings(time, signal, level, rising=True)
    falling = lockmeter.crossings(time, signal, level, rising=False)
    widths = []
    for edge in rising[(rising >= start) & (rising < stop)]:
        after = falling[falling > edge]
        if after.size:
            widths.append(after[0] - edge)
    return widths


def fit_helper(corner, temp=None):
    deck, cycles = helper_deck(corner, temp)
    vectors = fit_deck.run(corner, "fit_helper", deck)
    time = vectors["time"]
    charge = charges(time, vectors["i(vpump)"], cycles)
    track = np.array([tracking for _, _, tracking in cycles])
    offsets = np.array([fbk - ref for ref, fbk, _ in cycles])
    search = dead_zone(offsets[~track], charge[~track])
    tracking = dead_zone(offsets[track], charge[track])

    level = corner.vdd / 2
    first = cycles[0][0]
    widths = pulse_widths(time, vectors["v(up)"], level, first - 1e-9, first + 2e-9)
    widths += pulse_widths(time, vectors["v(dn)"], level, first - 1e-9, first + 2e-9)
    if len(widths) != 2:
        raise HelperError(f"{len(widths)} PFD pulses at zero offset, one up and one down expected")

    zero = charge[(offsets == 0) & ~track][0]
    return {
        "isearch_a": 0.5 * (search["up"]["current"] + search["down"]["current"]),
        "dz_search_s": max(0.0, 0.5 * (search["up"]["dead_zone"] + search["down"]["dead_zone"])),
        "itrack_a": 0.5 * (tracking["up"]["current"] + tracking["down"]["current"]),
        "dz_track_s": max(0.0, 0.5 * (tracking["up"]["dead_zone"] + tracking["down"]["dead_zone"])),
        "pfd_min_s": float(np.mean(widths)),
        "search": search, "tracking": tracking, "zero_charge_c": float(zero),
    }


# ---------------------------------------------------------------- bias start-up

BIAS_STOP = 250e-9
BIAS_FALL = 2e-9


def bias_deck(corner, temp=None):
    vdd = corner.vdd
    text = fit_deck.head(corner, "bias", temp) + f"""
vdd     vdd     0  {vdd}
{fit_deck.logic_source("vpd", "pd_src", vdd, [(0.0, 1), (BIAS_FALL, 0)])}
rpd     pd_src  pd  {DRIVE}
xbias   vdd 0 pd vbn ibp_ss ibp_dz ibn_div ibn_buf bias

* ---------------------------------------------------------------- the bias's loads, idle
* The sampler's bias input is its mirror diode
xssd    ibp_ss  ibp_ss vdd vdd sg13_lv_pmos w=3.9u l=0.5u ad=1.33p as=1.33p pd=8.48u ps=8.48u
xdzcp   vdd 0 0 0 0 0 vctrl act 0 ibp_dz dzcp
cctl    vctrl   0   4p
xdiv    ibn_div ibn_div 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdiv2   ibn_div ibn_div 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbufd   ibn_buf ibn_buf 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmb     pb      vbn 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
rpb     vdd     pb  10k
"""
    return text + fit_deck.control(f"tran 0.1n {BIAS_STOP:.6e} 0 0.2n", ["v(vbn)", "v(ibp_dz)"], "fit_bias")


def settle_time(time, value, start, share=0.9):
    """Time after start at which value last enters share of its final step and stays."""
    final, initial = value[-1], value[time <= start][-1]
    outside = np.abs(value - final) > (1 - share) * abs(final - initial)
    late = time[(time > start) & outside]
    return float(late[-1] - start) if late.size else 0.0


def fit_bias_start(corner, temp=None):
    vectors = fit_deck.run(corner, "fit_bias", bias_deck(corner, temp))
    time = vectors["time"]
    vbn, ibp = vectors["v(vbn)"], vectors["v(ibp_dz)"]
    if vbn[-1] < 0.2 or abs(vbn[-1] - vbn[-20]) > 5e-3:
        raise HelperError(f"the bias did not settle after pd fell (vbn {vbn[-1]:.3f} V)")
    return {"bias_start_s": max(settle_time(time, vbn, BIAS_FALL), settle_time(time, ibp, BIAS_FALL))}
