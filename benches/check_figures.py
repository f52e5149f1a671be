#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# check_figures.py    Bound figures printed by a block testbench
# ----------------------------------------------------------------------------
"""usage: check_figures.py LOG NAME<=BOUND [NAME>=BOUND ...]; fails on a missing, garbled or out-of-bound figure."""

import math
import re
import sys
from pathlib import Path


def figures(text):
    values = {}
    for name, value in re.findall(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            values[name] = float(value)
        except ValueError:
            values[name] = math.nan
    return values


def check(text, bounds):
    """Lines of failure, empty when every bound holds."""
    values, failures = figures(text), []
    for bound in bounds:
        match = re.fullmatch(r"(\w+)(<=|>=)(-?[\d.eE+-]+)", bound)
        if not match:
            failures.append(f"bound '{bound}' is not NAME<=NUMBER or NAME>=NUMBER")
            continue
        name, sense, limit = match[1], match[2], float(match[3])
        value = values.get(name)
        if value is None or not math.isfinite(value):
            failures.append(f"{name}: not printed as a number")
        elif (sense == "<=" and value > limit) or (sense == ">=" and value < limit):
            failures.append(f"{name} = {value:g}, bound {sense} {limit:g}")
        else:
            print(f"{name} = {value:g} ({sense} {limit:g})")
    return failures


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    log = Path(argv[1])
    if not log.is_file():
        print(f"error: {log} is missing", file=sys.stderr)
        return 1
    failures = check(log.read_text(errors="replace"), argv[2:])
    for line in failures:
        print(f"error: {line}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
