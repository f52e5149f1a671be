# ----------------------------------------------------------------------------
# test_loop_bench.py    Start-state steps of the loop bench
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import loop_bench as lb
import lockmeter
import model_compare

T_VCO = lb.VCO_PERIOD


# ---------------------------------------------------------------- VCO tables

def table(steps, gains, top=6.70e9):
    """measure(code, vctrl) of a VCO whose frequency at 0.6 V falls by steps[k] from code k to k + 1 and
    whose gain at code k is gains[k]; it counts the codes it was asked for."""
    middle = top - np.concatenate([[0.0], np.cumsum(steps)])
    asked = []

    def measure(code, vctrl):
        asked.append(code)
        return middle[code] + gains[code] * (vctrl - 0.6), gains[code]

    return measure, middle, asked


@pytest.mark.parametrize("low, high", [(20e6, 30e6), (30e6, 20e6)])
@pytest.mark.parametrize("slow_gain, fast_gain", [(100e6, 150e6), (150e6, 100e6)])
def test_code_and_vctrl_from_unequal_steps_and_gains(low, high, slow_gain, fast_gain):
    # Steps and gains change at code 16, where the search starts
    steps = np.where(np.arange(31) < 16, low, high)
    gains = np.where(np.arange(32) <= 16, slow_gain, fast_gain)
    for target in (6.40e9, 6.52e9, 6.28e9):
        measure, middle, asked = table(steps, gains, top=target + np.sum(steps[:16]) + 100e6)
        code, vctrl, seen = lb.choose_code(measure, target)
        assert lb.WINDOW[0] <= vctrl <= lb.WINDOW[1]
        assert middle[code] + gains[code] * (vctrl - 0.6) == pytest.approx(target, abs=1e3)
        assert len(asked) == len(set(asked)) <= 4


@pytest.mark.parametrize("first, chosen", [(0.70, 15), (0.50, 17), (0.66, 16), (0.62, 16)])
def test_code_far_from_the_centre_gives_way_to_its_neighbour(first, chosen):
    # 20 MHz a code at 125 MHz/V: the neighbour's vctrl lies 0.16 V away
    measure, middle, asked = table(np.full(31, 20e6), np.full(32, 125e6), top=6.7e9)
    target = middle[16] + 125e6 * (first - 0.6)
    code, vctrl, seen = lb.choose_code(measure, target)
    assert code == chosen
    assert vctrl == pytest.approx(first - 0.16 * (16 - code), abs=1e-9)
    assert asked[0] == 16 and len(asked) == (1 if abs(first - 0.6) <= lb.NEAR_CENTRE else 2)


def test_target_beyond_the_bank_fails():
    measure, _, _ = table(np.full(31, 20e6), np.full(32, 120e6), top=6.3e9)
    with pytest.raises(lb.BenchError):
        lb.choose_code(measure, 6.4e9)


def test_next_code_moves_with_the_frequency_error():
    assert lb.next_code({16: 6.450e9}, step=24e6) == 18
    assert lb.next_code({16: 6.352e9}, step=24e6) == 14
    assert lb.next_code({16: 6.4e9 + 3 * lb.CODE_STEP}) == 19
    assert lb.next_code({16: 6.4e9 - 3 * lb.CODE_STEP}) == 13
    # With two codes measured, their own step is used: 40 MHz a code here
    assert lb.next_code({16: 6.520e9, 17: 6.480e9}) == 19
    assert lb.next_code({17: 6.480e9, 16: 6.520e9}) == 19
    # The two codes nearest the target set the step, not the first two measured
    assert lb.next_code({10: 6.70e9, 11: 6.69e9, 16: 6.46e9, 17: 6.43e9}) == 18


def test_frequency_rising_with_the_code_fails():
    with pytest.raises(lb.BenchError):
        lb.next_code({16: 6.40e9, 17: 6.45e9})
    with pytest.raises(lb.BenchError):
        lb.next_code({})


def test_aim_has_value_and_sign():
    assert lb.aim(6.401e9, 0.6, 125e6, 6.4e9) == pytest.approx(0.6 - 0.008)
    assert lb.aim(6.399e9, 0.6, 125e6, 6.4e9) == pytest.approx(0.6 + 0.008)
    with pytest.raises(lb.BenchError):
        lb.aim(6.4e9, 0.6, -125e6, 6.4e9)


# ---------------------------------------------------------------- settling and frequency

@pytest.mark.parametrize("amplitude", [0.03, -0.03])
def test_settled_value_of_an_exponential(amplitude):
    times = 8.5e-9 + 5e-9 * np.arange(8)
    values = 0.254 + amplitude * np.exp(-times / 50e-9)
    final, tau = lb.settled_value(times, values)
    assert final == pytest.approx(0.254, abs=2e-4)
    assert tau == pytest.approx(50e-9, rel=0.1)


def test_settled_value_of_a_flat_or_short_record():
    times = 5e-9 * np.arange(6)
    assert lb.settled_value(times, np.full(6, 6.4e9))[0] == 6.4e9
    with pytest.raises(lb.BenchError):
        lb.settled_value(times[:3], np.ones(3))
    with pytest.raises(lb.BenchError):
        lb.settled_value(times, [1, 2, np.nan, 4, 5, 6])


def test_window_frequency_of_a_sine():
    time = np.arange(0, 30e-9, T_VCO / 50)
    rising = lockmeter.crossings(time, np.sin(2 * np.pi * 6.41e9 * time), 0.0)
    frequencies = lb.window_frequencies(rising, [2e-9, 12e-9], 10e-9)
    assert frequencies == pytest.approx([6.41e9, 6.41e9], rel=2e-6)
    with pytest.raises(lb.BenchError):
        lb.window_frequencies(rising, [25e-9], 10e-9)


# ---------------------------------------------------------------- divider state and start side

@pytest.mark.parametrize("error, periods", [(300e-12, 2), (-300e-12, 30), (2.45e-9, 16), (-2.45e-9, 16)])
def test_reference_moves_on_to_the_feedback_edge(error, periods):
    moved, left = lb.reference_periods(error)
    assert moved == periods
    assert abs(left) <= T_VCO / 2
    assert left == pytest.approx(lb.wrap(error - periods * T_VCO))


def test_reference_left_where_the_edges_meet():
    assert lb.reference_periods(12e-12) == (0, pytest.approx(12e-12))
    assert lb.reference_periods(-12e-12 + lb.REF_PERIOD) == (0, pytest.approx(-12e-12))


def test_phase_folds_into_one_vco_period():
    assert lb.around(30e-12) == pytest.approx(30e-12)
    assert lb.around(-30e-12) == pytest.approx(-30e-12)
    assert lb.around(T_VCO - 10e-12) == pytest.approx(-10e-12)
    assert lb.around(-T_VCO + 10e-12) == pytest.approx(10e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_gain_from_two_open_loop_runs(order):
    runs = [{"vctrl": 0.525, "f": 6.3926e9}, {"vctrl": 0.582, "f": 6.3926e9 + 0.057 * 198e6}]
    first, second = runs[::order]
    assert lb.gain_between(first, second, 168e6) == pytest.approx(198e6)


def test_gain_falls_back_to_the_vco_run():
    near = [{"vctrl": 0.5800, "f": 6.4000e9}, {"vctrl": 0.5808, "f": 6.4007e9}]
    assert lb.gain_between(*near, 125e6) == 125e6
    # A secant over three times the VCO run's gain, or falling, is no gain to aim with
    steep = [{"vctrl": 0.50, "f": 6.40e9}, {"vctrl": 0.52, "f": 6.40e9 + 0.02 * 400e6}]
    assert lb.gain_between(*steep, 125e6) == 125e6
    falling = [{"vctrl": 0.50, "f": 6.40e9}, {"vctrl": 0.52, "f": 6.39e9}]
    assert lb.gain_between(*falling, 125e6) == 125e6


def test_start_side_is_opposite_to_the_drift():
    assert lb.start_side(4e6) == -1
    assert lb.start_side(-4e6) == 1


# ---------------------------------------------------------------- files for the model comparison

def test_compare_files_are_read_back(tmp_path):
    start = {"code": 14, "vctrl": 0.5871, "trk": 1, "ss_en": 1}
    edges = 6e-9 + lb.REF_PERIOD * np.arange(40)
    errors = 40e-12 * np.exp(-np.arange(40) / 8) + 2e-12
    state = {"start_error_ps": 40.0, "edges": edges, "errors": errors}
    lb.write_compare_files(tmp_path, start, state, 6.399e9, 13)
    read = model_compare.read_start(tmp_path / "loop_start.txt")
    assert read["band"] == 14 and read["ss_en"] == 1 and read["dac"] == lb.MID_DAC and read["amp"] == 13
    assert read["vctrl_v"] == pytest.approx(0.5871) and read["f_open_hz"] == pytest.approx(6.399e9)
    times, values = model_compare.read_errors(tmp_path / "loop_errors.txt")
    assert times == pytest.approx(edges) and values == pytest.approx(errors)


def test_drift_from_a_later_window_is_smaller():
    # A VCO settling from 6.41 to 6.40 GHz with a 20 ns time constant
    time = np.arange(0, 60e-9, T_VCO / 50)
    frequency = 6.40e9 + 10e6 * np.exp(-time / 20e-9)
    phase = np.cumsum(frequency) * (T_VCO / 50)
    rising = lockmeter.crossings(time, np.sin(2 * np.pi * phase), 0.0)
    run = {"f": 6.40e9, "rising": rising}
    early, late = lb.drift_at(run, 6e-9), lb.drift_at(run, 11e-9)
    mean = lambda start: 10e6 * 20e-9 / 5e-9 * (np.exp(-start / 20e-9) - np.exp(-(start + 5e-9) / 20e-9))
    assert early == pytest.approx(-mean(6e-9), rel=0.02)
    assert late == pytest.approx(-mean(11e-9), rel=0.02)
    assert early < late < 0
    with pytest.raises(lb.BenchError):
        lb.drift_at(run, 58e-9)
