# ----------------------------------------------------------------------------
# fit_window.py    DAC output and window comparator fits
# ----------------------------------------------------------------------------
"""The DAC's tracking output per code and its thresholds from one operating point of several DAC copies, and
the window comparators' trip points and input lag from a slow triangle and two steps on vctrl."""

import numpy as np

import fit_deck
import lockmeter

DAC_CODES = (0, 16, 24, 32, 40, 48, 63)
DRIVE = 200

RAMP_LOW, RAMP_HIGH = 0.20, 1.00
RAMP_TIME = 1.2e-6
STEP_TIME = 0.6e-6
STEP_BELOW = 0.20
STEP_ABOVE = 0.05


class WindowError(fit_deck.FitError):
    pass


# ---------------------------------------------------------------- DAC

def dac_deck(corner, temp=None, codes=DAC_CODES):
    vdd = corner.vdd
    lines = []
    for code in codes:
        levels = " ".join("vdd" if code >> bit & 1 else "0" for bit in (5, 4, 3, 2, 1, 0))
        lines.append(f"xdac{code} vdd 0 {levels} vtrk{code} vlo{code} vhi{code} dac")
    save = [f"v(vtrk{code})" for code in codes] + ["v(vlo32)", "v(vhi32)"]
    return fit_deck.head(corner, "dac", temp) + f"""
vdd     vdd     0  {vdd}
vstep   dummy   0  0
rdummy  dummy   0  1k
{chr(10).join(lines)}
* Window comparator inputs load the thresholds
cvlo    vlo32   0  20f
cvhi    vhi32   0  20f
""" + fit_deck.control("dc vstep 0 1 1", save, "fit_dac")


def fit_dac(corner, temp=None, codes=DAC_CODES):
    """vtrk at each code and the window thresholds, from operating points of DAC copies; codes must hold 24,
    32 and 40."""
    vectors = fit_deck.run(corner, "fit_dac", dac_deck(corner, temp, codes))
    vtrk = {code: float(vectors[f"v(vtrk{code})"][0]) for code in codes}
    values = [vtrk[code] for code in sorted(codes)]
    if np.any(np.diff(values) <= 0):
        raise WindowError(f"the DAC output does not rise with its code: {values}")
    return {"vtrk": vtrk, "vlo_dac_v": float(vectors["v(vlo32)"][0]), "vhi_dac_v": float(vectors["v(vhi32)"][0]),
            "lsb_v": (vtrk[40] - vtrk[24]) / 16}


def vtrk_at(dac, code):
    codes = sorted(dac["vtrk"])
    return float(np.interp(code, codes, [dac["vtrk"][c] for c in codes]))


# ---------------------------------------------------------------- window comparators

def window_stimulus(vlo, vhi):
    """Triangle over both thresholds, then a step across each threshold with small overdrive."""
    points = [(0.0, RAMP_LOW), (50e-9, RAMP_LOW), (50e-9 + RAMP_TIME, RAMP_HIGH),
              (50e-9 + 2 * RAMP_TIME, RAMP_LOW)]
    start = 50e-9 + 2 * RAMP_TIME + 0.4e-6
    steps = []
    for threshold, sign in ((vhi, 1), (vlo, -1)):
        before, after = threshold - sign * STEP_BELOW, threshold + sign * STEP_ABOVE
        points += [(start, points[-1][1]), (start + 1e-9, before), (start + 0.4e-6, before),
                   (start + 0.4e-6 + 1e-9, after)]
        steps.append((start + 0.4e-6, before, after))
        start += 0.4e-6 + STEP_TIME
    points.append((start, points[-1][1]))
    return points, steps, start


def window_deck(corner, vlo, vhi, temp=None):
    vdd = corner.vdd
    points, steps, stop = window_stimulus(vlo, vhi)
    text = fit_deck.head(corner, "window", temp) + f"""
vdd     vdd     0  {vdd}
{fit_deck.pwl("vctl", "vctrl_src", points)}
* The loop filter drives vctrl; its C2 stands here behind a small source resistance.
rctl    vctrl_src vctrl 50
cctl    vctrl   0  4p
xdac    vdd 0 vdd 0 0 0 0 0 vtrk vlo vhi dac
xvwin   vdd 0 vctrl vlo vhi hi lo vwin
* Synchroniser inputs of the logic
xsync_hi sync_hi hi vdd 0 sg13g2_buf_1
xsync_lo sync_lo lo vdd 0 sg13g2_buf_1
ctrk    vtrk    0  20f
"""
    save = ["v(vctrl)", "v(hi)", "v(lo)", "v(vlo)", "v(vhi)"]
    analysis = f"tran 1n {stop:.6e} 0 2n"
    return text + fit_deck.control(analysis, save, "fit_window"), steps


def trip(time, vctrl, output, level, rising):
    """vctrl at each switching of output."""
    edges = lockmeter.crossings(time, output, level, rising=rising)
    return edges, np.interp(edges, time, vctrl)


def lag_from(ramp_lag, step_delay, step_log):
    """RC lag tau and comparator delay d from a ramp lag (tau + d) and a step delay (tau ln(k) + d)."""
    if step_log <= 1.0:
        raise WindowError("step overdrive gives no separation of lag and delay")
    tau = (step_delay - ramp_lag) / (step_log - 1.0)
    return tau, ramp_lag - tau


def fit_window(corner, dac, temp=None):
    vlo, vhi = dac["vlo_dac_v"], dac["vhi_dac_v"]
    deck, steps = window_deck(corner, vlo, vhi, temp)
    vectors = fit_deck.run(corner, "fit_window", deck)
    time, vctrl = vectors["time"], vectors["v(vctrl)"]
    half = corner.vdd / 2
    ramp_end = 50e-9 + 2 * RAMP_TIME
    rate = (RAMP_HIGH - RAMP_LOW) / RAMP_TIME
    result = {}
    for name, output, step, sense in (("hi", vectors["v(hi)"], steps[0], 1), ("lo", vectors["v(lo)"], steps[1], -1)):
        up_edges, up = trip(time, vctrl, output, half, rising=sense > 0)
        down_edges, down = trip(time, vctrl, output, half, rising=sense < 0)
        up, down = up[up_edges < 50e-9 + RAMP_TIME], down[(down_edges > 50e-9 + RAMP_TIME) & (down_edges < ramp_end)]
        if up.size != 1 or down.size != 1:
            raise WindowError(f"{name} switched {up.size} and {down.size} times on the ramp, once each expected")
        threshold = 0.5 * (up[0] + down[0])
        ramp_lag = 0.5 * abs(up[0] - down[0]) / rate

        at, before, after = step
        edges = lockmeter.crossings(time, output, half, rising=True)
        edges = edges[edges > at]
        if edges.size == 0:
            raise WindowError(f"{name} did not switch after its step")
        step_log = np.log(abs(after - before) / abs(after - threshold))
        tau, delay = lag_from(ramp_lag, edges[0] - at, step_log)
        result[name] = {"threshold": threshold, "tau": tau, "delay": delay, "lag": ramp_lag}
    return {
        "vlo_v": result["lo"]["threshold"], "vhi_v": result["hi"]["threshold"],
        "win_tau_s": 0.5 * (result["hi"]["lag"] + result["lo"]["lag"]),
        "rc_tau_s": 0.5 * (result["hi"]["tau"] + result["lo"]["tau"]),
        "comparator_delay_s": 0.5 * (result["hi"]["delay"] + result["lo"]["delay"]),
        "detail": result,
    }
