# ----------------------------------------------------------------------------
# test_loop_response.py    |H(f)|, bandwidth and peaking on known responses
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import loop_response as lr

CASES = Path(__file__).parent / "cases"


def second_order(f, fn, zeta):
    """Type-2 loop with a zero: H = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    s, wn = 2j * np.pi * np.asarray(f, float), 2 * np.pi * fn
    return (2 * zeta * wn * s + wn**2) / (s**2 + 2 * zeta * wn * s + wn**2)


def exact(fn, zeta):
    f = np.geomspace(1e4, 1e9, 200001)
    db = 20 * np.log10(np.abs(second_order(f, fn, zeta)))
    top = np.argmax(db)
    return f[top + np.nonzero(db[top:] < -3)[0][0]], db.max()


def trace(h_of, cycles=1600, plan=None, sign=1):
    """Reference shift and phase error of a loop whose VCO follows the reference by H(f)."""
    plan = plan or lr.tone_plan()
    k = np.arange(cycles, dtype=float)
    t = k * lr.REF_PERIOD
    shift = sum(a * np.sin(2 * np.pi * f * t + p) for f, a, p in plan)
    vco = sum(a * np.abs(h_of(f)) * np.sin(2 * np.pi * f * t + p + np.angle(h_of(f))) for f, a, p in plan)
    return k, shift, sign * (vco - shift), plan


@pytest.mark.parametrize("fn, zeta", [(2.0e6, 0.7), (1.2e6, 0.5), (3.0e6, 0.9)])
def test_bandwidth_and_peaking_of_a_known_loop(fn, zeta):
    k, shift, error, plan = trace(lambda f: second_order(f, fn, zeta))
    found = lr.figures(k, shift, error, plan)
    bandwidth, peak = exact(fn, zeta)
    assert found["bandwidth_hz"] == pytest.approx(bandwidth, rel=0.02)
    assert found["peaking_db"] == pytest.approx(peak, abs=0.1)


def test_twice_the_natural_frequency_doubles_the_bandwidth():
    k, shift, error, plan = trace(lambda f: second_order(f, 1.5e6, 0.7))
    one = lr.figures(k, shift, error, plan)["bandwidth_hz"]
    k, shift, error, plan = trace(lambda f: second_order(f, 3.0e6, 0.7))
    two = lr.figures(k, shift, error, plan)["bandwidth_hz"]
    assert two / one == pytest.approx(2.0, rel=0.03)


def test_sign_of_the_error_matters():
    # A loop that follows exactly has no phase error and |H| = 1; the same record with the error's sign
    # swapped reads as twice the reference
    k, shift, error, plan = trace(lambda f: 1.0 + 0 * f)
    h = lr.response(k, shift, error, [f for f, _, _ in plan])
    assert np.abs(h) == pytest.approx(np.ones(len(plan)), abs=1e-9)
    k, shift, error, plan = trace(lambda f: 0.0 * f)
    assert np.abs(lr.response(k, shift, error, [f for f, _, _ in plan])) == pytest.approx(0, abs=1e-9)
    assert np.abs(lr.response(k, shift, -error, [f for f, _, _ in plan])) == pytest.approx(2, abs=1e-9)


def test_swapped_error_sign_misreads_the_loop():
    k, shift, error, plan = trace(lambda f: second_order(f, 2e6, 0.7), sign=-1)
    with pytest.raises(lr.ResponseError):
        lr.figures(k, shift, error, plan)


def test_response_that_never_falls_fails():
    with pytest.raises(lr.ResponseError):
        lr.bandwidth([1e6, 2e6, 4e6], [0.5, 0.2, -1.0])


def test_peaking_refines_an_inner_maximum():
    f = np.array([1e6, 2e6, 4e6])
    db = -(np.log(f / 2.5e6)) ** 2 + 1.0
    assert lr.peaking(f, db) == pytest.approx(1.0, abs=1e-9)


def test_window_shorter_than_the_lowest_tone_fails():
    k, shift, error, plan = trace(lambda f: second_order(f, 2e6, 0.7), cycles=400)
    with pytest.raises(lr.ResponseError):
        lr.figures(k, shift, error, plan)


@pytest.mark.parametrize("values, larger, expected", [([1.0, 3.0], True, 3.0), ([3.0, 1.0], True, 3.0),
                                                        ([2.5, 4.0], False, 2.5), ([4.0, 2.5], False, 2.5)])
def test_worst_in_both_orders(values, larger, expected):
    assert lr.worst(values, larger_is_worse=larger) == expected


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf"), 0.0]])
def test_worst_of_nothing_or_nan_fails(values):
    with pytest.raises(lr.ResponseError):
        lr.worst(values)


def test_trace_files_missing_or_garbled_fail(tmp_path):
    with pytest.raises(lr.ResponseError):
        lr.read_trace(tmp_path / "none.txt")
    with pytest.raises(lr.ResponseError):
        lr.read_trace(CASES / "trace_garbled.txt")
    with pytest.raises(lr.ResponseError):
        lr.read_trace(CASES / "trace_short_row.txt")


def test_trace_points_need_consecutive_cycles():
    table = lr.read_trace(CASES / "trace_gap.txt")
    with pytest.raises(lr.ResponseError):
        lr.points(table)


def test_tone_file_round_trip(tmp_path):
    plan = lr.tone_plan()
    path = lr.write_tones(tmp_path / "tones.txt", plan)
    rows = np.loadtxt(path)
    assert rows[:, 0] == pytest.approx([f for f, _, _ in plan])
    assert rows[:, 1] == pytest.approx([a for _, a, _ in plan])
