# ----------------------------------------------------------------------------
# fit_sampler.py    Sampling pump curve, timing and far threshold
# ----------------------------------------------------------------------------
"""Fits the sampler and pump model to samples read from the VCO runs. Each reference edge gives one sample:
the VCO's time error at the sampling instant, the tank amplitude, the charge the pump delivered and the far
flag. The pump current is a function of the held voltage, so it is fitted against x = A sin(2 pi e / T)
with a saturating curve, which folds samples taken at other frequencies and amplitudes onto one curve."""

import numpy as np

import fit_deck
import lockmeter

F_TARGET = fit_deck.F_TARGET
CURVE_POINTS = 65
SMOOTH = 0.4e-9
STRONG = 0.4

# The held node keeps some memory of the tank before a step, so a sample is taken only this long into a
# point's window (2.5 ns after the step).
SETTLED = 1.25e-9

# The pump runs while the reference is high, half of 5 ns; its charge is read to this share of 5 ns after
# the edge, so the last point of a run keeps its sample.
PULSE_END = 0.72


class SamplerError(fit_deck.FitError):
    pass


# ---------------------------------------------------------------- samples from one run

def pulses(time, current, edges, period):
    """Charge, centroid and 50 % width of the pump pulse after each reference edge."""
    found = []
    for edge in edges:
        window = (time >= edge - 0.1 * period) & (time < edge + PULSE_END * period)
        if np.count_nonzero(window) < 20:
            continue
        t, i = time[window], current[window]
        charge = float(np.trapezoid(i, t))
        record = {"edge": float(edge), "charge": charge, "centroid": np.nan, "width": np.nan}
        if charge != 0.0:
            sign = np.sign(charge)
            grid = np.linspace(t[0], t[-1], 1000)
            level = sign * np.interp(grid, t, i)
            span = max(1, int(round(SMOOTH / (grid[1] - grid[0]))))
            smooth = np.convolve(level, np.ones(span) / span, mode="same")
            above = np.nonzero(smooth >= 0.5 * smooth.max())[0]
            record["width"] = float(grid[above[-1]] - grid[above[0]])
            record["centroid"] = float(np.trapezoid(t * i, t) / charge)
        found.append(record)
    return found


def read_samples(vectors, windows, vdd, rising, peaks):
    """Raw samples of one run: only reference edges inside a point's window, where the VCO is steady, and
    whose pump pulse ends inside the run."""
    time = vectors["time"]
    edges = lockmeter.crossings(time, vectors["v(ref)"], vdd / 2)
    last = time[-1] - PULSE_END * fit_deck.REF_PERIOD
    inside = [edge for edge in edges if edge <= last
              and any(begin + SETTLED <= edge <= end - 0.5e-9 for begin, end in windows)]
    records = pulses(time, vectors["i(vpump)"], np.array(inside), fit_deck.REF_PERIOD)
    middles = 0.5 * (rising[1:] + rising[:-1])
    far = vectors["v(far)"]
    for record in records:
        edge = record["edge"]
        near = np.abs(middles - edge) < 0.5e-9
        record["amplitude"] = float(peaks[near].mean())
        local = rising[np.abs(rising - edge) < 0.5e-9]
        record["period"] = float(np.diff(local).mean())
        record["crossings"] = local
        record["far"] = [float(np.interp(edge + k * fit_deck.REF_PERIOD - 0.1e-9, time, far)) > vdd / 2
                         for k in (1, 2)]
    return records


# ---------------------------------------------------------------- timing

def pump_timing(records):
    """Pump on-time and the delay of its start from the reference edge, from the strong samples."""
    charges = np.array([abs(record["charge"]) for record in records])
    if charges.size == 0 or charges.max() <= 0:
        raise SamplerError("no pump pulse in the samples")
    strong = [record for record in records if abs(record["charge"]) >= STRONG * charges.max()
              and np.isfinite(record["width"])]
    if len(strong) < 2:
        raise SamplerError(f"{len(strong)} strong pump pulses, 2 needed")
    width = float(np.median([record["width"] for record in strong]))
    start = float(np.median([record["centroid"] - record["edge"] for record in strong])) - width / 2
    return width, start


def raw_errors(records):
    """Nearest rising VCO crossing less each reference edge, wrapped to half a local period."""
    errors = []
    for record in records:
        crossings = record["crossings"]
        nearest = crossings[np.argmin(np.abs(crossings - record["edge"]))]
        period = record["period"]
        errors.append((nearest - record["edge"] + period / 2) % period - period / 2)
    return np.array(errors)


def held(raw, periods, amplitudes, delay):
    """Held voltage proxy x = A sin(2 pi e / T), e the time error at the instant delay after the edge."""
    errors = (raw - delay + periods / 2) % periods - periods / 2
    return amplitudes * np.sin(2 * np.pi * errors / periods), errors


# ---------------------------------------------------------------- pump curve

def basis(x, scale):
    return np.column_stack([np.ones_like(x), np.tanh(x / scale)])


def fit_curve(x, current):
    """current = c0 + c1 tanh(x / s), the transfer of a degenerated pair, with s found by a grid search and
    refined by golden section in log s (variable projection); c0 and c1 by least squares."""
    x, current = np.asarray(x, float), np.asarray(current, float)
    if x.size < 5:
        raise SamplerError(f"{x.size} pump samples, at least 5 needed")
    span = np.abs(x).max()

    def residual(log_scale):
        matrix = basis(x, np.exp(log_scale))
        coefficients, *_ = np.linalg.lstsq(matrix, current, rcond=None)
        return float(np.sum((matrix @ coefficients - current) ** 2)), coefficients

    log_scale = fit_deck.refine(lambda value: residual(value)[0], np.log(span * np.geomspace(0.1, 20.0, 48)))
    return {"scale": float(np.exp(log_scale)), "coefficients": residual(log_scale)[1], "span": span}


def curve_value(curve, x):
    return basis(np.atleast_1d(np.asarray(x, float)), curve["scale"]) @ curve["coefficients"]


def pump_table(curve, amplitude, period=1.0 / F_TARGET, points=CURVE_POINTS):
    """isamp_t_s and isamp_a over one VCO period; the last point repeats the first."""
    errors = np.linspace(-period / 2, period / 2, points)
    current = curve_value(curve, amplitude * np.sin(2 * np.pi * errors / period))
    current[-1] = current[0]
    return errors, current


def lock_slope(curve, amplitude, period=1.0 / F_TARGET):
    """Time error of the stable zero of the pump curve and the current's slope there (A/s)."""
    errors, current = pump_table(curve, amplitude, period, 4001)
    rising = np.nonzero((current[:-1] < 0) & (current[1:] >= 0))[0]
    if rising.size == 0:
        raise SamplerError("the pump curve has no zero with a positive slope")
    centre = rising[np.argmin(np.abs(errors[rising]))]
    share = -current[centre] / (current[centre + 1] - current[centre])
    zero = errors[centre] + share * (errors[centre + 1] - errors[centre])
    slope = (current[centre + 1] - current[centre]) / (errors[centre + 1] - errors[centre])
    return float(zero), float(slope)


# ---------------------------------------------------------------- far threshold

def far_threshold(x, flags):
    """Held-voltage magnitude that splits far from not far with the fewest misplaced samples."""
    magnitude = np.abs(np.asarray(x, float))
    flags = np.asarray(flags, bool)
    order = np.argsort(magnitude)
    magnitude, flags = magnitude[order], flags[order]
    candidates = np.concatenate([[0.0], 0.5 * (magnitude[1:] + magnitude[:-1]), [magnitude[-1] * 1.01 + 1e-12]])
    errors = [np.count_nonzero(flags[magnitude < level]) + np.count_nonzero(~flags[magnitude >= level])
              for level in candidates]
    best = int(np.argmin(errors))
    return float(candidates[best]), int(errors[best])


def sampling_delay(raw, periods, amplitudes, current, longest=0.6e-9, step=2e-12, reference=None, near=None):
    """Delay from the reference edge to the sampling instant: the delay at which the samples fold best onto
    one curve whose slope at zero held voltage is positive, so the loop's stable point is the tank's rising
    crossing at the sampling instant. Samples taken off 6.4 GHz tell whole VCO periods of delay apart."""
    def cost(delay):
        x, _ = held(raw, periods, amplitudes, delay)
        curve = fit_curve(x, current) if reference is None else scaled_curve(reference, x, current)
        if curve_slope(curve) <= 0:
            return np.inf
        return float(np.sum((curve_value(curve, x) - current) ** 2))

    grid = np.arange(0.0, longest, step)
    if near is not None:
        half = 0.5 / F_TARGET
        grid = np.arange(near - half, near + half, step)
    if not np.any(np.isfinite([cost(delay) for delay in grid[::8]])):
        raise SamplerError("no sampling delay gives a pump curve of positive slope")
    return float(fit_deck.refine(cost, grid, turns=24))


def curve_slope(curve):
    return curve["coefficients"][1] / curve["scale"]


def scaled_curve(reference, x, current):
    """A pump curve from another temperature with its offset and gain refitted."""
    matrix = basis(np.asarray(x, float), reference["scale"])
    coefficients, *_ = np.linalg.lstsq(matrix, current, rcond=None)
    return {"scale": reference["scale"], "coefficients": coefficients, "span": float(np.abs(x).max())}


def far_time(level, amplitude):
    """Time error at which far sets for a held-voltage threshold; a threshold that no sample reached, at or
    above the amplitude, means far never sets, which the plant reads as half a VCO period."""
    if level <= 0:
        raise SamplerError("far is set on every sample, even at zero held voltage")
    if level >= amplitude:
        return 0.5 / F_TARGET
    return float(np.arcsin(level / amplitude) / (2 * np.pi * F_TARGET))


def fit(records, amplitude, holdout_every=4, reference=None):
    """The whole sampler model from raw samples of every run; amplitude is the reference amplitude. With a
    reference (another temperature's fit) only the curve's offset and gain and the sampling delay are
    fitted, and the far threshold stays at the reference's held voltage unless this run's flags split
    better elsewhere."""
    least = 6 if reference is None else 4
    curve_reference = None if reference is None else reference["curve"]
    if len(records) < least:
        raise SamplerError(f"{len(records)} pump samples, at least {least} needed")
    if reference is not None:
        holdout_every = len(records) + 1
    width, pulse_start = pump_timing(records)
    raw = raw_errors(records)
    periods = np.array([record["period"] for record in records])
    amplitudes = np.array([record["amplitude"] for record in records])
    current = np.array([record["charge"] for record in records]) / width

    held_out = np.arange(raw.size) % holdout_every == holdout_every - 1
    # At other temperatures the instant stays within half a VCO period of the reference's, so the plant
    # interpolates between instants that are one and the same sampling edge.
    delay = sampling_delay(raw[~held_out], periods[~held_out], amplitudes[~held_out], current[~held_out],
                           reference=curve_reference, near=None if reference is None else reference["tsample_s"])
    x, _ = held(raw, periods, amplitudes, delay)

    if reference is None:
        curve = fit_curve(x[~held_out], current[~held_out])
    else:
        curve = scaled_curve(curve_reference, x, current)
    check = current[held_out] - curve_value(curve, x[held_out])
    peak = np.abs(current).max()

    # far follows its own sample one or two latches later; the better split decides
    choices = []
    for lag in (0, 1):
        flags = [record["far"][lag] for record in records]
        level, wrong = far_threshold(x, flags)
        choices.append((wrong, lag, level))
        if reference is not None:
            level = reference["far_held_v"]
            misplaced = np.count_nonzero(np.asarray(flags) != (np.abs(x) >= level))
            choices.append((misplaced, lag - 0.5, level))
    wrong, lag, level = min(choices)
    lag = int(np.ceil(lag))
    far_s = far_time(level, amplitude)

    table = pump_table(curve, amplitude)
    zero, slope = lock_slope(curve, amplitude)
    return {
        "tp_s": width, "tsample_s": float(delay), "pulse_start_s": pulse_start, "isamp_t_s": table[0],
        "isamp_a": table[1], "isamp_amp_v": amplitude, "far_s": float(far_s), "far_held_v": level,
        "far_misplaced": wrong, "far_lag": lag, "zero_s": zero, "slope_a_per_s": slope,
        "holdout_error_pct": float(np.abs(check).max() / peak * 100) if check.size else np.nan,
        "samples": int(raw.size), "held_out": int(np.count_nonzero(held_out)), "curve": curve,
    }


def kd(slope_a_per_s, tp, ref_period=fit_deck.REF_PERIOD, vco_period=1.0 / F_TARGET):
    """Sampling-path gain: mean pump current per radian of VCO phase."""
    return slope_a_per_s * vco_period / (2 * np.pi) * tp / ref_period
