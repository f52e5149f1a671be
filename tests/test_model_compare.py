# ----------------------------------------------------------------------------
# test_model_compare.py    Model-to-transistor comparison on known responses
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import model_compare as mc

CASES = Path(__file__).parent / "cases"


def test_start_file_is_read_with_whole_codes():
    start = mc.read_start(CASES / "loop_start.txt")
    assert start["band"] == 12 and isinstance(start["band"], int)
    assert start["f_open_hz"] == pytest.approx(6.40064e9)
    assert start["trk"] == 1 and start["ss_en"] == 1


@pytest.mark.parametrize("case", ["loop_start_missing.txt", "loop_start_garbled.txt", "loop_start_fraction.txt",
                                  "no_such_file.txt"])
def test_bad_start_files_fail(case):
    with pytest.raises(mc.CompareError):
        mc.read_start(CASES / case)


def test_error_file_is_read():
    times, errors = mc.read_errors(CASES / "loop_errors.txt")
    assert times.size == errors.size == 100
    assert errors[0] == pytest.approx(38e-12)


@pytest.mark.parametrize("case", ["loop_errors_garbled.txt", "loop_errors_short.txt", "loop_errors_order.txt",
                                  "no_such_file.txt"])
def test_bad_error_files_fail(case):
    with pytest.raises(mc.CompareError):
        mc.read_errors(CASES / case)


def test_error_of_a_slower_model_in_per_cent():
    k = np.arange(200)
    transistors = 35e-12 * np.exp(-k / 20) + 3e-12
    model = 35e-12 * np.exp(-k / 25) + 7e-12
    expected = np.max(np.abs(35 * np.exp(-k / 25) - 35 * np.exp(-k / 20))) / 35 * 100
    assert mc.model_error_pct(model, transistors) == pytest.approx(expected, rel=1e-2)
    assert mc.model_error_pct(transistors + 4e-12, transistors) == pytest.approx(0, abs=1e-9)


def test_error_is_a_share_of_the_transistors_start():
    k = np.arange(100)
    transistors = -20e-12 * np.exp(-k / 10)
    model = -20e-12 * np.exp(-k / 10) + 4e-12 * np.exp(-k / 5)
    assert mc.model_error_pct(model, transistors) == pytest.approx(20.0, rel=1e-3)
    assert mc.model_error_pct(transistors, model) != pytest.approx(20.0, rel=1e-3)


def test_unequal_lengths_or_no_start_error_fail():
    with pytest.raises(mc.CompareError):
        mc.model_error_pct(np.zeros(50), np.zeros(60))
    with pytest.raises(mc.CompareError):
        mc.model_error_pct(np.ones(50), np.ones(50))


def test_start_across_the_wrap_keeps_its_deviation():
    # Settled at 45 ps, a start 35 ps later reads as the crossing before, near -76 ps
    period = mc.VCO_PERIOD
    k = np.arange(60)
    raw = 45e-12 + 35e-12 * np.exp(-k / 8)
    wrapped = (raw + period / 2) % period - period / 2
    assert wrapped[0] < 0
    assert mc.deviation(wrapped)[0] == pytest.approx(35e-12, abs=0.2e-12)
    assert mc.model_error_pct(wrapped, raw) == pytest.approx(0, abs=1e-9)


def test_wrap_of_the_reading_is_no_slip_but_a_lost_cycle_is():
    period = mc.VCO_PERIOD
    k = np.arange(60)
    settling = 45e-12 + 35e-12 * np.exp(-k / 8)
    assert mc.slips((settling + period / 2) % period - period / 2) == 0
    lost = 45e-12 + np.where(k < 20, 70e-12 - 2e-12 * k, period - 20e-12 + 0 * k)
    assert mc.slips((lost + period / 2) % period - period / 2) == 1
