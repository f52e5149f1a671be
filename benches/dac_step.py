#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dac_step.py    Settled single DAC steps at the lock code
# ----------------------------------------------------------------------------
"""Single DAC steps of the transistor VCO with its real readers, at the code that band search finds for
6.4 GHz, the amp code that the logic's calibration reaches there, and vctrl at the lock point.
vtrk takes the DAC's own output levels from operating points of the DAC. Each level is held until the
tracking varactors' gate nodes have settled through their bias resistors, and each step is read as A, B, A,
so the slow drift of the run cancels."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import fit_ampdet  # noqa: E402
import fit_deck  # noqa: E402
import fit_plant  # noqa: E402
import fit_vco  # noqa: E402
import fit_window  # noqa: E402
import figures  # noqa: E402
from vco_deck import Point, Run  # noqa: E402

# Lower code of each step read: the steepest codes of the two tracking slices
# over the three corners (about 16 to 24 and 40 to 50) and the middle of the
# scale between them.
STEP_CODES = (18, 22, 34, 38, 42, 48)
MID_DAC = fit_vco.MID_DAC

# The slices' gate nodes settle through 20 kohm bias resistors with a time
# constant of about 1 ns, so a level is held 5 ns before its 5 ns window.
LEVEL_HOLD = 5e-9
LOCK_POINTS = 3


class StepError(fit_deck.FitError):
    pass


# ---------------------------------------------------------------- runs

def dac_codes(steps=STEP_CODES):
    """DAC codes whose levels the bench needs, with those that the DAC fit checks."""
    return tuple(sorted(set(fit_window.DAC_CODES) | set(steps) | {code + 1 for code in steps}))


def lock_run(code, amp, vlo, vhi):
    points = [Point(float(v), amp=amp, role="lock") for v in np.linspace(vlo, vhi, LOCK_POINTS)]
    return Run(code, points, name=f"dacstep_lock_c{code}")


def stair_run(code, amp, levels, vctrls, steps=STEP_CODES):
    """A lead-in point, then A, B, A for every step at each vctrl in turn; returns the run and the DAC code
    of each point."""
    points = [Point(vctrls[0], amp=amp, vtrk=levels[steps[0]], role="lead", settle=LEVEL_HOLD)]
    codes = [steps[0]]
    for vctrl in vctrls:
        for lower in steps:
            for dac in (lower, lower + 1, lower):
                points.append(Point(vctrl, amp=amp, vtrk=levels[dac], role="step", settle=LEVEL_HOLD))
                codes.append(dac)
    return Run(code, points, name=f"dacstep_stair_c{code}"), codes


# ---------------------------------------------------------------- readings

def lock_vctrl(points, target=fit_deck.F_TARGET):
    """vctrl where the frequency crosses the target, from points read at rising vctrl over the window. Where
    the target lies beyond the window, drift tracking would hold vctrl at its edge, so the edge is taken."""
    v = np.array([point.vctrl for point in points], float)
    f = np.array([point.readout.get("f", np.nan) for point in points], float)
    if v.size < 2 or np.any(np.diff(v) <= 0):
        raise StepError("the lock points are not at rising vctrl")
    if not np.all(np.isfinite(f)) or np.any(np.diff(f) <= 0):
        raise StepError("the frequency does not rise with vctrl over the window")
    return float(np.interp(target, f, v))


def single_steps(points, codes):
    """(vctrl, lower code, |B - (A + A')/2|) of every A, B, A triple with B one code above A."""
    if len(points) != len(codes):
        raise StepError(f"{len(points)} points against {len(codes)} DAC codes")
    steps = []
    for k in range(len(points) - 2):
        first, middle, last = points[k:k + 3]
        if codes[k] != codes[k + 2] or codes[k + 1] != codes[k] + 1:
            continue
        if not first.vctrl == middle.vctrl == last.vctrl:
            continue
        frequency = [point.readout.get("f", np.nan) for point in (first, middle, last)]
        if not all(np.isfinite(frequency)):
            raise StepError(f"code {codes[k]} at {first.vctrl:.3f} V has no frequency")
        steps.append((first.vctrl, codes[k], abs(frequency[1] - 0.5 * (frequency[0] + frequency[2]))))
    return steps


def largest(steps, vctrl, expected):
    """Largest step at one vctrl; every expected step must be there."""
    found = {code: step for v, code, step in steps if v == vctrl}
    missing = sorted(set(expected) - set(found))
    if missing:
        raise StepError(f"no step read from codes {missing} at {vctrl:.3f} V")
    return max(found.values())


# ---------------------------------------------------------------- bench

def measure(corner, steps=STEP_CODES):
    """Lock code, amp code, the lock point's vctrl and every single step read."""
    dac = fit_window.fit_dac(corner, codes=dac_codes(steps))
    levels, vlo, vhi = dac["vtrk"], dac["vlo_dac_v"], dac["vhi_dac_v"]

    # band search and amp calibration, as the model bench's fit reaches them; the detector's fit and the
    # scans run side by side
    ampdet, *scans = fit_deck.together(
        lambda: fit_ampdet.fit_ampdet(corner),
        *[lambda code=code: fit_vco.simulate(corner, fit_vco.scan_run(code), levels[MID_DAC], corner.vdd)
          for code in fit_vco.SCAN_CODES])
    code = fit_vco.lock_code(scans)
    amp = fit_plant.calibrate_at(corner, levels[MID_DAC], ampdet, code).code

    lock = fit_vco.simulate(corner, lock_run(code, amp, vlo, vhi), levels[MID_DAC], corner.vdd)
    vctrl = round(lock_vctrl(lock.points), 3)
    run, codes = stair_run(code, amp, levels, (vctrl,), steps)
    fit_vco.simulate(corner, run, levels[MID_DAC], corner.vdd)
    return code, amp, vctrl, single_steps(run.points, codes)


def run(print_figure):
    corner = fit_deck.Corner.from_environment()
    code, amp, vctrl, steps = measure(corner)
    for _, lower, step in steps:
        print(f"note: step {lower} to {lower + 1} reads {step / 1e6:.3f} MHz")
    for name, value in (("lock_code", code), ("amp_code", amp), ("lock_vctrl_v", vctrl),
                        ("dac_step_settled_mhz", largest(steps, vctrl, STEP_CODES) / 1e6),
                        ("cpu_s", figures.cpu_seconds())):
        print_figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(figures.main(run))
