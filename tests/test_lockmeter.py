# ----------------------------------------------------------------------------
# test_lockmeter.py    Phase error and lock test on known waveforms
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import lockmeter

VDD = 1.2
T_VCO = lockmeter.VCO_PERIOD
T_REF = lockmeter.REF_PERIOD


def waveforms(offset, stop=200e-9, step=T_VCO / 50, period=T_VCO, ref_delay=1.0e-9, ref_period=T_REF):
    """Tank sine whose rising crossings lag each reference edge by offset(t), and a square reference."""
    time = np.arange(0.0, stop, step)
    delay = np.vectorize(offset)(time) if callable(offset) else np.full_like(time, offset)
    tank = 0.8 * np.sin(2 * np.pi * (time - ref_delay - delay) / period)
    ref = VDD / 2 * (1 + np.clip(40 * np.sin(2 * np.pi * (time - ref_delay) / ref_period), -1, 1))
    return time, tank, ref


def lock(time, tank, ref, act=None, far=None):
    quiet = np.zeros_like(time)
    return lockmeter.lock_state(time, tank, ref, VDD, quiet if act is None else act, quiet if far is None else far)


# ---------------------------------------------------------------- crossings

def test_crossings_interpolate_both_directions():
    time = np.linspace(0, 1e-9, 11)
    value = np.sin(2 * np.pi * time / 0.4e-9)
    rising = lockmeter.crossings(time, value, 0.0)
    falling = lockmeter.crossings(time, value, 0.0, rising=False)
    assert rising == pytest.approx([0.4e-9, 0.8e-9], abs=1e-12)
    assert falling == pytest.approx([0.2e-9, 0.6e-9, 1.0e-9][:falling.size], abs=1e-12)


def test_crossings_refuse_unequal_arrays():
    with pytest.raises(lockmeter.MeasureError):
        lockmeter.crossings([0, 1, 2], [0, 1], 0.5)


# ---------------------------------------------------------------- phase error

@pytest.mark.parametrize("lag", [25e-12, -25e-12, 7e-12])
def test_phase_error_has_value_and_sign(lag):
    time, tank, ref = waveforms(lag)
    edges, errors = lockmeter.phase_errors(time, tank, ref, VDD)
    assert errors == pytest.approx(np.full(errors.size, lag), abs=0.05e-12)


def test_falling_tank_edge_is_not_taken():
    # Swapped tkp and tkn put the rising crossing half a VCO period away
    time, tank, ref = waveforms(10e-12)
    edges, errors = lockmeter.phase_errors(time, -tank, ref, VDD)
    assert abs(abs(errors.mean() - 10e-12) - T_VCO / 2) < 0.1e-12


def test_reference_with_wrong_period_fails():
    time, tank, _ = waveforms(0.0)
    ref = VDD / 2 * (1 + np.clip(40 * np.sin(np.pi * time / T_REF), -1, 1))
    with pytest.raises(lockmeter.MeasureError):
        lockmeter.phase_errors(time, tank, ref, VDD)


# ---------------------------------------------------------------- lock criterion

def test_settled_loop_is_locked_and_start_error_is_measured():
    settling = lambda t: 30e-12 * np.exp(-t / 20e-9) + 3e-12
    time, tank, ref = waveforms(settling)
    state = lock(time, tank, ref)
    assert state["locked"] == 1
    assert state["span_ps"] < 0.1
    assert state["start_error_ps"] == pytest.approx(30 * np.exp(-1.0 / 20), abs=0.3)
    assert state["final_error_ps"] == pytest.approx(3.0, abs=0.1)

    # The 16-edge span first drops under 2 ps for the window that starts at the 12th edge (56 ns)
    assert state["settle_s"] == pytest.approx(26 * T_REF, abs=1e-12)


@pytest.mark.parametrize("span_ps, tolerance_ps, locked", [(3.0, 0.3, 0), (1.5, 0.2, 1)])
def test_wander_against_the_span_limit(span_ps, tolerance_ps, locked):
    wander = lambda t: span_ps / 2 * 1e-12 * np.sin(2 * np.pi * t / 60e-9)
    time, tank, ref = waveforms(wander)
    state = lock(time, tank, ref)
    assert state["span_ps"] == pytest.approx(span_ps, abs=tolerance_ps)
    assert state["locked"] == locked


def test_frequency_off_by_100_ppm_is_not_locked():
    time, tank, ref = waveforms(0.0, period=T_VCO * (1 + 100e-6))
    state = lock(time, tank, ref)
    assert state["period_ppm"] == pytest.approx(100, abs=2)
    assert state["locked"] == 0


def test_lock_at_the_wrong_harmonic_is_not_locked():
    # 33 VCO periods in each reference period: every edge meets a crossing, the span is zero
    time, tank, ref = waveforms(0.0, period=T_REF / 33)
    state = lock(time, tank, ref)
    assert state["span_ps"] < 0.1
    assert state["period_ppm"] == pytest.approx((32 / 33 - 1) * 1e6, abs=5)
    assert state["locked"] == 0


@pytest.mark.parametrize("ppm, locked", [(60, 0), (-60, 0), (40, 1), (-40, 1)])
def test_reference_and_vco_off_together_keep_zero_span(ppm, locked):
    scale = 1 + ppm * 1e-6
    time, tank, ref = waveforms(0.0, period=T_VCO * scale, ref_period=T_REF * scale)
    state = lock(time, tank, ref)
    assert state["span_ps"] < 0.1
    assert state["period_ppm"] == pytest.approx(ppm, abs=1)
    assert state["locked"] == locked


def test_lock_point_at_the_reading_wrap_keeps_its_span():
    # Settled 1 ps either side of half a VCO period, where the nearest crossing changes
    wobble = lambda t: T_VCO / 2 + 0.6e-12 * np.sin(2 * np.pi * t / 20e-9)
    time, tank, ref = waveforms(wobble)
    state = lock(time, tank, ref)
    assert state["span_ps"] == pytest.approx(1.2, abs=0.1)
    assert state["locked"] == 1
    assert state["start_error_ps"] < 1.5


@pytest.mark.parametrize("name", ["act", "far"])
def test_a_flag_in_the_last_cycles_breaks_lock(name):
    time, tank, ref = waveforms(2e-12)
    pulse = np.where((time > 190e-9) & (time < 190.4e-9), VDD, 0.0)
    state = lock(time, tank, ref, **{name: pulse})
    assert state[name] == 1 and state["act" if name == "far" else "far"] == 0
    assert state["locked"] == 0


def test_a_flag_before_the_last_cycles_is_not_read():
    time, tank, ref = waveforms(2e-12)
    early = np.where(time < 100e-9, VDD, 0.0)
    state = lock(time, tank, ref, act=early, far=early)
    assert state["act"] == 0 and state["far"] == 0
    assert state["locked"] == 1


def test_missing_or_short_flags_fail():
    time, tank, ref = waveforms(0.0)
    with pytest.raises(lockmeter.MeasureError):
        lockmeter.lock_state(time, tank, ref, VDD, np.zeros(10), np.zeros_like(time))
    with pytest.raises(lockmeter.MeasureError):
        lockmeter.flag_set(time, np.zeros_like(time), VDD, 300e-9, 400e-9)


def test_too_short_a_record_fails():
    time, tank, ref = waveforms(0.0, stop=40e-9)
    with pytest.raises(lockmeter.MeasureError):
        lock(time, tank, ref)


# ---------------------------------------------------------------- power

def test_mean_power_of_a_square_current():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where(time % 2e-9 < 1e-9, 30e-3, 10e-3)
    assert lockmeter.mean_power(time, current, 1.2, 0, 10e-9) == pytest.approx(24e-3, rel=1e-3)
    assert lockmeter.mean_power(time, current, 1.2, 0, 1e-9) == pytest.approx(36e-3, rel=1e-3)


# ---------------------------------------------------------------- feedback edge

@pytest.mark.parametrize("skew", [-300e-12, 120e-12])
def test_feedback_error_has_value_and_sign(skew):
    time, _, ref = waveforms(0.0, stop=30e-9)
    _, _, fbk = waveforms(0.0, stop=30e-9, ref_delay=1.0e-9 + skew)
    assert lockmeter.feedback_error(time, fbk, ref, VDD) == pytest.approx(skew, abs=0.2e-12)
    assert lockmeter.feedback_error(time, fbk, ref, VDD, start=7e-9) == pytest.approx(skew, abs=0.2e-12)


def test_lone_early_feedback_edge_is_the_one_reported():
    # One feedback edge at 1 ns, before the first reference edge at 6 ns, then edges 120 ps after each
    time, _, ref = waveforms(0.0, stop=30e-9, ref_delay=6e-9)
    ref = np.where(time < 4e-9, 0.0, ref)
    regular = (time > 6.12e-9) & ((time - 6.12e-9) % T_REF < T_REF / 2)
    lone = (time > 1e-9) & (time < 2e-9)
    fbk = np.where(regular | lone, VDD, 0.0)
    assert lockmeter.feedback_error(time, fbk, ref, VDD) == pytest.approx(-5e-9, abs=3e-12)
    assert lockmeter.feedback_error(time, fbk, ref, VDD, start=3e-9) == pytest.approx(120e-12, abs=3e-12)


def test_feedback_error_without_edges_fails():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(lockmeter.MeasureError):
        lockmeter.feedback_error(time, np.zeros_like(time), np.zeros_like(time), VDD)


# ---------------------------------------------------------------- settling time

def test_settling_time_of_known_records():
    edges = np.arange(40) * T_REF
    steady = np.full(40, 5e-12)
    assert lockmeter.settling_time(edges, steady) == pytest.approx(15 * T_REF)
    late = steady.copy()
    late[9] += 3e-12
    assert lockmeter.settling_time(edges, late) == pytest.approx(25 * T_REF)
    late[-1] += 3e-12
    assert np.isnan(lockmeter.settling_time(edges, late))
    with pytest.raises(lockmeter.MeasureError):
        lockmeter.settling_time(edges[:10], steady[:10])
