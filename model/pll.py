#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pll.py    Coatrap command benches
# ----------------------------------------------------------------------------
"""Command benches of the Coatrap PLL at the corner that signoff sets: `pll.py loop|spur|model|ramp`."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402
import lockmeter  # noqa: E402
import loop_bench  # noqa: E402
import spur_bench  # noqa: E402

# `make loop-control` sets this, so signoff runs the loop's start with the sampling path off
CONTROL = "COATRAP_LOOP_MODE"


def loop():
    mode = os.environ.get(CONTROL, "")
    if mode not in ("", "control"):
        print(f"error: {CONTROL}={mode} is neither empty nor control", file=sys.stderr)
        return 1

    def run(print_figure):
        return loop_bench.run(print_figure, control=mode == "control")

    return figures.main(run, (loop_bench.BenchError, lockmeter.MeasureError))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pll.py")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("loop", help="whole transistor loop and the model from its start state")
    commands.add_parser("spur", help="reference spur of the closed sampling loop")
    commands.add_parser("model", help="cold start, bandwidth and peaking of the fitted model")
    commands.add_parser("ramp", help="0 to 110 C ramps of the fitted model in lock")
    arguments = parser.parse_args(argv)
    if arguments.command == "loop":
        return loop()
    if arguments.command == "spur":
        return spur_bench.main()
    return figures.main(__import__(f"{arguments.command}_bench").run)


if __name__ == "__main__":
    sys.exit(main())
