# ----------------------------------------------------------------------------
# spurmeter.py    Reference spur from vctrl ripple and tank phase
# ----------------------------------------------------------------------------
"""Reference-spur terms of a locked record and the VCO fits that the spur bench needs."""

import numpy as np

import lockmeter

REF_FREQUENCY = 200e6
VCO_FREQUENCY = 6.4e9


class SpurError(ValueError):
    pass


# ---------------------------------------------------------------- helpers

def dbc(beta):
    """Level of one first-order sideband of a phase modulation of peak index beta (rad)."""
    if not np.isfinite(beta) or beta <= 0:
        raise SpurError(f"modulation index {beta} is not a positive number")
    return 20 * np.log10(beta / 2)


def window(start, cycles, frequency=REF_FREQUENCY):
    if cycles < 1 or int(cycles) != cycles:
        raise SpurError(f"a window holds a whole number of reference cycles, not {cycles}")
    return start, start + int(cycles) / frequency


def sine_fit(time, value, frequency, weights=None):
    """Complex peak amplitude P of value = line + Re(P exp(j 2 pi f t)), fitted by least squares.

    The line takes up drift, and fitting it together with the sine keeps it from taking part of the sine too.
    """
    angle = 2 * np.pi * frequency * time
    centre = time - time.mean()
    matrix = np.column_stack([np.ones_like(time), centre, np.cos(angle), np.sin(angle)])
    if weights is not None:
        root = np.sqrt(weights)
        matrix, value = matrix * root[:, None], value * root
    coefficients = np.linalg.lstsq(matrix, value, rcond=None)[0]
    return coefficients[2] - 1j * coefficients[3]


# ---------------------------------------------------------------- ripple

def ripple_phasor(time, value, start, cycles, frequency=REF_FREQUENCY):
    """Complex peak amplitude of value at frequency over whole cycles from start, its linear drift removed.

    The convention is value(t) = Re(phasor * exp(j 2 pi f t)) with t the record's own time.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise SpurError("time and value must be equal arrays of two points or more")
    begin, end = window(start, cycles, frequency)
    if time[0] > begin or time[-1] < end:
        raise SpurError(f"record {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns does not cover the window "
                        f"{begin * 1e9:.3f} to {end * 1e9:.3f} ns")
    inside = (time > begin) & (time < end)
    points = np.concatenate([[begin], time[inside], [end]])
    if points.size < 8 * cycles:
        raise SpurError(f"{points.size} points in {cycles} reference cycles")

    # Trapezoid weights, so uneven time steps count by their length
    steps = np.diff(points)
    weights = np.zeros_like(points)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    return sine_fit(points, np.interp(points, time, value), frequency, weights)


# ---------------------------------------------------------------- tank phase

def tank_phasor(time, tank, start, cycles, vco_frequency=VCO_FREQUENCY, frequency=REF_FREQUENCY):
    """Complex peak phase modulation (rad) of the tank at frequency, from its rising zero crossings.

    The phase is that of the tank against an ideal grid at vco_frequency, positive when the tank runs early,
    with its linear trend (phase and frequency offset) removed over whole cycles from start.
    """
    time, tank = np.asarray(time, float), np.asarray(tank, float)
    begin, end = window(start, cycles, frequency)
    if time.size < 2 or time[0] > begin or time[-1] < end:
        raise SpurError("the tank record does not cover the window")
    rising = crossings(time, tank)
    rising = rising[(rising >= begin) & (rising < end)]
    expected = cycles * vco_frequency / frequency
    if rising.size < 0.9 * expected:
        raise SpurError(f"{rising.size} tank crossings in the window, {expected:.0f} expected")
    periods = np.diff(rising) * vco_frequency
    if np.any(np.abs(periods - 1) > 0.2):
        raise SpurError("tank crossing missing or extra: a period is more than 20 % off the grid")
    if abs(periods.mean() - 1) > 0.01:
        raise SpurError(f"the tank runs {(1 / periods.mean() - 1) * 100:.1f} % off its grid frequency")

    grid = np.round((rising - rising[0]) * vco_frequency)
    phase = 2 * np.pi * (grid - vco_frequency * (rising - rising[0]))
    return sine_fit(rising, phase, frequency)


# ---------------------------------------------------------------- spur terms

def spur_terms(ripple, tank, kvco, frequency=REF_FREQUENCY):
    """Spur figures (dBc) of one duty step from the vctrl ripple phasor (V), the tank phasor (rad) and Kvco (Hz/V).

    The ripple term is the phase modulation that the ripple gives through Kvco. The kickback term is what the
    tank shows beyond it. The two come from different charges (pump into the filter, sampler into the tank)
    whose relative phase moves with duty, corner and layout, so they are added by magnitude as a worst case.
    The tank's own modulation (spur_tank_dbc) is their sum at the phase simulated, which the worst case bounds.
    """
    if not np.isfinite(kvco) or kvco <= 0:
        raise SpurError(f"Kvco {kvco} is not a positive number")
    # FM by Re(V exp(j w t)) gives phase Re(Kvco V / (j f) exp(j w t))
    predicted = kvco * ripple / (1j * frequency)
    beta_ripple = abs(predicted)
    beta_kickback = abs(tank - predicted)
    return {
        "spur_dbc": dbc(beta_ripple + beta_kickback),
        "spur_ripple_dbc": dbc(beta_ripple),
        "spur_kickback_dbc": dbc(beta_kickback),
        "spur_tank_dbc": dbc(abs(tank)),
        "vctrl_ripple_mv": abs(ripple) * 1e3,
    }


def measure_step(time, vctrl, tank, kvco, start, cycles):
    """Spur figures of one duty step over whole reference cycles from start."""
    ripple = ripple_phasor(time, vctrl, start, cycles)
    phase = tank_phasor(time, tank, start, cycles)
    return spur_terms(ripple, phase, kvco)


def worst_step(steps):
    """(label, figures) of the step with the highest spur_dbc, from a {label: figures} mapping."""
    if not steps:
        raise SpurError("no duty step measured")
    label = max(steps, key=lambda key: steps[key]["spur_dbc"])
    return label, steps[label]


# ---------------------------------------------------------------- VCO fits

def crossings(time, tank):
    """Rising zero crossings of the tank."""
    try:
        return lockmeter.crossings(time, tank, 0.0)
    except lockmeter.MeasureError as error:
        raise SpurError(str(error)) from None


def edge_offsets(time, tank, edges, vco_frequency=VCO_FREQUENCY):
    """Rising tank crossing nearest each edge, less the edge (positive when the tank lags)."""
    rising, edges = crossings(time, tank), np.asarray(edges, float)
    if rising.size < 2 or np.any(edges < rising[0]) or np.any(edges > rising[-1]):
        raise SpurError("a reference edge lies outside the tank record")
    after = np.clip(np.searchsorted(rising, edges), 1, rising.size - 1)
    nearest = np.where(edges - rising[after - 1] < rising[after] - edges, rising[after - 1], rising[after])
    offsets = nearest - edges
    if np.any(np.abs(offsets) > 0.6 / vco_frequency):
        raise SpurError("the tank has a gap of more than a period near a reference edge")
    return offsets


def charges(time, current, bounds):
    """Charge of current over each (start, stop) interval, trapezoid rule."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or time.size < 2:
        raise SpurError("time and current must be equal arrays of two points or more")
    total = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    result = []
    for start, stop in bounds:
        if start < time[0] or stop > time[-1] or stop <= start:
            raise SpurError(f"charge interval {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the record")
        result.append(np.interp(stop, time, total) - np.interp(start, time, total))
    return np.array(result)


def frequency(time, tank, start, stop):
    """Mean frequency from the rising crossings in [start, stop]."""
    rising = crossings(time, tank)
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 20:
        raise SpurError(f"{rising.size} tank crossings from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return (rising.size - 1) / (rising[-1] - rising[0])


def fit_gain(levels, frequencies, target=VCO_FREQUENCY):
    """vctrl that gives target and the gain there (Hz/V), from frequencies measured one a cycle at levels.

    The first and last level must be equal. Their difference is taken as a linear drift in time, and every
    point is moved to the time of the last one before a parabola is fitted, so the result holds for the state
    at the end of the run.
    """
    levels, frequencies = np.asarray(levels, float), np.asarray(frequencies, float)
    if levels.size < 4 or levels.size != frequencies.size:
        raise SpurError("the gain fit needs four measurements or more")
    if levels[0] != levels[-1]:
        raise SpurError("the gain fit starts and ends at the same level")
    drift = (frequencies[-1] - frequencies[0]) / (levels.size - 1)
    corrected = frequencies + drift * np.arange(levels.size - 1, -1, -1)
    unique = np.unique(levels[1:])
    if unique.size < 3:
        raise SpurError("the gain fit needs three different levels")
    mean = np.array([corrected[1:][levels[1:] == level].mean() for level in unique])
    if np.any(np.diff(mean) <= 0):
        raise SpurError("frequency does not rise with vctrl across the fit levels")
    chords = np.diff(mean) / np.diff(unique)
    if chords.max() > 2 * chords.min():
        raise SpurError(f"the gain between fit levels runs from {chords.min() / 1e6:.0f} to "
                        f"{chords.max() / 1e6:.0f} MHz/V, too far apart for a parabola")
    curve = np.polynomial.Polynomial.fit(unique, mean, 2)
    roots = [root.real for root in (curve - target).roots() if abs(root.imag) < 1e-9 * max(1.0, abs(root.real))]
    span = unique[-1] - unique[0]
    roots = [root for root in roots if unique[0] - span / 2 <= root <= unique[-1] + span / 2]
    if not roots:
        raise SpurError(f"no vctrl near the fit levels gives {target / 1e9:.4f} GHz")
    lock = min(roots, key=lambda root: abs(root - unique.mean()))
    gain = curve.deriv()(lock)
    if gain <= 0:
        raise SpurError(f"the fitted gain at {lock:.3f} V is not positive")
    return lock, gain, drift


def lock_offset(offsets, charges, period=1 / VCO_FREQUENCY):
    """VCO crossing time less reference edge at which the pump's charge per cycle is zero and rising.

    offsets are the crossing offsets of cycles with the loop open, charges the charge each cycle put into the held
    vctrl (positive raises the frequency). A lagging VCO must get positive charge, so the zero with a positive
    slope is the lock point. The curve is fitted by its mean and fundamental.
    """
    offsets, charges = np.asarray(offsets, float), np.asarray(charges, float)
    if offsets.size < 4 or offsets.size != charges.size:
        raise SpurError("the lock-phase fit needs four cycles or more")
    angle = 2 * np.pi * offsets / period
    matrix = np.column_stack([np.ones_like(angle), np.sin(angle), np.cos(angle)])
    if np.linalg.matrix_rank(matrix) < 3:
        raise SpurError("the crossing offsets do not spread over the VCO cycle")
    mean, sine, cosine = np.linalg.lstsq(matrix, charges, rcond=None)[0]

    # mean + size sin(angle + shift) = 0, rising where cos(angle + shift) > 0
    size, shift = np.hypot(sine, cosine), np.arctan2(cosine, sine)
    if abs(mean) >= size:
        raise SpurError("the pump charge never changes sign over the VCO cycle")
    angle = -np.arcsin(mean / size) - shift
    offset = (angle / (2 * np.pi) * period + period / 2) % period - period / 2
    return offset, size
