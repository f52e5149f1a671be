# ----------------------------------------------------------------------------
# test_spurmeter.py    Spur terms and VCO fits on known waveforms
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import spurmeter

F_REF = spurmeter.REF_FREQUENCY
F_VCO = spurmeter.VCO_FREQUENCY
T_REF = 1 / F_REF
KVCO = 120e6
START = 7.3e-9
CYCLES = 6


def uneven_time(stop, step=1 / F_VCO / 50, seed=3):
    """Time points with steps between a fifth of and one full step, as a transient writes them."""
    steps = np.random.default_rng(seed).uniform(0.2 * step, step, int(2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def ripple(time, peak, angle=0.7):
    """vctrl with a ripple of peak volts at 200 MHz, on a drifting level and with 6.4 GHz feedthrough."""
    return (0.6 + 2e6 * time + peak * np.cos(2 * np.pi * F_REF * time + angle)
            + 1e-3 * np.sin(2 * np.pi * F_VCO * time))


def fm_phase(time, peak, angle=0.7, kvco=KVCO):
    """Tank phase (rad) that the ripple of ripple() gives through kvco."""
    return 2 * np.pi * kvco * peak * np.sin(2 * np.pi * F_REF * time + angle) / (2 * np.pi * F_REF)


def tank(time, phase, offset=80e3):
    """Differential tank at 6.4 GHz plus offset with an added phase (rad)."""
    return 0.6 * np.sin(2 * np.pi * (F_VCO + offset) * time + phase)


# ---------------------------------------------------------------- ripple term

def test_ripple_of_30_mv_at_120_mhz_per_v_is_minus_41_dbc():
    time = uneven_time(START + (CYCLES + 1) * T_REF)
    phasor = spurmeter.ripple_phasor(time, ripple(time, 0.030), START, CYCLES)
    assert abs(phasor) == pytest.approx(0.030, rel=1e-3)
    terms = spurmeter.spur_terms(phasor, 1e-3j, KVCO)
    assert terms["spur_ripple_dbc"] == pytest.approx(-41.0, abs=0.2)
    assert terms["vctrl_ripple_mv"] == pytest.approx(30.0, abs=0.1)


def test_half_the_ripple_is_six_db_lower():
    time = uneven_time(START + (CYCLES + 1) * T_REF)
    full = spurmeter.spur_terms(spurmeter.ripple_phasor(time, ripple(time, 0.030), START, CYCLES), 1e-3, KVCO)
    half = spurmeter.spur_terms(spurmeter.ripple_phasor(time, ripple(time, 0.015), START, CYCLES), 1e-3, KVCO)
    assert full["spur_ripple_dbc"] - half["spur_ripple_dbc"] == pytest.approx(6.02, abs=0.05)


def test_ripple_phase_follows_the_cosine_convention():
    time = uneven_time(START + (CYCLES + 1) * T_REF)
    phasor = spurmeter.ripple_phasor(time, ripple(time, 0.010, angle=0.7), START, CYCLES)
    assert np.angle(phasor) == pytest.approx(0.7, abs=0.01)


# ---------------------------------------------------------------- tank term

@pytest.mark.parametrize("beta, expected", [(0.01, -46.02), (0.02, -40.0), (0.005, -52.04)])
def test_tank_phase_modulation_gives_its_sideband(beta, expected):
    time = uneven_time(START + (CYCLES + 1) * T_REF)
    wave = tank(time, beta * np.sin(2 * np.pi * F_REF * time + 0.3))
    phasor = spurmeter.tank_phasor(time, wave, START, CYCLES)
    assert abs(phasor) == pytest.approx(beta, rel=2e-3)
    assert spurmeter.dbc(abs(phasor)) == pytest.approx(expected, abs=0.1)


def test_tank_phase_is_positive_when_the_tank_runs_early():
    # A phase of +beta sin(w t) runs early for the first half cycle, and its phasor is -j beta
    time = uneven_time(START + (CYCLES + 1) * T_REF)
    wave = tank(time, 0.01 * np.sin(2 * np.pi * F_REF * time), offset=0.0)
    phasor = spurmeter.tank_phasor(time, wave, START, CYCLES)
    assert phasor == pytest.approx(-0.01j, abs=2e-4)


# ---------------------------------------------------------------- both terms

def test_tank_modulated_by_the_ripple_alone_has_no_kickback():
    time = uneven_time(START + (CYCLES + 1) * T_REF)
    terms = spurmeter.measure_step(time, ripple(time, 0.010), tank(time, fm_phase(time, 0.010)), KVCO, START,
                                   CYCLES)
    expected = 20 * np.log10(KVCO * 0.010 / F_REF / 2)
    assert terms["spur_ripple_dbc"] == pytest.approx(expected, abs=0.05)
    assert terms["spur_tank_dbc"] == pytest.approx(expected, abs=0.1)
    assert terms["spur_kickback_dbc"] < expected - 30
    assert terms["spur_dbc"] == pytest.approx(expected, abs=0.1)


def test_tank_modulated_against_the_ripple_shows_twice_the_kickback():
    time = uneven_time(START + (CYCLES + 1) * T_REF)
    terms = spurmeter.measure_step(time, ripple(time, 0.010), tank(time, -fm_phase(time, 0.010)), KVCO, START,
                                   CYCLES)
    assert terms["spur_kickback_dbc"] - terms["spur_ripple_dbc"] == pytest.approx(6.02, abs=0.1)
    assert terms["spur_tank_dbc"] == pytest.approx(terms["spur_ripple_dbc"], abs=0.1)


def test_terms_add_by_magnitude():
    ripple_phasor = 0.010 * np.exp(0.4j)
    predicted = KVCO * ripple_phasor / (1j * F_REF)
    kick = 0.004 * np.exp(2.0j)
    terms = spurmeter.spur_terms(ripple_phasor, predicted + kick, KVCO)
    assert terms["spur_ripple_dbc"] == pytest.approx(20 * np.log10(0.003), abs=1e-6)
    assert terms["spur_kickback_dbc"] == pytest.approx(20 * np.log10(0.002), abs=1e-6)
    assert terms["spur_dbc"] == pytest.approx(20 * np.log10(0.005), abs=1e-6)
    assert terms["spur_tank_dbc"] == pytest.approx(20 * np.log10(abs(predicted + kick) / 2), abs=1e-6)


# ---------------------------------------------------------------- worst step

@pytest.mark.parametrize("order", [(0.45, 0.50, 0.55), (0.55, 0.50, 0.45), (0.50, 0.55, 0.45)])
@pytest.mark.parametrize("worst", [0.45, 0.50, 0.55])
def test_worst_duty_step_is_picked_in_any_order(order, worst):
    values = {0.45: -51.0, 0.50: -47.5, 0.55: -49.0}
    values[worst] = -44.0
    steps = {duty: {"spur_dbc": values[duty]} for duty in order}
    label, figures = spurmeter.worst_step(steps)
    assert label == worst
    assert figures["spur_dbc"] == -44.0


def test_no_step_fails():
    with pytest.raises(spurmeter.SpurError):
        spurmeter.worst_step({})


# ---------------------------------------------------------------- short or broken records

def test_record_shorter_than_one_reference_cycle_fails():
    time = uneven_time(4e-9)
    with pytest.raises(spurmeter.SpurError):
        spurmeter.measure_step(time, ripple(time, 0.01), tank(time, 0.0), KVCO, 0.0, 1)


def test_window_past_the_record_fails():
    time = uneven_time(START + 2 * T_REF)
    with pytest.raises(spurmeter.SpurError):
        spurmeter.ripple_phasor(time, ripple(time, 0.01), START, CYCLES)
    with pytest.raises(spurmeter.SpurError):
        spurmeter.tank_phasor(time, tank(time, 0.0), START, CYCLES)


def test_window_of_no_whole_cycle_fails():
    time = uneven_time(START + 3 * T_REF)
    for cycles in (0, 1.5):
        with pytest.raises(spurmeter.SpurError):
            spurmeter.ripple_phasor(time, ripple(time, 0.01), START, cycles)


def test_tank_that_stops_fails():
    time = uneven_time(START + (CYCLES + 1) * T_REF)
    wave = tank(time, 0.0)
    wave[(time > START + 2 * T_REF) & (time < START + 2.2 * T_REF)] = 0.1
    with pytest.raises(spurmeter.SpurError):
        spurmeter.tank_phasor(time, wave, START, CYCLES)


def test_tank_off_frequency_fails():
    time = uneven_time(START + (CYCLES + 1) * T_REF)
    with pytest.raises(spurmeter.SpurError):
        spurmeter.tank_phasor(time, tank(time, 0.0, offset=300e6), START, CYCLES)


@pytest.mark.parametrize("beta", [0.0, -0.01, np.nan])
def test_index_that_is_not_positive_fails(beta):
    with pytest.raises(spurmeter.SpurError):
        spurmeter.dbc(beta)


def test_gain_that_is_not_positive_fails():
    with pytest.raises(spurmeter.SpurError):
        spurmeter.spur_terms(0.01, 0.01, -KVCO)


# ---------------------------------------------------------------- gain fit

def curve(level):
    return 6.39e9 + 140e6 * (level - 0.5) - 80e6 * (level - 0.5) ** 2


def test_gain_fit_recovers_lock_and_gain_through_drift():
    levels = [0.60, 0.55, 0.65, 0.60]
    drift = 0.3e6
    frequencies = [curve(level) + drift * index for index, level in enumerate(levels)]
    lock, gain, measured = spurmeter.fit_gain(levels, frequencies)

    # The state at the last point is the curve moved up by three drift steps
    shifted = lambda level: curve(level) + 3 * drift
    assert shifted(lock) == pytest.approx(F_VCO, abs=1e3)
    assert gain == pytest.approx(140e6 - 160e6 * (lock - 0.5), rel=1e-3)
    assert measured == pytest.approx(drift, rel=1e-6)


def test_gain_fit_needs_a_repeated_end_level():
    with pytest.raises(spurmeter.SpurError):
        spurmeter.fit_gain([0.60, 0.55, 0.65, 0.61], [curve(level) for level in (0.60, 0.55, 0.65, 0.61)])


def test_gain_fit_refuses_a_falling_curve():
    levels = [0.60, 0.55, 0.65, 0.60]
    with pytest.raises(spurmeter.SpurError):
        spurmeter.fit_gain(levels, [-curve(level) + 2 * F_VCO for level in levels])


def test_gain_fit_refuses_levels_off_a_smooth_curve():
    # Two levels 2 mV apart whose drift-corrected frequencies differ by 1 MHz read as 500 MHz/V
    levels = [0.679, 0.577, 0.677, 0.679]
    frequencies = [6406.76e6, 6388.98e6, 6405.63e6, 6406.76e6]
    with pytest.raises(spurmeter.SpurError):
        spurmeter.fit_gain(levels, frequencies)


def test_gain_fit_refuses_a_lock_far_from_its_levels():
    levels = [0.30, 0.25, 0.35, 0.30]
    with pytest.raises(spurmeter.SpurError):
        spurmeter.fit_gain(levels, [curve(level) - 40e6 for level in levels])


# ---------------------------------------------------------------- pump balance

@pytest.mark.parametrize("balance", [45e-12, -30e-12, 70e-12])
def test_balance_offset_is_the_rising_zero(balance):
    period = 1 / F_VCO
    offsets = np.array([-10e-12, -49e-12, 73e-12, 34e-12, 2e-12])
    charges = 2e-15 + 20e-15 * np.sin(2 * np.pi * (offsets - balance) / period)
    offset, size = spurmeter.lock_offset(offsets, charges)
    wrapped = (offset - balance + period / 2) % period - period / 2
    assert wrapped == pytest.approx(-np.arcsin(0.1) / (2 * np.pi) * period, abs=0.05e-12)
    assert size == pytest.approx(20e-15, rel=1e-6)


def test_pump_that_never_changes_sign_fails():
    offsets = np.array([-10e-12, -49e-12, 73e-12, 34e-12])
    with pytest.raises(spurmeter.SpurError):
        spurmeter.lock_offset(offsets, 30e-15 + 5e-15 * np.sin(2 * np.pi * offsets * F_VCO))


def test_edges_and_charges_are_measured():
    time = uneven_time(20e-9)
    wave = tank(time, 0.0, offset=0.0)
    edges = np.array([5e-9, 10e-9]) - 20e-12
    assert spurmeter.edge_offsets(time, wave, edges) == pytest.approx([20e-12, 20e-12], abs=0.05e-12)
    current = np.where((time > 5e-9) & (time < 7.5e-9), 4e-6, 0.0)
    assert spurmeter.charges(time, current, [(5e-9, 8e-9)]) == pytest.approx([10e-15], rel=2e-3)
    with pytest.raises(spurmeter.SpurError):
        spurmeter.charges(time, current, [(15e-9, 25e-9)])
