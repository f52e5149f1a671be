# ----------------------------------------------------------------------------
# test_lockmeter.py    Phase error and lock test on known waveforms
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import lockmeter

VDD = 1.2
T_VCO = lockmeter.VCO_PERIOD
T_REF = lockmeter.REF_PERIOD


def waveforms(offset, stop=200e-9, step=T_VCO / 50, period=T_VCO, ref_delay=1.0e-9):
    """Tank sine whose rising crossings lag each reference edge by offset(t), and a square reference."""
    time = np.arange(0.0, stop, step)
    delay = np.vectorize(offset)(time) if callable(offset) else np.full_like(time, offset)
    tank = 0.8 * np.sin(2 * np.pi * (time - ref_delay - delay) / period)
    ref = VDD / 2 * (1 + np.clip(40 * np.sin(2 * np.pi * (time - ref_delay) / T_REF), -1, 1))
    return time, tank, ref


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
    state = lockmeter.lock_state(time, tank, ref, VDD)
    assert state["locked"] == 1
    assert state["span_ps"] < 0.1
    assert state["start_error_ps"] == pytest.approx(30 * np.exp(-1.0 / 20), abs=0.3)
    assert state["final_error_ps"] == pytest.approx(3.0, abs=0.1)


def test_wander_of_three_ps_is_not_locked():
    wander = lambda t: 1.5e-12 * np.sin(2 * np.pi * t / 60e-9)
    time, tank, ref = waveforms(wander)
    state = lockmeter.lock_state(time, tank, ref, VDD)
    assert state["span_ps"] == pytest.approx(3.0, abs=0.3)
    assert state["locked"] == 0


def test_frequency_off_by_100_ppm_is_not_locked():
    time, tank, ref = waveforms(0.0, period=T_VCO * (1 + 100e-6))
    state = lockmeter.lock_state(time, tank, ref, VDD)
    assert state["period_ppm"] == pytest.approx(100, abs=2)
    assert state["locked"] == 0


def test_too_short_a_record_fails():
    time, tank, ref = waveforms(0.0, stop=40e-9)
    with pytest.raises(lockmeter.MeasureError):
        lockmeter.lock_state(time, tank, ref, VDD)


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


def test_feedback_error_without_edges_fails():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(lockmeter.MeasureError):
        lockmeter.feedback_error(time, np.zeros_like(time), np.zeros_like(time), VDD)
