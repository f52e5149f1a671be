#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_report.py    CPU minutes of each sign-off bench run
# ----------------------------------------------------------------------------
"""Prints the CPU minutes of every bench run under build/signoff/CONFIG/spec/BENCH/CORNER.

A command bench reports its own CPU seconds (figures named *cpu_s in command.log). A deck bench is one
single-threaded ngspice process, so its time is the wall time from its command file to the end of its log.
"""

import re
import sys
from pathlib import Path

CPU_FIGURE = re.compile(r"^\s*(\w*cpu_s)\s*=\s*(\S+)\s*$", re.M)


class ReportError(ValueError):
    pass


def run_minutes(folder):
    """(minutes, how) of one bench run folder."""
    command = folder / "command.log"
    if command.is_file():
        values = CPU_FIGURE.findall(command.read_text(errors="replace"))
        if not values:
            raise ReportError(f"{command}: no cpu_s figure")
        try:
            return sum(float(value) for _, value in values) / 60, "cpu"
        except ValueError:
            raise ReportError(f"{command}: a cpu_s figure is not a number") from None
    log, started = folder / "run.log", folder / "run.log.cmd"
    if log.is_file() and started.is_file():
        return (log.stat().st_mtime - started.stat().st_mtime) / 60, "wall"
    raise ReportError(f"{folder}: neither command.log nor run.log with its command file")


def report(root):
    """Lines of the report and the errors met, for every configuration under root."""
    lines, errors = [], []
    configs = sorted(path for path in Path(root).glob("*/spec") if ".sim." not in path.parent.name)
    if not configs:
        raise ReportError(f"no sign-off run under {root}")
    for spec in configs:
        lines.append(f"Bench runs of {spec.parent.name} (minutes; cpu = reported CPU, wall = one ngspice process):")
        total = 0.0
        for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
            try:
                minutes, how = run_minutes(folder)
            except ReportError as error:
                errors.append(str(error))
                continue
            total += minutes
            lines.append(f"  {folder.parent.name:8s} {folder.name:6s} {minutes:8.2f} {how}")
        lines.append(f"  {'total':15s} {total:8.2f}")
    return lines, errors


def main(argv):
    try:
        lines, errors = report(argv[1] if len(argv) > 1 else "build/signoff")
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
