# ----------------------------------------------------------------------------
# test_ampcal.py    Calibrated amp code on synthetic amplitude tables
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import ampcal

ALO, AHI = 0.576, 0.624
SETTLE = 0.1e-6


def table(at_zero, step=0.055):
    return at_zero * (1 + step) ** np.arange(16)


def reader(values):
    read = []

    def measure(code):
        read.append(code)
        return float(values[code])
    return measure, read


def test_trials_follow_the_logic_bit_by_bit():
    # 0.6 V lies at code 9 only: 8 reads alo (keep), 12 ahi, 10 ahi, 9 inside
    values = table(0.6 / 1.055**9)
    code, failed, tried = ampcal.trials(values, ALO, AHI, settle_s=SETTLE)
    assert (code, failed, tried) == (9, False, [8, 12, 10, 9])

    # Every code too large: the bits are cleared down to code 0, which then fails on its own trial
    code, failed, tried = ampcal.trials(np.full(16, 0.7), ALO, AHI, settle_s=SETTLE)
    assert (code, failed, tried) == (0, True, [8, 4, 2, 1, 0])

    # Every code too small: the bits are kept up to code 15
    code, failed, tried = ampcal.trials(np.full(16, 0.5), ALO, AHI, settle_s=SETTLE)
    assert (code, failed, tried) == (15, True, [8, 12, 14, 15])


@pytest.mark.parametrize("target, expected", [(13, 13), (2, 2), (9, 9), (4, 4), (10, 10)])
def test_known_code_both_directions(target, expected):
    values = table(0.6 / 1.055**target)
    measure, read = reader(values)
    result = ampcal.calibrate(measure, ALO, AHI, settle_s=SETTLE)
    assert result.code == expected
    assert ALO <= result.amplitude <= AHI
    assert read[0] == 8 and len(read) <= 4
    # the same code as the logic replayed on the true table
    assert result.code == ampcal.trials(values, ALO, AHI, settle_s=SETTLE)[0]


def test_code_inside_at_the_first_trial_takes_one_reading():
    measure, read = reader(table(0.6 / 1.055**8))
    result = ampcal.calibrate(measure, ALO, AHI, settle_s=SETTLE)
    assert (result.code, read) == (8, [8])


def test_earlier_readings_are_reused():
    values = table(0.6 / 1.055**12)
    measure, read = reader(values)
    result = ampcal.calibrate(measure, ALO, AHI, readings={8: values[8]}, settle_s=SETTLE)
    assert result.code == 12 and 8 not in read


def test_window_never_reached_fails():
    measure, _ = reader(table(0.3, 0.03))
    with pytest.raises(ampcal.AmpcalError, match="below alo"):
        ampcal.calibrate(measure, ALO, AHI, settle_s=SETTLE)
    measure, _ = reader(table(0.7, 0.05))
    with pytest.raises(ampcal.AmpcalError, match="above ahi"):
        ampcal.calibrate(measure, ALO, AHI, settle_s=SETTLE)


def test_window_stepped_over_fails():
    # 0.57 V at code 7 and 0.63 V at code 8: a 10 % step jumps the window
    values = np.where(np.arange(16) < 8, 0.57 * 1.1 ** (np.arange(16) - 7), 0.63 * 1.1 ** (np.arange(16) - 8))
    measure, _ = reader(values)
    with pytest.raises(ampcal.AmpcalError, match="step over"):
        ampcal.calibrate(measure, ALO, AHI, settle_s=SETTLE)


def test_core_that_ignores_the_code_fails():
    measure, read = reader(np.full(16, 0.677))
    with pytest.raises(ampcal.AmpcalError, match="do not move"):
        ampcal.calibrate(measure, ALO, AHI, settle_s=SETTLE)
    assert len(read) == 2 and abs(read[1] - read[0]) >= 2


@pytest.mark.parametrize("bad", [float("nan"), -0.1, 0.0, "0.6", None])
def test_garbled_reading_fails(bad):
    with pytest.raises(ampcal.AmpcalError):
        ampcal.calibrate(lambda code: bad, ALO, AHI, settle_s=SETTLE)


def test_amplitude_falling_with_code_fails():
    measure, _ = reader(table(1.2, -0.05))
    with pytest.raises(ampcal.AmpcalError, match="falls"):
        ampcal.calibrate(measure, ALO, AHI, settle_s=SETTLE)


def test_bad_window_and_first_code_fail():
    measure, _ = reader(table(0.4))
    with pytest.raises(ampcal.AmpcalError):
        ampcal.calibrate(measure, AHI, ALO, settle_s=SETTLE)
    with pytest.raises(ampcal.AmpcalError):
        ampcal.calibrate(measure, ALO, float("nan"), settle_s=SETTLE)
    with pytest.raises(ampcal.AmpcalError):
        ampcal.calibrate(measure, ALO, AHI, first=16, settle_s=SETTLE)
    with pytest.raises(ampcal.AmpcalError):
        ampcal.trials(np.ones(15), ALO, AHI, settle_s=SETTLE)


def test_covering_codes_stay_inside_the_code_range():
    assert ampcal.covering(8) == (4, 12)
    assert ampcal.covering(13) == (9, 15)
    assert ampcal.covering(2) == (0, 6)
    assert ampcal.covering(15) == (11,)
    assert ampcal.covering(0) == (4,)


def test_readings_before_the_detector_settles_are_wrong():
    # 0.6 V at code 9. Settled before the first reading at 0.28 us the search finds it; settled after it,
    # code 8 (too small) reads ahi and the search turns down; settled after 1 us every trial until then
    # reads ahi and the search ends at code 1 with a failure
    values = table(0.6 / 1.055**9)
    assert ampcal.trials(values, ALO, AHI, settle_s=0.25e-6)[:2] == (9, False)
    assert ampcal.trials(values, ALO, AHI, settle_s=0.3e-6)[2][:2] == [8, 4]
    code, failed, tried = ampcal.trials(values, ALO, AHI, settle_s=1.0e-6)
    assert (code, failed, tried) == (1, True, [8, 4, 2, 1])


@pytest.mark.parametrize("amplitude, expected", [(0.60, (False, True)), (0.70, (False, True)), (0.50, (True, False))])
def test_unsettled_reading_is_wrong_on_both_sides(amplitude, expected):
    assert ampcal.reading(amplitude, ALO, AHI, 0.1e-6, 0.2e-6) == expected
    assert ampcal.reading(amplitude, ALO, AHI, 0.3e-6, 0.2e-6) == (amplitude > AHI, amplitude < ALO)


def test_calibration_read_before_the_detector_settles_fails():
    values = table(0.6 / 1.055**9)
    measure, _ = reader(values)
    with pytest.raises(ampcal.AmpcalError):
        ampcal.calibrate(measure, ALO, AHI, settle_s=1.0e-6)
