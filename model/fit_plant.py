# ----------------------------------------------------------------------------
# fit_plant.py    Every plant parameter from fresh block runs
# ----------------------------------------------------------------------------
"""Runs the block fits of one corner and assembles the plant's parameters. The model bench fits everything
at the corner's temperature; the ramp bench fits the VCO, sampler and divider again at other temperatures
around the lock code and reuses the rest."""

import numpy as np

import ampcal
import fit_ampdet
import fit_deck
import fit_divider
import fit_filter
import fit_helper
import fit_sampler
import fit_vco
import fit_window
import vco_deck

RAMP_SHAPE = (0.3, 0.45, 0.75, 0.9)


class Fits:
    """Fits of one corner that do not move with the ramp's temperature. The DAC's levels come first; then the
    other fits and any calls of alongside (functions of these fits, such as scan runs, whose results are kept
    in that list) run side by side where cores are idle (fit_deck.together)."""

    def __init__(self, corner, detector=True, alongside=()):
        self.corner = corner
        self.dac = fit_window.fit_dac(corner)
        ampdet = (lambda: fit_ampdet.fit_ampdet(corner)) if detector else \
            (lambda: dict(fit_ampdet.DESIGN, fitted=False))
        results = fit_deck.together(ampdet, lambda: fit_filter.fit_filter(corner),
                                    lambda: fit_window.fit_window(corner, self.dac),
                                    lambda: fit_helper.fit_bias_start(corner), lambda: fit_helper.fit_helper(corner),
                                    *[lambda call=call: call(self) for call in alongside])
        self.ampdet, self.filter, self.window, self.bias, self.helper = results[:5]
        self.alongside = results[5:]

    def vtrk(self, code):
        return fit_window.vtrk_at(self.dac, code)


class VcoFit:
    """VCO, sampler and divider at one temperature."""

    def __init__(self, vco, sampler, divider, runs, temp, calibration=None):
        self.vco, self.sampler, self.divider, self.runs, self.temp = vco, sampler, divider, runs, temp
        self.calibration = calibration


def run_vco(fits, run):
    return fit_vco.simulate(fits.corner, run, fits.vtrk(fit_vco.MID_DAC), fits.corner.vdd)


def scan_calls(codes=fit_vco.SCAN_CODES, temp=None, held_code=None, vctrl=fit_vco.SCAN_VCTRL):
    """One function of the fits for each scan run, so that the scans can run side by side."""
    return [lambda fits, code=code: run_vco(fits, fit_vco.scan_run(code, temp, vctrl=vctrl,
                                                                   held=fit_vco.V_MID if code == held_code else None))
            for code in codes]


def calibrate(fits, code, temp=None, vctrl=fit_vco.V_MID):
    return calibrate_at(fits.corner, fits.vtrk(fit_vco.MID_DAC), fits.ampdet, code, temp, vctrl)


def calibrate_at(corner, vtrk, ampdet, code, temp=None, vctrl=fit_vco.V_MID):
    """The amp code that the logic's calibration reaches at one band code, vctrl and temperature, from
    one-point VCO runs read against the detector's trip amplitudes."""
    def measure(amp):
        run = fit_vco.simulate(corner, fit_vco.amp_run(code, amp, temp, vctrl), vtrk, corner.vdd)
        return vco_deck.late_amplitude(run)
    return ampcal.calibrate(measure, ampdet["alo_v"], ampdet["ahi_v"], settle_s=ampdet["settle_s"])


def fit_temperature(fits, code, scans=(), temp=None, shape=fit_vco.SHAPE_VCTRL, known_delay=None,
                    calibration=None, dac=True, end=True, reference=None):
    """Amplitude calibration and lock-code run at one temperature, then the VCO, sampler and divider fits.
    The lock run sits at the calibrated amp code with amp points four codes either side. A fit from another
    temperature (reference) stands in for scan runs, full curves and gains this run does not measure."""
    calibration = calibration or calibrate(fits, code, temp)
    amp = calibration.code
    vtrk_step = fits.vtrk(fit_vco.MID_DAC + fit_vco.DAC_STEP_CODES) if dac else None
    lock = run_vco(fits, fit_vco.lock_run(code, vtrk_step, temp, shape, ampcal.covering(amp), end, amp=amp))
    vco = fit_vco.fit_runs(list(scans), lock, reference=None if reference is None else reference.vco)
    samples = [sample for run in list(scans) + [lock] for sample in run.samples]
    sampler = fit_sampler.fit(samples, vco["amplitude"],
                              reference=None if reference is None else reference.sampler)
    divider = fit_divider.fit_divider(fits.corner, vco["amplitude"], temp, known_delay)
    return VcoFit(vco, sampler, divider, list(scans) + [lock], temp, calibration)


def params(fits, fit, temp_c):
    """The plant's parameter set of one temperature."""
    vco, sampler = fit.vco, fit.sampler
    return {
        "temp_c": temp_c, "fref_hz": 1 / fit_deck.REF_PERIOD, "duty": 0.5,
        "r_ohm": fits.filter["r_ohm"], "c1_f": fits.filter["c1_f"], "c2_f": fits.filter["c2_f"],
        "pre_v": fits.filter["pre_v"], "vlo_v": fits.window["vlo_v"], "vhi_v": fits.window["vhi_v"],
        "win_tau_s": fits.window["win_tau_s"],
        "vgrid_v": fit_vco.GRID, "f_hz": vco["f_hz"], "amp_ref": vco["amp_ref"],
        "fdac_hz": vco["fdac_hz"], "famp_hz": vco["famp_hz"], "amp_v": vco["amp_v"],
        "ahi_v": fits.ampdet["ahi_v"], "alo_v": fits.ampdet["alo_v"], "det_settle_s": fits.ampdet["settle_s"],
        "isamp_t_s": sampler["isamp_t_s"], "isamp_a": sampler["isamp_a"], "isamp_amp_v": sampler["isamp_amp_v"],
        "tsample_s": sampler["tsample_s"], "tp_s": sampler["tp_s"], "far_s": sampler["far_s"],
        "div_delay_s": fit.divider["div_delay_s"], "pfd_min_s": fits.helper["pfd_min_s"],
        "isearch_a": fits.helper["isearch_a"], "dz_search_s": fits.helper["dz_search_s"],
        "itrack_a": fits.helper["itrack_a"], "dz_track_s": fits.helper["dz_track_s"],
        "vco_start_s": fit_vco.start_time(fit.runs[-1].start_up, vco["amplitude"], fits.bias["bias_start_s"])[0],
    }


def fit_corner(corner):
    """The model bench's fit: everything at the corner's own temperature."""
    fits = Fits(corner, alongside=scan_calls())
    scans = fits.alongside
    code = fit_vco.lock_code(scans)
    fit = fit_temperature(fits, code, scans)
    return fits, fit, params(fits, fit, corner.temp)


# ---------------------------------------------------------------- figures

def kd(fit):
    return fit_sampler.kd(fit.sampler["slope_a_per_s"], fit.sampler["tp_s"])


def report(fits, fit, prefix=""):
    """Fitted values worth printing, as (name, value) pairs."""
    vco, sampler = fit.vco, fit.sampler
    held = np.abs(vco["held_error_hz"]).max() if vco["held_error_hz"] else np.nan
    start, capacitance = fit_vco.start_time(fit.runs[-1].start_up, vco["amplitude"], fits.bias["bias_start_s"])
    rows = [
        ("lock_code", vco["lock_code"]),
        ("kd_ua_per_rad", kd(fit) * 1e6),
        ("tp_ns", sampler["tp_s"] * 1e9), ("tsample_ps", sampler["tsample_s"] * 1e12),
        ("far_ps", sampler["far_s"] * 1e12), ("far_misplaced", sampler["far_misplaced"]),
        ("pump_samples", sampler["samples"]), ("pump_holdout_pct", sampler["holdout_error_pct"]),
        ("static_offset_ps", sampler["zero_s"] * 1e12),
        ("amplitude_v", vco["amplitude"]), ("amplitude_drift_pct", vco["amplitude_drift"] * 100),
        ("dac_gain_mhz", vco["dac_gain_hz"] / 1e6),
        ("amp_gain_mhz", vco["amp_gain_hz"] / 1e6), ("vco_drift_mhz", vco["drift_hz"] / 1e6),
        ("vco_held_error_mhz", held / 1e6), ("bank_check_mhz", vco["bank_check_hz"] / 1e6),
        ("div_delay_ps", fit.divider["div_delay_s"] * 1e12),
        ("vco_start_ns", start * 1e9), ("tank_capacitance_pf", capacitance * 1e12),
        ("amp_ref", vco["amp_ref"]), ("amp_table_code", table_code(fits, fit)),
    ]
    if fit.calibration is not None:
        rows += fit.calibration.report()
    return [(prefix + name, value) for name, value in rows]


def table_code(fits, fit):
    """The code the logic's calibration reaches on the fitted amplitude table, -1 where it fails there."""
    code, failed, _ = ampcal.trials(fit.vco["amp_v"], fits.ampdet["alo_v"], fits.ampdet["ahi_v"],
                                   settle_s=fits.ampdet["settle_s"])
    return -1 if failed else code


def corner_report(fits):
    helper, window, filt = fits.helper, fits.window, fits.filter
    return [
        ("r_kohm", filt["r_ohm"] / 1e3), ("c1_pf", filt["c1_f"] * 1e12), ("c2_pf", filt["c2_f"] * 1e12),
        ("filter_fit_error_pct", filt["fit_error"] * 100), ("pre_v", filt["pre_v"]),
        ("vlo_v", window["vlo_v"]), ("vhi_v", window["vhi_v"]), ("win_tau_ns", window["win_tau_s"] * 1e9),
        ("isearch_ua", helper["isearch_a"] * 1e6), ("dz_search_ps", helper["dz_search_s"] * 1e12),
        ("itrack_ua", helper["itrack_a"] * 1e6), ("dz_track_ps", helper["dz_track_s"] * 1e12),
        ("pfd_min_ps", helper["pfd_min_s"] * 1e12), ("bias_start_ns", fits.bias["bias_start_s"] * 1e9),
        ("ahi_v", fits.ampdet["ahi_v"]), ("alo_v", fits.ampdet["alo_v"]),
        ("ahi_hysteresis_mv", fits.ampdet["ahi_hysteresis_v"] * 1e3),
        ("alo_hysteresis_mv", fits.ampdet["alo_hysteresis_v"] * 1e3),
    ]
