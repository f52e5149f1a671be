# ----------------------------------------------------------------------------
# fit_ampdet.py    Amplitude detector trip amplitudes
# ----------------------------------------------------------------------------
"""Trip amplitudes of the tank amplitude detector from a rising staircase of tank amplitudes at 6.4 GHz, or
the design values while the block is not built. Each level is held for 30 ns, since the detector's hold node
settles over tens of nanoseconds, and the trips are read on rising amplitude only."""

import numpy as np

import fit_deck

DESIGN = {"alo_v": 0.576, "ahi_v": 0.624}
LEVELS = np.round(np.arange(0.52, 0.6801, 0.02), 3)
DWELL = 30e-9
SOURCE = 50
DRIVE = 200
STEPS_PER_CYCLE = 40


class AmpdetError(fit_deck.FitError):
    pass


def ampdet_deck(corner, temp=None):
    vdd = corner.vdd
    times = [k * DWELL for k in range(LEVELS.size + 1)]
    amplitude = " ".join(f"{time + (1e-9 if k else 0):.4e} {level:.4f} {times[k + 1]:.4e} {level:.4f}"
                         for k, (time, level) in enumerate(zip(times, LEVELS)))
    step = 1 / (fit_deck.F_TARGET * STEPS_PER_CYCLE)
    centre = vdd / 2
    return fit_deck.head(corner, "ampdet", temp) + f"""
vdd     vdd     0  {vdd}
vamp    amp     0  pwl({amplitude})
ramp    amp     0  1meg
* Tank drive at 6.4 GHz through a small source resistance, its amplitude stepped by the staircase
bp      tank_p  0  v = {centre:.4f} + v(amp)/2*sin(2*pi*{fit_deck.F_TARGET:.6e}*time)
bn      tank_n  0  v = {centre:.4f} - v(amp)/2*sin(2*pi*{fit_deck.F_TARGET:.6e}*time)
rp      tank_p  tkp {SOURCE}
rn      tank_n  tkn {SOURCE}
ren     vdd     en  {DRIVE}
xampdet vdd 0 tkp tkn en ahi alo ampdet
* Synchroniser inputs of the logic
xsync_hi sync_hi ahi vdd 0 sg13g2_buf_1
xsync_lo sync_lo alo vdd 0 sg13g2_buf_1
.options method=trap
""" + fit_deck.control(f"tran {step:.4e} {times[-1]:.4e} 0 {step:.4e}", ["v(ahi)", "v(alo)"], "fit_ampdet")


def trip_levels(levels, high, low):
    """Amplitudes between which ahi first sets and alo last clears, from the outputs at each level's end."""
    levels, high, low = np.asarray(levels, float), np.asarray(high, bool), np.asarray(low, bool)
    if np.any(np.diff(high.astype(int)) < 0) or np.any(np.diff(low.astype(int)) > 0):
        raise AmpdetError("ahi or alo is not monotone in the tank amplitude")
    if high.all() or not high.any() or low.all() or not low.any():
        raise AmpdetError("the staircase does not cross both trip amplitudes")
    first_high = int(np.argmax(high))
    first_clear = int(np.argmax(~low))
    return {"ahi_v": 0.5 * (levels[first_high - 1] + levels[first_high]),
            "alo_v": 0.5 * (levels[first_clear - 1] + levels[first_clear]),
            "resolution_v": float(levels[1] - levels[0])}


def fit_ampdet(corner, temp=None):
    if not corner.defines("ampdet"):
        return dict(DESIGN, fitted=False)
    vectors = fit_deck.run(corner, "fit_ampdet", ampdet_deck(corner, temp))
    time = vectors["time"]
    ends = [(k + 1) * DWELL - 0.5e-9 for k in range(LEVELS.size)]
    high = [np.interp(end, time, vectors["v(ahi)"]) > corner.vdd / 2 for end in ends]
    low = [np.interp(end, time, vectors["v(alo)"]) > corner.vdd / 2 for end in ends]
    return dict(trip_levels(LEVELS, high, low), fitted=True)
