# ----------------------------------------------------------------------------
# fit_divider.py    Divide-by-32 delay from the tank to the PFD
# ----------------------------------------------------------------------------
"""Delay of the div2, div2, div8 chain from a rising crossing of the tank to the feedback edge at the PFD,
driven at 6.4 GHz and the VCO's amplitude. The feedback edge gives the delay modulo a VCO period, which is
all the loop can see; the whole periods come from the sum of the three stage delays read at their ports."""

import numpy as np

import fit_deck
import lockmeter

F_DRIVE = 6.4e9
PERIOD = 1 / F_DRIVE
STOP = 7e-9
SETTLED = 4e-9
SOURCE = 50
DRIVE = 200
SAVE = ["v(tkp)", "v(tkn)", "v(div2p)", "v(div2n)", "v(div4p)", "v(div4n)", "v(fbk)"]

# A delay, not a frequency, is read here; 25 steps a cycle moved it by 0.5 ps from 50 steps at typ.
MAX_STEP = PERIOD / 25


class DividerError(fit_deck.FitError):
    pass


def divider_deck(corner, amplitude, name, temp=None):
    vdd = corner.vdd
    phase = f"2*pi*{F_DRIVE:.6e}*time"
    centre = vdd / 2
    return fit_deck.head(corner, "divider", temp) + f"""
vdd     vdd     0  {vdd}
* Tank drive at the VCO's amplitude, starting at its peak, through a small source resistance
bp      tank_p  0  v = {centre:.4f} + {amplitude / 2:.4f}*cos({phase})
bn      tank_n  0  v = {centre:.4f} - {amplitude / 2:.4f}*cos({phase})
rp      tank_p  tkp {SOURCE}
rn      tank_n  tkn {SOURCE}
rpd     pd      0   {DRIVE}
rrst    vdd     rst {DRIVE}

xbias   vdd 0 pd vbn ibp_ss ibp_dz ibn_div ibn_buf bias
xdiv2a  vdd 0 tkp tkn div2p div2n ibn_div div2
xdiv2b  vdd 0 div2p div2n div4p div4n ibn_div div2
xdiv8   vdd 0 div4p div4n fbk div8
* The PFD is the feedback clock's load, held in reset
xpfd    vdd 0 0 fbk rst up dn pfd

* ---------------------------------------------------------------- bias loads and wire
vss_ss  vdd     ibp_ss 0
vss_dz  vdd     ibp_dz 0
xbufd   ibn_buf ibn_buf 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cvbn    vbn     0  50f
cw_tkp  tkp     0  24f
cw_tkn  tkn     0  24f
cw_div2p div2p  0  10f
cw_div2n div2n  0  10f
cw_div4p div4p  0  10f
cw_div4n div4n  0  10f
cw_fbk  fbk     0  30f
.ic v(div2p)={vdd:.4f} v(div2n)={vdd - 0.4:.4f} v(div4p)={vdd:.4f} v(div4n)={vdd - 0.4:.4f}
.options method=trap
""" + fit_deck.control(f"tran {MAX_STEP:.6e} {STOP:.6e} 0 {MAX_STEP:.6e}", SAVE, name)


def latest_before(events, times):
    """For each time, the time since the latest event before it (nan where there is none)."""
    events = np.asarray(events, float)
    result = []
    for time in np.atleast_1d(times):
        before = events[events < time]
        result.append(time - before[-1] if before.size else np.nan)
    return np.array(result)


def stage_delays(time, tank, half, quarter, feedback, level):
    """Tank rising crossing to feedback edge modulo a period, and the sum of the stage delays. Each div2
    toggles on its input's falling crossings; the div8 is taken from the latest crossing of its input."""
    edges = lockmeter.crossings(time, feedback, level)
    edges = edges[edges >= SETTLED]
    if edges.size == 0:
        raise DividerError("no feedback edge after the divider settled")
    edge = edges[0]
    modulo = float(latest_before(lockmeter.crossings(time, tank, 0.0), edge)[0])

    quarter_edges = np.sort(np.concatenate([lockmeter.crossings(time, quarter, 0.0),
                                            lockmeter.crossings(time, quarter, 0.0, rising=False)]))
    third = float(latest_before(quarter_edges, edge)[0])
    quarter_edge = edge - third
    second = float(latest_before(lockmeter.crossings(time, half, 0.0, rising=False), quarter_edge)[0])
    half_edge = quarter_edge - second
    first = float(latest_before(lockmeter.crossings(time, tank, 0.0, rising=False), half_edge)[0])
    total = first + second + third + PERIOD / 2
    if not np.all(np.isfinite([modulo, first, second, third])):
        raise DividerError("a divider stage has no input edge before its output edge")
    return modulo, total, (first, second, third)


def whole(modulo, estimate, period=PERIOD):
    """modulo plus the whole periods that bring it nearest the estimate."""
    return modulo + period * np.round((estimate - modulo) / period)


def fit_divider(corner, amplitude, temp=None, known=None):
    """Delay from tank crossing to feedback edge. With known (the delay at another temperature) the whole
    periods follow it, so the delay stays continuous over temperature."""
    name = "fit_divider" if temp is None else f"fit_divider_t{temp:g}"
    vectors = fit_deck.run(corner, name, divider_deck(corner, amplitude, name, temp))
    time = vectors["time"]
    modulo, total, stages = stage_delays(time, vectors["v(tkp)"] - vectors["v(tkn)"],
                                         vectors["v(div2p)"] - vectors["v(div2n)"],
                                         vectors["v(div4p)"] - vectors["v(div4n)"], vectors["v(fbk)"], corner.vdd / 2)
    delay = whole(modulo, total if known is None else known)
    return {"div_delay_s": float(delay), "stage_sum_s": total, "stages_s": stages}
