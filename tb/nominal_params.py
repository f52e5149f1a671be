#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# nominal_params.py    Plant parameter files from nominal design values
# ----------------------------------------------------------------------------
"""Writes a parameter file of the real-number plant from the design's nominal numbers, with options for the
variants that the logic bench needs."""

import argparse
import math
import sys

F_TARGET = 6.4e9
BANDS = 32
AMP_CODES = 16
MID_DAC = 32
AMP_REF = 8
VGRID = [0.1 * k for k in range(1, 12)]
ISAMP_POINTS = 65

# ---------------------------------------------------------------- nominal design values

NOMINAL = {
    "fref_hz":     200e6,
    "duty":        0.5,
    "r_ohm":       4.2e3,
    "c1_f":        90e-12,
    "c2_f":        4e-12,
    "win_tau_s":   50e-9,
    "tsample_s":   100e-12,
    "far_s":       22e-12,
    "div_delay_s": 668e-12,
    "pfd_min_s":   390e-12,
    "isearch_a":   400e-6,
    "dz_search_s": 30e-12,
    "itrack_a":    100e-6,
    "dz_track_s":  350e-12,
    "vco_start_s": 0.6e-6,
    "det_settle_s": 100e-9,
}
VDD = 1.2
KVCO = 125e6             # mean over the window, Hz/V
VARACTOR_WIDTH = 0.4     # tanh width of the varactor curve, V
STEP_TOP = 26e6          # code step at code 0
STEP_BOTTOM = 21e6       # code step at code 30
POSITION = 11.4          # fractional code at which 6.4 GHz sits mid-window
DAC_STEP = 0.75e6        # at 6.4 GHz, scales with f cubed
AMP_FREQ_STEP = -0.4e6
AMP_MID = 0.6
AMP_RATIO = 1.05
AMP_WINDOW = 0.04
KD = 6e-6                # A per rad, averaged over the reference period
ISAMP_SAT = 10e-6
SLOW_PASSIVES = 1.10     # rppd and cap_cmim at wcs
TEMP_REF = 27.0


# ---------------------------------------------------------------- curves

def code_step(code):
    return STEP_TOP + (STEP_BOTTOM - STEP_TOP) * code / 30


def code_centres(position):
    """Frequency of each code at mid-window, 6.4 GHz at the fractional code position."""
    whole = int(math.floor(position))
    above = sum(code_step(k) for k in range(whole)) + (position - whole) * code_step(whole)
    centres = [F_TARGET + above]
    for code in range(1, BANDS):
        centres.append(centres[-1] - code_step(code - 1))
    return centres


def varactor(vctrl, vdd, kvco):
    """Frequency offset from mid-window; the mean slope over the window vdd/3 to 2vdd/3 is kvco."""
    half = vdd / 6
    swing = kvco * half / math.tanh(half / VARACTOR_WIDTH)
    return swing * math.tanh((vctrl - vdd / 2) / VARACTOR_WIDTH)


def sampler_current(error_s, tp_s, tref_s):
    peak = KD * tref_s / tp_s
    return ISAMP_SAT * math.tanh(peak * math.sin(2 * math.pi * error_s * F_TARGET) / ISAMP_SAT)


# ---------------------------------------------------------------- file

def build(args):
    values = dict(NOMINAL)
    values["fref_hz"] = args.fref_hz
    for name in ("tsample_s", "dz_search_s", "dz_track_s", "div_delay_s"):
        if getattr(args, name) is not None:
            values[name] = getattr(args, name)
    if args.slow_passives:
        for name in ("r_ohm", "c1_f", "c2_f"):
            values[name] *= SLOW_PASSIVES
    tref = 1 / values["fref_hz"]
    values["tp_s"] = values["duty"] * tref

    warm = args.temp_c - TEMP_REF
    lines = [f"# Coatrap plant parameters from nominal design values",
             f"# options: {args.options or 'none'}",
             f"temp_c 0 0 {args.temp_c:.6g}"]
    lines += [f"{name} 0 0 {value:.9g}" for name, value in values.items()]
    lines += [f"pre_v 0 0 {args.vdd / 2:.9g}",
              f"vlo_v 0 0 {args.vdd / 3:.9g}",
              f"vhi_v 0 0 {2 * args.vdd / 3:.9g}",
              f"amp_ref 0 0 {AMP_REF}"]

    # vco
    lines += [f"vgrid_v {k} 0 {v:.6g}" for k, v in enumerate(VGRID)]
    centres = code_centres(args.position)
    drift = args.tempco_hz * warm
    for code, centre in enumerate(centres):
        for k, v in enumerate(VGRID):
            lines.append(f"f_hz {code} {k} {centre + drift + varactor(v, args.vdd, args.kvco):.12g}")
    for code, centre in enumerate(centres):
        lines.append(f"fdac_hz {code} 0 {DAC_STEP * (centre / F_TARGET) ** 3:.9g}")
        lines.append(f"famp_hz {code} 0 {AMP_FREQ_STEP:.9g}")

    # tank amplitude and detector
    scale = args.amp_scale * (1 + args.amp_tempco * warm)
    lines += [f"amp_v {code} 0 {AMP_MID * scale * AMP_RATIO ** (code - AMP_REF):.9g}" for code in range(AMP_CODES)]
    lines += [f"ahi_v 0 0 {AMP_MID * (1 + AMP_WINDOW):.9g}", f"alo_v 0 0 {AMP_MID * (1 - AMP_WINDOW):.9g}"]

    # sampling pump
    period = 1 / F_TARGET
    for k in range(ISAMP_POINTS):
        error = -period / 2 + period * k / (ISAMP_POINTS - 1)
        lines.append(f"isamp_t_s {k} 0 {error:.9g}")
        lines.append(f"isamp_a {k} 0 {sampler_current(error, values['tp_s'], tref):.9g}")
    lines.append(f"isamp_amp_v 0 0 {AMP_MID}")
    return "\n".join(lines) + "\n"


def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="parameter file to write")
    parser.add_argument("--temp-c", type=float, default=TEMP_REF)
    parser.add_argument("--fref-hz", type=float, default=NOMINAL["fref_hz"])
    parser.add_argument("--vdd", type=float, default=VDD)
    parser.add_argument("--kvco", type=float, default=KVCO, help="mean Kvco over the window, Hz/V")
    parser.add_argument("--position", type=float, default=POSITION,
                        help="fractional band code at which 6.4 GHz sits mid-window")
    parser.add_argument("--slow-passives", action="store_true", help="R, C1 and C2 at +10 %%")
    parser.add_argument("--tempco-hz", type=float, default=0.0, help="VCO drift per degree C at a fixed code")
    parser.add_argument("--amp-scale", type=float, default=1.0)
    parser.add_argument("--amp-tempco", type=float, default=0.0, help="relative amplitude change per degree C")
    parser.add_argument("--tsample-s", type=float)
    parser.add_argument("--dz-search-s", type=float)
    parser.add_argument("--dz-track-s", type=float)
    parser.add_argument("--div-delay-s", type=float)
    args = parser.parse_args(argv)
    args.options = " ".join(a for a in (sys.argv[1:] if argv is None else argv) if a != args.out)
    if not 0 <= args.position <= BANDS - 1:
        parser.error("position must lie between code 0 and code 31")
    return args


def main(argv=None):
    args = parse(argv)
    with open(args.out, "w") as out:
        out.write(build(args))
    return 0


if __name__ == "__main__":
    sys.exit(main())
