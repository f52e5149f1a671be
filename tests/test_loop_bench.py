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
        assert len(asked) == len(set(asked)) <= 3


def test_target_beyond_the_bank_fails():
    measure, _, _ = table(np.full(31, 20e6), np.full(32, 120e6), top=6.3e9)
    with pytest.raises(lb.BenchError):
        lb.choose_code(measure, 6.4e9)


def test_next_code_moves_with_the_frequency_error():
    assert lb.next_code({16: 6.450e9}) == 18
    assert lb.next_code({16: 6.352e9}) == 14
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

def test_divider_state_in_both_directions():
    assert lb.choose_state(300e-12, 300e-12 - T_VCO) == (2, pytest.approx(300e-12 - 2 * T_VCO))
    assert lb.choose_state(-300e-12, -300e-12 + T_VCO) == (2, pytest.approx(-300e-12 + 2 * T_VCO))
    # A wrap across the reference period is no move of a whole period
    count, error = lb.choose_state(2.45e-9, 2.45e-9 + T_VCO - lb.REF_PERIOD)
    assert abs(error) <= T_VCO / 2


def test_divider_move_other_than_one_period_fails():
    with pytest.raises(lb.BenchError):
        lb.choose_state(300e-12, 350e-12)


def test_start_side_is_opposite_to_the_drift():
    assert lb.start_side(4e6) == -1
    assert lb.start_side(-4e6) == 1


# ---------------------------------------------------------------- files for the model comparison

def test_compare_files_are_read_back(tmp_path):
    start = {"code": 14, "vctrl": 0.5871, "trk": 1, "ss_en": 1}
    edges = 6e-9 + lb.REF_PERIOD * np.arange(40)
    errors = 40e-12 * np.exp(-np.arange(40) / 8) + 2e-12
    state = {"start_error_ps": 40.0, "edges": edges, "errors": errors}
    lb.write_compare_files(tmp_path, start, state, 6.399e9)
    read = model_compare.read_start(tmp_path / "loop_start.txt")
    assert read["band"] == 14 and read["ss_en"] == 1 and read["dac"] == lb.MID_DAC
    assert read["vctrl_v"] == pytest.approx(0.5871) and read["f_open_hz"] == pytest.approx(6.399e9)
    times, values = model_compare.read_errors(tmp_path / "loop_errors.txt")
    assert times == pytest.approx(edges) and values == pytest.approx(errors)
