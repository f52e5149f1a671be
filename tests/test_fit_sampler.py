# ----------------------------------------------------------------------------
# test_fit_sampler.py    Sampling pump fit on synthetic samples
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import fit_sampler as fs

DELAY = 45e-12
TP = 2.3e-9
SCALE = 0.3
GAIN = 8e-6
OFFSET = 0.1e-6
THRESHOLD = 0.45


def pump(x):
    return OFFSET + GAIN * np.tanh(x / SCALE)


def records(count=24, sign=1.0, seed=3):
    """Samples at several VCO frequencies and amplitudes, each with the crossings around its edge."""
    rng = np.random.default_rng(seed)
    found = []
    for k in range(count):
        period = 1 / rng.choice([6.1e9, 6.3e9, 6.4e9, 6.5e9, 6.7e9])
        amplitude = rng.uniform(0.56, 0.66)
        error = rng.uniform(-period / 2, period / 2)
        edge = 10e-9 + 5e-9 * k
        crossing = edge + DELAY + error
        x = amplitude * np.sin(2 * np.pi * error / period)
        found.append({"edge": edge, "charge": sign * pump(x) * TP, "centroid": edge + 0.3e-9 + TP / 2,
                      "width": TP, "amplitude": amplitude, "period": period,
                      "crossings": crossing + period * np.arange(-6, 7),
                      "far": [abs(x) > THRESHOLD, bool(rng.integers(2))]})
    return found


def test_fit_recovers_delay_gain_and_far_threshold():
    result = fs.fit(records(), 0.6)
    assert result["tsample_s"] == pytest.approx(DELAY, abs=3e-12)
    period = 1 / fs.F_TARGET
    slope = GAIN / SCALE * 0.6 * 2 * np.pi / period
    assert result["slope_a_per_s"] == pytest.approx(slope, rel=0.02)
    assert result["far_s"] == pytest.approx(np.arcsin(THRESHOLD / 0.6) / (2 * np.pi * fs.F_TARGET), abs=2e-12)
    assert result["far_lag"] == 0
    assert result["holdout_error_pct"] < 2
    assert result["isamp_a"][0] == result["isamp_a"][-1]
    assert result["isamp_t_s"][-1] - result["isamp_t_s"][0] == pytest.approx(period)


def test_swapped_pump_sign_moves_the_instant_half_a_period():
    right = fs.fit(records(), 0.6)["tsample_s"]
    swapped = fs.fit(records(sign=-1.0), 0.6)["tsample_s"]
    period = 1 / fs.F_TARGET
    assert abs((swapped - right) % period - period / 2) < 6e-12


def test_kd_of_known_numbers():
    # 1 uA per ps of time error at 6.4 GHz, pumping half of each reference period
    slope = 1e-6 / 1e-12
    assert fs.kd(slope, 2.5e-9) == pytest.approx(slope / (2 * np.pi * fs.F_TARGET) * 0.5)


def test_reference_fit_takes_gain_and_offset():
    reference = fs.fit(records(), 0.6)
    few = records(count=6, seed=9)
    for record in few:
        record["charge"] *= 1.2
    result = fs.fit(few, 0.6, reference=reference)
    assert result["slope_a_per_s"] == pytest.approx(1.2 * reference["slope_a_per_s"], rel=0.03)


def test_too_few_samples_fail():
    with pytest.raises(fs.SamplerError):
        fs.fit(records(count=5), 0.6)


def test_pulse_of_known_charge_and_width():
    time = np.linspace(0, 5e-9, 5001)
    current = np.where((time > 1.3e-9) & (time < 3.3e-9), -5e-6, 0.0)
    pulse = fs.pulses(time, current, np.array([1.0e-9]), 5e-9)[0]
    assert pulse["charge"] == pytest.approx(-10e-15, rel=0.01)
    assert pulse["width"] == pytest.approx(2.0e-9, rel=0.02)
    assert pulse["centroid"] == pytest.approx(2.3e-9, abs=5e-12)


@pytest.mark.parametrize("flags", [[False, False, True, True], [True, True, False, False]])
def test_far_split_in_both_orders(flags):
    x = np.array([0.1, 0.2, 0.5, 0.6]) if flags[2] else np.array([0.5, 0.6, 0.1, 0.2])
    level, wrong = fs.far_threshold(x, flags)
    assert 0.2 < level < 0.5 and wrong == 0


def test_far_time_of_known_threshold_and_of_none():
    period = 1 / fs.F_TARGET
    assert fs.far_time(0.3, 0.6) == pytest.approx(period / 12)
    assert fs.far_time(0.7, 0.6) == pytest.approx(period / 2)
    with pytest.raises(fs.SamplerError):
        fs.far_time(0.0, 0.6)


def test_far_that_never_sets_reads_half_a_period():
    few = records()
    for record in few:
        record["far"] = [False, False]
    assert fs.fit(few, 0.6)["far_s"] == pytest.approx(0.5 / fs.F_TARGET)
