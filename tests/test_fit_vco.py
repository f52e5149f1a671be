# ----------------------------------------------------------------------------
# test_fit_vco.py    Tank model fits on synthetic VCO data
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import fit_deck
import fit_vco
from vco_deck import Point, Run

F = fit_vco.F_TARGET


def varactor_u(v, code=0):
    """A tank in u = (6.4 GHz / f)^2: 0.01 per code of bank, a tanh varactor step and a small slope."""
    v = np.asarray(v, float)
    return 0.96 + 0.01 * code - 0.04 * np.tanh((v - 0.55) / 0.2) - 0.01 * (v - 0.6)


def point(v, f, role="fit", amplitude=0.6, t=0.0, amp=8):
    p = Point(v, amp=amp, role=role)
    p.readout = {"vctrl": v, "f": f, "amplitude": amplitude, "t": t, "vtrk": 0.6}
    return p


def test_u_and_f_are_inverse_and_refuse_zero():
    f = np.array([6.2e9, 6.4e9, 6.6e9])
    assert fit_vco.f_of(fit_vco.u_of(f)) == pytest.approx(f)
    assert fit_vco.u_of(F / 2) == pytest.approx(4.0)
    with pytest.raises(fit_vco.VcoError):
        fit_vco.f_of([1.0, 0.0])


def test_shape_fit_predicts_held_out_points():
    v = np.array([0.25, 0.4, 0.6, 0.7, 0.8, 0.95])
    shape = fit_vco.fit_shape(v, varactor_u(v))
    held = np.array([0.3, 0.5, 0.65, 0.9])
    assert fit_vco.shape_value(shape, held) == pytest.approx(varactor_u(held), abs=2e-5)


def test_shape_fit_needs_five_points():
    with pytest.raises(fit_vco.VcoError):
        fit_vco.fit_shape([0.3, 0.5, 0.7, 0.9], varactor_u([0.3, 0.5, 0.7, 0.9]))


def test_tank_carries_the_curve_to_other_codes_and_gives_kvco():
    v = np.linspace(0.25, 0.95, 7)
    shape = fit_vco.fit_shape(v, varactor_u(v, code=10))
    offsets = {10: (0.0, 0.0)}
    for code in (0, 31):
        offsets[code] = fit_vco.code_offset(shape, [0.45, 0.75], varactor_u([0.45, 0.75], code))
    tank = fit_vco.Tank(shape, offsets)
    assert tank.frequency(20, 0.6)[0] == pytest.approx(fit_vco.f_of(varactor_u(0.6, 20)), rel=2e-5)
    # Kvco from the slope of f = F u^-1/2, positive for a falling u
    step = 1e-4
    expected = (fit_vco.f_of(varactor_u(0.6 + step, 10)) - fit_vco.f_of(varactor_u(0.6 - step, 10))) / (2 * step)
    assert tank.kvco(10, 0.6) == pytest.approx(expected, rel=1e-3)
    assert tank.kvco(10, 0.6) > 0
    assert tank.table().shape == (32, fit_vco.GRID.size)


def test_single_point_gives_offset_alone():
    v = np.linspace(0.25, 0.95, 7)
    shape = fit_vco.fit_shape(v, varactor_u(v))
    offset, slope = fit_vco.code_offset(shape, [0.6], varactor_u([0.6], code=5))
    assert offset == pytest.approx(0.05, abs=1e-4) and slope == 0.0


def test_lock_code_from_scans():
    scans = []
    for code in (0, 16, 31):
        scans.append(Run(code, [point(v, fit_vco.f_of(varactor_u(v, code - 12))) for v in (0.45, 0.75)]))
    assert fit_vco.lock_code(scans, target=fit_vco.f_of(varactor_u(0.6, 0))) == 12
    assert fit_vco.lock_code(scans, target=fit_vco.f_of(varactor_u(0.6, 7))) == 19


def test_drift_is_referred_to_the_end_of_the_run():
    points = [point(0.6, 6.40e9, "ref", 0.60, t=10e-9), point(0.5, 6.35e9, t=30e-9),
              point(0.6, 6.41e9, "ref", 0.66, t=50e-9)]
    drift, amplitude_drift = fit_vco.drift_corrected(points)
    assert drift == pytest.approx(10e6)
    assert points[1].readout["f_fixed"] == pytest.approx(6.355e9)
    assert points[1].readout["amp_fixed"] == pytest.approx(0.6 * 0.66 / 0.63)
    assert amplitude_drift == pytest.approx(0.1)


def test_gains_scale_as_f_cubed():
    assert fit_vco.scaled(1e6, 6.4e9, [6.4e9, 12.8e9]) == pytest.approx([1e6, 8e6])


def test_amplitude_table_is_a_line_and_stays_positive():
    table = fit_vco.amplitude_table([4, 8], [0.5, 0.6])
    assert table[4] == pytest.approx(0.5) and table[12] == pytest.approx(0.7)
    low = fit_vco.amplitude_table([4, 8], [0.1, 0.6])
    assert low.min() > 0
    with pytest.raises(fit_vco.VcoError):
        fit_vco.amplitude_table([8], [0.6])


def test_start_time_from_noise():
    start, capacitance = fit_vco.start_time({"kick": 0.13, "tau": 1e-9, "t90": 2e-9}, 0.6, 100e-9)
    assert capacitance == pytest.approx(fit_vco.KICK_CHARGE / 0.13)
    noise = np.sqrt(2 * 1.380649e-23 * 300 / capacitance)
    assert start == pytest.approx(100e-9 + 1e-9 * np.log(0.13 / noise) + 2e-9)
    with pytest.raises(fit_vco.VcoError):
        fit_vco.start_time({"kick": 0.13, "tau": float("nan"), "t90": 2e-9}, 0.6, 100e-9)


def test_relative_shape_takes_an_offset_and_slope():
    v = np.linspace(0.25, 0.95, 7)
    shape = fit_vco.fit_shape(v, varactor_u(v))
    points = np.array([0.4, 0.6, 0.8])
    moved = fit_vco.relative_shape(shape, points, varactor_u(points) + 0.002 + 0.01 * (points - 0.6))
    assert fit_vco.shape_value(moved, [0.5]) == pytest.approx(varactor_u([0.5]) + 0.002 - 0.001, abs=2e-5)


def test_bend_follows_an_uneven_curve():
    # A step steeper below 0.6 V than above it, as the coupling capacitor in series makes it
    def uneven(v):
        v = np.asarray(v, float)
        return 0.96 - 0.04 * np.tanh((v - 0.55) / 0.2) + 0.03 * (v - 0.6) ** 2
    v = np.array([0.3, 0.4, 0.5, 0.55, 0.6, 0.65, 0.75, 0.9])
    shape = fit_vco.fit_shape(v, uneven(v))
    assert shape["span"] == (0.3, 0.9)
    assert fit_vco.shape_value(shape, [0.45, 0.7]) == pytest.approx(uneven([0.45, 0.7]), abs=2e-5)
    # past the measured range the bend continues along its tangent
    slope = (fit_vco.shape_value(shape, [1.05]) - fit_vco.shape_value(shape, [0.95]))[0] / 0.1
    assert abs(slope) < 0.2


def test_amplitude_table_continues_a_quadratic_along_its_end_tangents():
    # concave through codes 9, 13 and 15: the quadratic itself turns back down below code 2
    codes, amplitudes = [9, 13, 15], [0.52, 0.60, 0.63]
    fit = np.polyfit(codes, amplitudes, 2)
    assert np.polyval(fit, 0) < np.polyval(fit, 2)
    table = fit_vco.amplitude_table(codes, amplitudes)
    assert table[codes] == pytest.approx(amplitudes)
    assert np.all(np.diff(table) > 0)
    fit = np.polyfit(codes, amplitudes, 2)
    assert table[0] == pytest.approx(np.polyval(fit, 9) - 9 * np.polyval(np.polyder(fit), 9))


def test_scans_are_carried_to_the_lock_runs_amp_code():
    # scan at code 8, lock run at code 13: 5 codes of 2 MHz at 6.4 GHz, 16 MHz a code at twice the frequency
    scans = [Run(0, [point(0.6, 6.4e9, amp=8)]), Run(31, [point(0.6, 12.8e9, amp=8)])]
    fit_vco.at_amp_ref(scans, 2e6, 6.4e9, 13)
    assert scans[0].points[0].readout["f_ref"] == pytest.approx(6.4e9 + 10e6)
    assert scans[1].points[0].readout["f_ref"] == pytest.approx(12.8e9 + 80e6)
    # the other way, and a missing gain leaves the scan as read
    fit_vco.at_amp_ref(scans, 2e6, 6.4e9, 3)
    assert scans[0].points[0].readout["f_ref"] == pytest.approx(6.4e9 - 10e6)
    fit_vco.at_amp_ref(scans, np.nan, 6.4e9, 3)
    assert scans[0].points[0].readout["f_ref"] == 6.4e9


def test_late_amplitude_reads_past_the_start_up():
    import vco_deck

    run = fit_vco.amp_run(10, 8)
    stop = vco_deck.schedule(run.points)
    rising = np.arange(0.0, stop + 1e-9, fit_deck.VCO_PERIOD)
    middles = 0.5 * (rising[1:] + rising[:-1])
    # the tank grows to 0.6 V by 6 ns and holds; the whole first window would read low
    peaks = 0.6 * np.minimum(1.0, middles / 6e-9)
    run.cycles = (rising, peaks)
    assert vco_deck.late_amplitude(run) == pytest.approx(0.6)
    run.cycles = (rising[::4], peaks[::4])
    with pytest.raises(fit_deck.FitError):
        vco_deck.late_amplitude(run)


def test_points_after_an_amp_step_wait_longer():
    import vco_deck

    run = fit_vco.lock_run(10, None, shape=(0.45, 0.75), amp_codes=(4, 12), end=False, amp=8)
    vco_deck.schedule(run.points)
    gaps = [later.stop - later.start for later in run.points[1:]]
    roles = [point.role for point in run.points[1:]]
    assert roles == ["amp", "amp", "ref", "held", "shape"]
    long, short = vco_deck.AMP_SETTLE + fit_deck.REF_PERIOD, vco_deck.SETTLE + fit_deck.REF_PERIOD
    assert gaps == pytest.approx([long, long, long, short, short])
