# ----------------------------------------------------------------------------
# lockmeter.py    Reference-to-VCO phase error and lock test
# ----------------------------------------------------------------------------
"""Phase error per reference cycle and the lock criterion of the transistor loop."""

import numpy as np

REF_PERIOD = 5e-9
DIVIDE = 32
VCO_PERIOD = REF_PERIOD / DIVIDE
LOCK_CYCLES = 16
LOCK_SPAN = 2e-12
LOCK_PPM = 50.0


class MeasureError(ValueError):
    pass


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, linearly interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two points or more")
    before, after = value[:-1], value[1:]
    hits = np.nonzero((before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0))[0]
    share = before[hits] / (before[hits] - after[hits])
    return time[hits] + share * (time[hits + 1] - time[hits])


def phase_errors(time, tank, ref, vdd):
    """Per reference rising edge: (edge time, VCO rising crossing nearest it minus the edge), in seconds.

    tank is v(tkp) - v(tkn); ref is the reference at the IP's pin. A positive error means the VCO lags.
    """
    edges = crossings(time, ref, vdd / 2, rising=True)
    vco = crossings(time, tank, 0.0, rising=True)
    if edges.size < 2 or vco.size < DIVIDE:
        raise MeasureError(f"too few edges: {edges.size} reference, {vco.size} VCO")
    periods = np.diff(edges)
    if np.any(np.abs(periods - REF_PERIOD) > 0.01 * REF_PERIOD):
        raise MeasureError("reference edges are not 5 ns apart")
    inside = (edges > vco[0] + VCO_PERIOD / 2) & (edges < vco[-1] - VCO_PERIOD / 2)
    edges = edges[inside]
    if edges.size == 0:
        raise MeasureError("no reference edge lies inside the VCO record")
    nearest = np.searchsorted(vco, edges)
    nearest = np.where(np.abs(vco[nearest - 1] - edges) < np.abs(vco[nearest] - edges), nearest - 1, nearest)
    return edges, vco[nearest] - edges


def feedback_error(time, fbk, ref, vdd, start=0.0):
    """First feedback rising edge after start minus the reference rising edge nearest it, in seconds."""
    edges = crossings(time, ref, vdd / 2)
    feedback = crossings(time, fbk, vdd / 2)
    feedback = feedback[feedback > start]
    if edges.size == 0 or feedback.size == 0:
        raise MeasureError(f"too few edges: {edges.size} reference, {feedback.size} feedback")
    first = feedback[0]
    return first - edges[np.argmin(np.abs(edges - first))]


def mean_vco_period(time, tank, start, stop):
    vco = crossings(time, tank, 0.0, rising=True)
    vco = vco[(vco >= start) & (vco <= stop)]
    if vco.size < 2:
        raise MeasureError("fewer than two VCO crossings in the window")
    return (vco[-1] - vco[0]) / (vco.size - 1)


def flag_set(time, flag, vdd, start, stop):
    """1 if a logic flag is high anywhere in [start, stop], else 0."""
    time, flag = np.asarray(time, float), np.asarray(flag, float)
    if time.shape != flag.shape:
        raise MeasureError("time and flag must be equal arrays")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError("fewer than two flag samples in the window")
    return int(flag[window].max() > vdd / 2)


def settling_time(edges, errors, cycles=LOCK_CYCLES, span=LOCK_SPAN):
    """Time from the first reference edge to the end of the first window of `cycles` edges from which every
    later window spans under `span`; NaN where the last window does not."""
    edges, errors = np.asarray(edges, float), np.asarray(errors, float)
    if errors.size < cycles or edges.size != errors.size:
        raise MeasureError(f"{errors.size} reference cycles, {cycles} needed")
    windows = np.lib.stride_tricks.sliding_window_view(errors, cycles)
    failing = np.nonzero(np.ptp(windows, axis=1) >= span)[0]
    if failing.size and failing[-1] == windows.shape[0] - 1:
        return np.nan
    first = failing[-1] + 1 if failing.size else 0
    return float(edges[first + cycles - 1] - edges[0])


def lock_state(time, tank, ref, vdd, act, far):
    """The lock figures of a run: locked (0 or 1), span and period error over the last 16 cycles, the act and
    far flags over them, start error and settling time. The error is unwrapped across the nearest-crossing
    reading's jump at half a VCO period, so a lock point near that edge keeps its true span."""
    edges, errors = phase_errors(time, tank, ref, vdd)
    if errors.size < LOCK_CYCLES + 1:
        raise MeasureError(f"{errors.size} reference cycles, {LOCK_CYCLES + 1} needed")
    errors = np.unwrap(errors, period=VCO_PERIOD)
    last = errors[-LOCK_CYCLES:]
    span = float(last.max() - last.min())
    period = mean_vco_period(time, tank, edges[-LOCK_CYCLES] - VCO_PERIOD, edges[-1] + VCO_PERIOD)
    ppm = (period / VCO_PERIOD - 1.0) * 1e6
    flags = {name: flag_set(time, flag, vdd, edges[-LOCK_CYCLES], edges[-1] + REF_PERIOD)
             for name, flag in (("act", act), ("far", far))}
    locked = span < LOCK_SPAN and abs(ppm) <= LOCK_PPM and not flags["act"] and not flags["far"]
    return {
        "locked": int(locked),
        "span_ps": span * 1e12,
        "period_ppm": ppm,
        "act": flags["act"],
        "far": flags["far"],
        "start_error_ps": abs(errors[0] - last.mean()) * 1e12,
        "final_error_ps": last.mean() * 1e12,
        "settle_s": settling_time(edges, errors),
        "edges": edges,
        "errors": errors,
    }


def mean_power(time, current, vdd, start, stop):
    """Mean supply power over [start, stop] from the current drawn out of the supply (positive)."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError("fewer than two points in the power window")
    charge = np.trapezoid(current[window], time[window])
    return vdd * charge / (time[window][-1] - time[window][0])
