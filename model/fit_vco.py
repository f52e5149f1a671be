# ----------------------------------------------------------------------------
# fit_vco.py    VCO frequency table, gains, amplitude and start-up
# ----------------------------------------------------------------------------
"""Fits the VCO model to stepped runs of the transistor VCO. The tank sets f = 1 / (2 pi sqrt(L C)), so the
fit works in u = (6.4 GHz / f)^2, which is proportional to the tank's capacitance and adds up: fixed and bank
capacitance per code, varactor capacitance against vctrl, tracking capacitance per DAC code. The varactor
curve is measured at the lock code and carried to the other codes with a bank offset and a slope correction
(the band-weighted varactor slices), each measured at a few scan codes and interpolated in code."""

import numpy as np

import fit_deck
import fit_sampler
import vco_deck
from vco_deck import Point, Run

F_TARGET = fit_deck.F_TARGET
BANDS = 32
AMP_CODES = 16
AMP_REF = 8
MID_DAC = 32
DAC_STEP_CODES = 8
V_MID = 0.6
GRID = np.round(np.linspace(0.15, 1.05, 19), 3)
SCAN_CODES = (0, 16, 31)
SCAN_VCTRL = (V_MID,)
SHAPE_VCTRL = (0.3, 0.4, 0.45, 0.5, 0.55, 0.65, 0.75, 0.9)
SHAPE_HELD = 0.45
BEND_POINTS = 7

# The tank swings each varactor over a few hundred millivolts, which spreads its capacitance step; a fit
# narrower than this found a step between two points where the held-out point showed none.
MIN_WIDTH = 0.15
BOLTZMANN = 1.380649e-23
KICK_CHARGE = 2e-3 * 30e-12


class VcoError(fit_deck.FitError):
    pass


def u_of(f):
    return (F_TARGET / np.asarray(f, float)) ** 2


def f_of(u):
    u = np.asarray(u, float)
    if np.any(u <= 0):
        raise VcoError("tank model gives a capacitance of zero or less")
    return F_TARGET / np.sqrt(u)


# ---------------------------------------------------------------- varactor curve

def shape_basis(v, centre, width, span=None):
    """Columns of the varactor curve; with span (the measured vctrl range) a bend term is added, quadratic
    inside the range and continued along its tangent outside it."""
    v = np.asarray(v, float)
    columns = [np.ones_like(v), np.tanh((v - centre) / width), v - V_MID]
    if span is not None:
        inside = np.clip(v, *span) - V_MID
        columns.append(inside**2 + 2 * inside * (v - V_MID - inside))
    return np.column_stack(columns)


def fit_shape(v, u):
    """u(v) = a + b tanh((v - centre) / width) + c (v - 0.6), and with seven or more distinct points a bend
    d (v - 0.6)^2 for the series coupling capacitor's asymmetry: a MOS varactor's step in capacitance over a
    linear part. Centre and width come from a grid search refined in turn by golden section, the rest by
    least squares."""
    v, u = np.asarray(v, float), np.asarray(u, float)
    if v.size < 5:
        raise VcoError(f"{v.size} points on the varactor curve, at least 5 needed")
    span = (float(v.min()), float(v.max())) if np.unique(np.round(v, 3)).size >= BEND_POINTS else None

    def residual(centre, log_width):
        matrix = shape_basis(v, centre, np.exp(log_width), span)
        coefficients, *_ = np.linalg.lstsq(matrix, u, rcond=None)
        return float(np.sum((matrix @ coefficients - u) ** 2)), coefficients

    centres = np.linspace(v.min(), v.max(), 57)
    widths = np.log(np.geomspace(MIN_WIDTH, 1.5, 40))
    table = np.array([[residual(c, w)[0] for w in widths] for c in centres])
    i, j = np.unravel_index(np.argmin(table), table.shape)
    centre, log_width = centres[i], widths[j]
    for _ in range(3):
        centre = fit_deck.refine(lambda c: residual(c, log_width)[0],
                                 np.linspace(centre - 0.02, centre + 0.02, 5), turns=20)
        log_width = fit_deck.refine(lambda w: residual(centre, w)[0] if w >= widths[0] else np.inf,
                                    np.linspace(log_width - 0.1, log_width + 0.1, 5), turns=20)
    return {"centre": centre, "width": float(np.exp(log_width)), "span": span,
            "coefficients": residual(centre, log_width)[1]}


def shape_value(shape, v):
    return shape_basis(np.atleast_1d(v), shape["centre"], shape["width"], shape.get("span")) @ shape["coefficients"]


# ---------------------------------------------------------------- bank offsets and slopes

def code_offset(shape, v, u):
    """Offset B and slope correction D of another code: u = shape(v) + B + D (v - 0.6); a single point
    gives the offset alone."""
    v, u = np.asarray(v, float), np.asarray(u, float)
    if v.size == 1:
        return float(u[0] - shape_value(shape, v)[0]), 0.0
    matrix = np.column_stack([np.ones_like(v), v - V_MID])
    (offset, slope), *_ = np.linalg.lstsq(matrix, u - shape_value(shape, v), rcond=None)
    return float(offset), float(slope)


class Tank:
    """u(code, v) = shape(v) + B(code) + D(code) (v - 0.6), B and D interpolated between measured codes."""

    def __init__(self, shape, offsets):
        self.shape = shape
        self.codes = np.array(sorted(offsets), float)
        if self.codes.size < 1:
            raise VcoError("the bank needs a measured code")
        self.offset = np.array([offsets[code][0] for code in sorted(offsets)])
        self.slope = np.array([offsets[code][1] for code in sorted(offsets)])

    def u(self, code, v):
        v = np.asarray(v, float)
        offset = np.interp(code, self.codes, self.offset)
        slope = np.interp(code, self.codes, self.slope)
        return shape_value(self.shape, v) + offset + slope * (v - V_MID)

    def frequency(self, code, v):
        return f_of(self.u(code, v))

    def kvco(self, code, v, step=5e-3):
        return float((self.frequency(code, v + step) - self.frequency(code, v - step))[0] / (2 * step))

    def table(self, grid=GRID):
        return np.array([self.frequency(code, grid) for code in range(BANDS)])


def lock_code(scans, target=F_TARGET):
    """Code whose frequency at mid-window lies nearest the target, from the scan runs alone: u at 0.6 V from
    a line through each scan code's points, interpolated in code."""
    codes, middle = [], []
    for run in sorted(scans, key=lambda run: run.code):
        fitted = [point for point in run.points if point.role != "held"]
        v = [point.readout["vctrl"] for point in fitted]
        u = u_of([point.readout["f"] for point in fitted])
        codes.append(run.code)
        middle.append(np.polyval(np.polyfit(v, u, 1), V_MID) if len(v) > 1 else float(u[0]))
    candidates = np.arange(BANDS)
    frequencies = f_of(np.interp(candidates, codes, middle))
    return int(candidates[np.argmin(np.abs(frequencies - target))])


# ---------------------------------------------------------------- drift through a run

def drift_corrected(points):
    """Frequency and amplitude of each point referred to the run's end, using the repeated reference point
    (role 'ref') at its start and end; returns the frequency drift over the run."""
    refs = [point for point in points if point.role == "ref"]
    if len(refs) < 2:
        for point in points:
            point.readout["f_fixed"] = point.readout["f"]
            point.readout["amp_fixed"] = point.readout["amplitude"]
        return 0.0, 0.0
    times = np.array([point.readout["t"] for point in refs])
    frequency = np.array([point.readout["f"] for point in refs])
    amplitude = np.array([point.readout["amplitude"] for point in refs])
    for point in points:
        t = point.readout["t"]
        point.readout["f_fixed"] = point.readout["f"] + frequency[-1] - np.interp(t, times, frequency)
        point.readout["amp_fixed"] = point.readout["amplitude"] * amplitude[-1] / np.interp(t, times, amplitude)
    return float(frequency[-1] - frequency[0]), float(amplitude[-1] / amplitude[0] - 1.0)


# ---------------------------------------------------------------- runs

def scan_run(code, temp=None, held=None, vctrl=SCAN_VCTRL, amp=AMP_REF):
    points = [Point(v, amp=amp) for v in vctrl]
    if held is not None:
        points.append(Point(held, amp=amp, role="held"))
    return Run(code, points, temp=temp, name=f"vco_scan_c{code}" + ("" if temp is None else f"_t{temp:g}"))


def amp_run(code, amp, temp=None, vctrl=V_MID):
    """One point at one amp code, for the amplitude calibration."""
    return Run(code, [Point(vctrl, amp=amp, role="ref")], temp=temp,
               name=f"vco_amp_c{code}_a{amp}" + ("" if temp is None else f"_t{temp:g}"))


def lock_run(code, vtrk_step, temp=None, shape=SHAPE_VCTRL, amp_codes=(AMP_REF - 4, AMP_REF + 4), end=True,
             amp=AMP_REF, centre=V_MID, name="vco_lock"):
    """Reference point, amp codes and the reference point again, so the tank's slow settling can be taken
    out of the amplitude steps, then the varactor curve, the DAC step (where vtrk_step is given) and, with
    end, the reference point a last time."""
    points = [Point(centre, amp=amp, role="ref")]
    if amp_codes:
        points += [Point(centre, amp=step, role="amp", settle=vco_deck.AMP_SETTLE) for step in amp_codes]
        points.append(Point(centre, amp=amp, role="ref", settle=vco_deck.AMP_SETTLE))
    points += [Point(v, amp=amp, role="held" if v == SHAPE_HELD else "shape") for v in shape]
    if vtrk_step is not None:
        points.append(Point(centre, amp=amp, vtrk=vtrk_step, role="dac"))
    if end:
        points.append(Point(centre, amp=amp, role="ref"))
    return Run(code, points, temp=temp, name=f"{name}_c{code}" + ("" if temp is None else f"_t{temp:g}"))


def simulate(corner, run, vtrk_mid, vdd):
    """Runs one VCO deck and reads its points; returns the raw sampler samples as well."""
    vectors = fit_deck.run(corner, run.name, vco_deck.deck(corner, run, vtrk_mid))
    rising, peaks = vco_deck.read_points(vectors, run)
    windows = [(point.stop - fit_deck.REF_PERIOD, point.stop) for point in run.points]
    run.samples = fit_sampler.read_samples(vectors, windows, vdd, rising, peaks)
    return run


# ---------------------------------------------------------------- gains and amplitude

def scaled(gain_at_lock, f_lock, frequencies):
    """A constant capacitance step moves f by a share that goes as f cubed."""
    return gain_at_lock * (np.asarray(frequencies, float) / f_lock) ** 3


def amplitude_table(codes, amplitudes):
    """Amplitude per amp code: a line through the measured codes (a quadratic with three), continued along
    its end tangents beyond them, so that a quadratic cannot turn back outside the measured span; kept
    positive."""
    codes, amplitudes = np.asarray(codes, float), np.asarray(amplitudes, float)
    degree = min(2, codes.size - 1)
    if degree < 1:
        raise VcoError("amplitude needs at least two amp codes")
    fit = np.polyfit(codes, amplitudes, degree)
    slope = np.polyder(fit)
    everything = np.arange(AMP_CODES, dtype=float)
    inside = np.clip(everything, codes.min(), codes.max())
    table = np.polyval(fit, inside) + np.polyval(slope, inside) * (everything - inside)
    return np.maximum(table, 0.05 * amplitudes.max())


def start_time(start_up, amplitude, bias_start):
    """Time from pd falling to a steady tank: bias start, growth from the tank's thermal noise to the kick's
    level at the measured growth rate, then the kicked run's time to 90 % amplitude."""
    kick, tau, t90 = start_up["kick"], start_up["tau"], start_up["t90"]
    if not (kick > 0 and tau > 0 and t90 > 0):
        raise VcoError(f"start-up not measured (kick {kick}, growth {tau}, t90 {t90})")
    capacitance = KICK_CHARGE / kick
    noise = np.sqrt(2 * BOLTZMANN * 300.0 / capacitance)
    return bias_start + tau * np.log(max(kick / noise, 1.0)) + t90, capacitance


def relative_shape(shape, v, u):
    """A varactor curve from another temperature, moved by an offset and a slope fitted to a few points."""
    v, u = np.asarray(v, float), np.asarray(u, float)
    matrix = np.column_stack([np.ones_like(v), v - V_MID])
    (offset, slope), *_ = np.linalg.lstsq(matrix, u - shape_value(shape, v), rcond=None)
    moved = dict(shape)
    change = np.zeros(len(shape["coefficients"]))
    change[0], change[2] = offset, slope
    moved["coefficients"] = np.asarray(shape["coefficients"], float) + change
    return moved


# ---------------------------------------------------------------- the whole fit

def at_amp_ref(scans, amp_gain, f_lock, amp_ref):
    """Scan frequencies carried to the lock run's amp code (readout f_ref) along the amp gain, scaled as f
    cubed; a scan at another code would otherwise put the amplitude's pull on the bank offsets."""
    gain = 0.0 if not np.isfinite(amp_gain) else amp_gain
    for run in scans:
        for point in run.points:
            f = point.readout["f"]
            point.readout["f_ref"] = f + float(scaled(gain, f_lock, f)) * (amp_ref - point.amp)


def fit_runs(scans, lock, offsets=None, reference=None):
    """VCO parameters from scan runs and the lock-code run. A fit from another temperature (reference)
    lends its bank offsets, varactor curve and DAC and amp gains where this run did not measure them: the
    curve is moved by an offset and slope, the gains scale as f cubed and the amplitudes with the
    reference point's amplitude."""
    drift, amplitude_drift = drift_corrected(lock.points)
    reference_point = [point for point in lock.points if point.role == "ref"][-1]
    f_lock = reference_point.readout["f_fixed"]
    amp_ref = reference_point.amp
    amp_points = [point for point in lock.points if point.role == "amp"]
    if amp_points:
        amp_codes = [amp_ref] + [point.amp for point in amp_points]
        amp_gain = float(np.polyfit(amp_codes, [f_lock] + [p.readout["f_fixed"] for p in amp_points], 1)[0])
    elif reference is not None:
        amp_gain = reference["amp_gain_hz"] * (f_lock / reference["f_lock"]) ** 3
    else:
        amp_gain = np.nan
    at_amp_ref(scans, amp_gain, f_lock, amp_ref)

    shape_points = [point for point in lock.points if point.role in ("ref", "shape") and point.readout]
    v = [point.readout["vctrl"] for point in shape_points]
    u = u_of([point.readout["f_fixed"] for point in shape_points])
    shape = fit_shape(v, u) if reference is None else relative_shape(reference["shape"], v, u)

    offsets, checks = dict(offsets or (reference or {}).get("offsets", {})), []
    offsets[lock.code] = (0.0, 0.0)
    for run in scans:
        fitted = [point for point in run.points if point.role != "held"]
        offsets[run.code] = code_offset(shape, [p.readout["vctrl"] for p in fitted],
                                        u_of([p.readout["f_ref"] for p in fitted]))
        checks += [(run.code, point) for point in run.points if point.role == "held"]
    checks += [(lock.code, point) for point in lock.points if point.role == "held"]

    tank = Tank(shape, offsets)
    held = []
    for code, point in checks:
        measured = point.readout["f_fixed"] if "f_fixed" in point.readout else point.readout["f_ref"]
        held.append(float(tank.frequency(code, point.readout["vctrl"])[0] - measured))

    # bank interpolation checked at the lock code before the lock code joins it
    scan_only = {code: value for code, value in offsets.items() if code != lock.code}
    bank_check = np.nan
    if scans and lock.code not in [run.code for run in scans] and len(scan_only) >= 2:
        bank_check = float(Tank(shape, scan_only).frequency(lock.code, V_MID)[0] - tank.frequency(lock.code, V_MID)[0])

    amplitude = reference_point.readout["amp_fixed"]
    dac_points = [point for point in lock.points if point.role == "dac"]
    if dac_points:
        dac_gain = (dac_points[0].readout["f_fixed"] - f_lock) / DAC_STEP_CODES
    elif reference is not None:
        dac_gain = reference["dac_gain_hz"] * (f_lock / reference["f_lock"]) ** 3
    else:
        dac_gain = np.nan

    if amp_points:
        amp_table = amplitude_table(amp_codes, [amplitude] + [p.readout["amp_fixed"] for p in amp_points])
    elif reference is not None:
        amp_table = np.asarray(reference["amp_v"], float) * amplitude / reference["amplitude"]
    else:
        amp_table = np.full(AMP_CODES, amplitude)

    mids = np.array([tank.frequency(code, V_MID)[0] for code in range(BANDS)])
    return {
        "tank": tank, "shape": shape, "offsets": offsets, "f_hz": tank.table(),
        "fdac_hz": scaled(np.nan_to_num(dac_gain), f_lock, mids),
        "famp_hz": scaled(np.nan_to_num(amp_gain), f_lock, mids),
        "amp_v": amp_table, "amp_ref": amp_ref, "lock_code": lock.code, "f_lock": f_lock,
        "drift_hz": drift, "amplitude_drift": amplitude_drift, "held_error_hz": held, "bank_check_hz": bank_check,
        "dac_gain_hz": dac_gain, "amp_gain_hz": amp_gain, "amplitude": amplitude,
    }
