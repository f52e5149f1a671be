# ----------------------------------------------------------------------------
# ampcal.py    Calibrated amplitude code from stepped VCO readings
# ----------------------------------------------------------------------------
"""The amplitude code that the logic's calibration settles on, found from tank amplitudes read at a few codes.
The logic tries codes bit by bit from code 8 and stops at the first code whose amplitude lies between the
amplitude detector's alo and ahi trips. Here each reading extends a table of amplitude against code
(log-linear between the codes read, about 5 % a code beyond them), the logic's trials are replayed on that
table, and a code is read where the replay stops or where one of its decisions lies within half a code of a
trip. A reading taken before the detector has settled from its enable reads wrong, as the plant's detector does.
A VCO whose amplitude does not follow the code fails, like one that no code brings into the window."""

from dataclasses import dataclass, field

import numpy as np

import fit_deck

AMP_CODES = 16
FIRST_CODE = 8
STEP_GUESS = 0.05
MAX_READINGS = 6

# A slope under a quarter of the expected one, over at least two codes, is a core that ignores amp3..amp0
INERT_SLOPE = 0.0125
INERT_SPAN = 2

# Readings may fall this much with a rising code before the table counts as not monotonic
NOISE = 0.01

# The logic reads the detector 28 clocks after its enable and every 30 clocks after that
FIRST_READING_S = 0.28e-6
TRIAL_S = 0.3e-6


class AmpcalError(fit_deck.FitError):
    pass


@dataclass
class Calibration:
    code: int
    amplitude: float
    readings: dict = field(default_factory=dict)

    def report(self, prefix=""):
        rows = [("amp_cal_code", self.code), ("amp_cal_amplitude_v", self.amplitude),
                ("amp_cal_readings", len(self.readings))]
        return [(prefix + name, value) for name, value in rows]


# ---------------------------------------------------------------- the logic's trials

def reading(amplitude, alo, ahi, time, settle_s):
    """ahi and alo for an amplitude read time after the detector's enable. Before settle_s each reading is
    wrong: alo at or above alo's trip, ahi below it."""
    if time < settle_s:
        return amplitude < alo, amplitude >= alo
    return amplitude > ahi, amplitude < alo


def trials(table, alo, ahi, first=FIRST_CODE, *, settle_s):
    """Codes tried by the logic's calibration on a table of amplitudes, the code it ends at and its fail
    flag, step for step as coatrap_ampcal: ahi clears the bit under trial, alo keeps it, and after the last
    bit a cleared bit gets one more trial of the code left. settle_s is the detector's settling time from
    its enable, which the logic raises as the calibration starts."""
    table = np.asarray(table, float)
    if table.shape != (AMP_CODES,):
        raise AmpcalError(f"amplitude table of {table.size} codes, {AMP_CODES} needed")
    code, prefix, bit, check = first, 0, 3, False
    tried = []
    while True:
        time = FIRST_READING_S + len(tried) * TRIAL_S
        tried.append(code)
        high, low = reading(table[code], alo, ahi, time, settle_s)
        if not high and not low:
            return code, False, tried
        if check:
            return code, True, tried
        if bit:
            prefix = code if low else prefix
            bit -= 1
            code = prefix | (1 << bit)
        elif low:
            return code, True, tried
        else:
            code, check = prefix, True


# ---------------------------------------------------------------- table from readings

def slope_of(readings):
    """Mean log-amplitude slope per code over the readings, or None with fewer than two codes."""
    codes = sorted(readings)
    if len(codes) < 2:
        return None
    return float(np.log(readings[codes[-1]] / readings[codes[0]]) / (codes[-1] - codes[0]))


def predicted(readings, step=STEP_GUESS):
    """Amplitude at every code: log-linear through the readings, continued at the slope of the nearest pair
    beyond them, or at step a code where the readings give no usable slope."""
    codes = np.array(sorted(readings), float)
    logs = np.log([readings[code] for code in sorted(readings)])
    everything = np.arange(AMP_CODES, dtype=float)
    table = np.interp(everything, codes, logs)
    if codes.size >= 2:
        low = (logs[1] - logs[0]) / (codes[1] - codes[0])
        high = (logs[-1] - logs[-2]) / (codes[-1] - codes[-2])
    else:
        low = high = step
    low, high = (value if value >= INERT_SLOPE else step for value in (low, high))
    table = np.where(everything < codes[0], logs[0] + low * (everything - codes[0]), table)
    table = np.where(everything > codes[-1], logs[-1] + high * (everything - codes[-1]), table)
    return np.exp(table)


def certain_failure(readings, alo, ahi):
    """Why no code can lie in the window, from the readings alone, or None."""
    codes = sorted(readings)
    if codes[-1] == AMP_CODES - 1 and readings[codes[-1]] < alo:
        return f"{readings[codes[-1]]:.4f} V at code {AMP_CODES - 1}, below alo at {alo:.4f} V"
    if codes[0] == 0 and readings[0] > ahi:
        return f"{readings[0]:.4f} V at code 0, above ahi at {ahi:.4f} V"
    for below, above in zip(codes[:-1], codes[1:]):
        if above == below + 1 and readings[below] < alo and readings[above] > ahi:
            return (f"{readings[below]:.4f} V at code {below} and {readings[above]:.4f} V at code {above} "
                    f"step over the window {alo:.4f} to {ahi:.4f} V")
    return None


def next_code(readings, alo, ahi, first=FIRST_CODE, step=STEP_GUESS, *, settle_s):
    """The code to read next, or None where the replay ends at a code already read inside the window."""
    table = predicted(readings, step)
    code, failed, tried = trials(table, alo, ahi, first, settle_s=settle_s)
    margin = step / 2
    for visited in tried:
        if visited in readings:
            continue
        distance = min(abs(np.log(table[visited] / alo)), abs(np.log(table[visited] / ahi)))
        if distance < margin:
            return visited
    if not failed:
        return None if code in readings else code

    # The replay fails on a predicted table: read the unread code nearest the window's middle
    centre = np.sqrt(alo * ahi)
    unread = [candidate for candidate in range(AMP_CODES) if candidate not in readings]
    if not unread:
        return None
    return min(unread, key=lambda candidate: (abs(np.log(table[candidate] / centre)), candidate))


# ---------------------------------------------------------------- calibration

def check_reading(code, value):
    if not isinstance(value, (int, float, np.floating, np.integer)) or not np.isfinite(value) or value <= 0:
        raise AmpcalError(f"amplitude at code {code} reads {value!r}")
    return float(value)


def check_monotonic(readings):
    codes = sorted(readings)
    for below, above in zip(codes[:-1], codes[1:]):
        if readings[above] < readings[below] * (1 - NOISE):
            raise AmpcalError(f"amplitude falls from {readings[below]:.4f} V at code {below} to "
                              f"{readings[above]:.4f} V at code {above}")


def calibrate(measure, alo, ahi, first=FIRST_CODE, readings=None, limit=MAX_READINGS, *, settle_s):
    """The calibrated code from measure(code), the tank amplitude at that code. readings holds amplitudes
    already read at this band, vctrl and temperature, and settle_s is the detector's settling time from its
    enable. Fails where no code can reach the window or the readings run out."""
    if not (np.isfinite(alo) and np.isfinite(ahi) and 0 < alo < ahi):
        raise AmpcalError(f"trip amplitudes alo {alo} and ahi {ahi} do not make a window")
    if not 0 <= first < AMP_CODES:
        raise AmpcalError(f"first code {first} is not an amp code")
    readings = {int(code): check_reading(code, value) for code, value in (readings or {}).items()}
    code = first if first not in readings else next_code(readings, alo, ahi, first, settle_s=settle_s)
    while code is not None:
        if len(readings) >= limit:
            raise AmpcalError(f"no calibrated code after {limit} readings: "
                              + ", ".join(f"{c}: {readings[c]:.4f} V" for c in sorted(readings)))
        readings[code] = check_reading(code, measure(code))
        check_monotonic(readings)
        slope = slope_of(readings)
        if slope is not None and max(readings) - min(readings) >= INERT_SPAN and abs(slope) < INERT_SLOPE:
            read = ", ".join(f"{readings[c]:.4f} V at code {c}" for c in sorted(readings))
            raise AmpcalError(f"amp3..amp0 do not move the tank amplitude ({read})")
        reason = certain_failure(readings, alo, ahi)
        if reason:
            raise AmpcalError(f"no amp code reaches the detector's window: {reason}")
        code = next_code(readings, alo, ahi, first, settle_s=settle_s)
    found, failed, _ = trials(predicted(readings), alo, ahi, first, settle_s=settle_s)
    if failed or found not in readings or not alo <= readings[found] <= ahi:
        raise AmpcalError(f"the logic's trials end outside the window at code {found}")
    return Calibration(found, readings[found], readings)


def covering(code, span=4):
    """Amp codes measured around the calibrated one for the amplitude table and gain, kept inside 0 to 15."""
    return tuple(sorted({int(np.clip(code + step, 0, AMP_CODES - 1)) for step in (-span, span)} - {code}))
