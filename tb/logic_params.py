#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_params.py    Plant parameter files for the logic testbench
# ----------------------------------------------------------------------------
"""Writes every plant parameter file that tb/logic_tb.sv reads, into the folder given."""

import sys
from pathlib import Path

import nominal_params

POSITION_STEPS = 16
POSITION_CODES = (15, 8)          # the MSB boundary, and a step decided by the lower bits
VARIANTS = {
    "kvco110": ["--kvco", "110e6"],
    "kvco140": ["--kvco", "140e6"],
    "slow":    ["--slow-passives"],
}
DRIFT_TEMPCO = "-0.9e6"           # Hz per degree C, beyond the DAC's 23 MHz over 0 to 110 C
RESTART_TEMPCO = "-1.2e6"         # a 130 MHz step takes vctrl out of the window
AMP_TEMPCO = "-0.0025"


def files():
    """Name and generator arguments of every file."""
    table = {
        "nominal": [],
        "ref_high": ["--fref-hz", "215e6"],
        "ref_low": ["--fref-hz", "180e6"],
        "handover": ["--dz-search-s", "60e-12"],
        "amp_low": ["--amp-scale", "0.8"],
        "amp_high": ["--amp-scale", "1.3"],
        "amp_fail_low": ["--amp-scale", "0.5"],
        "amp_fail_high": ["--amp-scale", "2.5"],
    }
    for name, options in VARIANTS.items():
        for code in POSITION_CODES:
            for step in range(POSITION_STEPS):
                position = f"{code + step / POSITION_STEPS:.4f}"
                table[f"{name}_{code}_{step:02d}"] = options + ["--position", position]
    for temp in (0, 110):
        table[f"drift_{temp}"] = ["--temp-c", str(temp), f"--tempco-hz={DRIFT_TEMPCO}"]
        table[f"restart_{temp}"] = ["--temp-c", str(temp), f"--tempco-hz={RESTART_TEMPCO}"]
        table[f"amptrack_{temp}"] = ["--temp-c", str(temp), f"--amp-tempco={AMP_TEMPCO}"]
    return table


def main(argv):
    if len(argv) != 2:
        print("usage: logic_params.py OUTDIR", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, options in files().items():
        args = nominal_params.parse([str(folder / f"{name}.txt")] + options)
        (folder / f"{name}.txt").write_text(nominal_params.build(args))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
