# ----------------------------------------------------------------------------
# test_dac_step.py    Readings of the settled DAC step bench
# ----------------------------------------------------------------------------
import math

import pytest

import dac_step as ds
from vco_deck import Point

LEVELS = {code: 0.2 + 0.0125 * code for code in range(64)}


def read(points, frequency):
    for k, point in enumerate(points):
        point.readout = {"f": frequency(k, point)}
    return points


def stair(steps, vctrls=(0.6, 0.8)):
    run, codes = ds.stair_run(10, 8, LEVELS, vctrls, steps)
    return run.points, codes


def test_a_step_is_read_exactly_through_a_linear_drift():
    points, codes = stair((31, 36))
    sizes = {31: 0.4e6, 36: 0.9e6}

    def frequency(k, point):
        tracked = sum(size for lower, size in sizes.items() if codes[k] > lower)
        return 6.4e9 + 0.3e6 * k + tracked

    steps = ds.single_steps(read(points, frequency), codes)
    assert [(v, code) for v, code, _ in steps] == [(0.6, 31), (0.6, 36), (0.8, 31), (0.8, 36)]
    for _, code, step in steps:
        assert step == pytest.approx(sizes[code], abs=1e3)


def test_a_falling_step_reads_its_size():
    points, codes = stair((33,))
    steps = ds.single_steps(read(points, lambda k, p: 6.4e9 - 0.7e6 * (codes[k] == 34)), codes)
    assert [step for *_, step in steps] == pytest.approx([0.7e6, 0.7e6])


def test_a_step_down_in_code_is_not_a_single_step():
    points = [Point(0.6), Point(0.6), Point(0.6)]
    read(points, lambda k, p: 6.4e9 + 1e6 * k)
    assert ds.single_steps(points, [34, 33, 34]) == []


def test_a_triple_across_a_vctrl_change_is_not_a_step():
    points = [Point(0.6), Point(0.6), Point(0.8)]
    read(points, lambda k, p: 6.4e9)
    assert ds.single_steps(points, [33, 34, 33]) == []


def test_the_largest_step_is_found_in_either_order():
    steps = [(0.6, 31, 0.7e6), (0.6, 33, 0.95e6), (0.8, 31, 1.2e6)]
    assert ds.largest(steps, 0.6, (31, 33)) == 0.95e6
    assert ds.largest(steps[::-1], 0.6, (31, 33)) == 0.95e6
    assert ds.largest(steps, 0.8, (31,)) == 1.2e6


def test_a_missing_step_fails():
    with pytest.raises(ds.StepError, match="33"):
        ds.largest([(0.6, 31, 0.7e6)], 0.6, (31, 33))


def test_a_point_without_frequency_fails():
    points, codes = stair((31,), (0.6,))
    read(points, lambda k, p: math.nan if k == 2 else 6.4e9)
    with pytest.raises(ds.StepError, match="no frequency"):
        ds.single_steps(points, codes)


def test_points_and_codes_of_unequal_length_fail():
    points, codes = stair((31,), (0.6,))
    with pytest.raises(ds.StepError):
        ds.single_steps(points, codes[:-1])


def test_the_stair_holds_each_level_at_the_dac_output():
    points, codes = stair((31, 36), (0.6,))
    assert codes == [31, 31, 32, 31, 36, 37, 36]
    assert [p.vtrk for p in points] == [LEVELS[c] for c in codes]
    assert all(p.settle == ds.LEVEL_HOLD for p in points)


def test_the_lock_point_is_where_the_frequency_crosses_the_target():
    points = [Point(v) for v in (0.3, 0.6, 0.9)]
    read(points, lambda k, p: 6.3e9 + (p.vctrl - 0.3) / 0.6 * 0.2e9)
    assert ds.lock_vctrl(points) == pytest.approx(0.6)
    assert ds.lock_vctrl(points, 6.35e9) == pytest.approx(0.45)


def test_a_target_beyond_the_window_takes_its_edge():
    points = [Point(v) for v in (0.3, 0.6, 0.9)]
    read(points, lambda k, p: 6.2e9 + 0.05e9 * k)
    assert ds.lock_vctrl(points) == pytest.approx(0.9)


def test_a_frequency_that_falls_with_vctrl_fails():
    points = [Point(v) for v in (0.3, 0.6, 0.9)]
    read(points, lambda k, p: 6.5e9 - 0.05e9 * k)
    with pytest.raises(ds.StepError, match="does not rise"):
        ds.lock_vctrl(points)


def test_the_dac_fit_gets_both_codes_of_every_step():
    codes = ds.dac_codes((31, 36))
    assert {24, 32, 40, 31, 32, 36, 37} <= set(codes)
    assert list(codes) == sorted(codes)
