#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_report.py    CPU minutes of each sign-off bench run
# ----------------------------------------------------------------------------
"""Prints the CPU minutes that each bench run reported (its cpu_s figures), per configuration and corner."""

import json
import sys
from pathlib import Path


def runs(report):
    """(bench, corner, cpu seconds) of every run that printed cpu figures."""
    found = {}
    for key, value in report.get("figures", {}).items():
        parts = key.split(".")
        if len(parts) < 2 or not parts[-1].endswith("cpu_s"):
            continue
        bench, corner = parts[0], parts[1] if len(parts) > 2 else "-"
        found[(bench, corner)] = found.get((bench, corner), 0.0) + float(value)
    return found


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/signoff")
    reports = sorted(folder.glob("*/report.json"))
    reports = [path for path in reports if ".sim." not in path.parent.name]
    if not reports:
        print(f"error: no report.json under {folder}", file=sys.stderr)
        return 1
    for path in reports:
        found = runs(json.loads(path.read_text()))
        print(f"CPU minutes of bench runs, {path.parent.name} (this machine's ngspice):")
        if not found:
            print("  none reported")
        for (bench, corner), seconds in sorted(found.items()):
            print(f"  {bench:8s} {corner:6s} {seconds / 60:8.2f}")
        print(f"  {'total':15s} {sum(found.values()) / 60:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
