#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_report.py    CPU minutes of each sign-off bench run
# ----------------------------------------------------------------------------
"""Prints the CPU minutes of every bench run under build/signoff/CONFIG, fault reruns included, against the
CPU budget of the architecture (section 5).

A command bench reports its own CPU seconds as one figure named cpu_s in command.log, and a deck bench may report
them in its post script's post.log. Otherwise a deck bench is one single-threaded ngspice process, so its time is
the wall time from its command file to the end of its log.
"""

import re
import sys
from pathlib import Path

CPU_FIGURE = re.compile(r"^\s*cpu_s\s*=\s*(\S+)\s*$", re.M)

# Minutes a run (a corner or a mismatch sample); logic, reset and flow share 10 and fault reruns 23; all of CI
# is held under 240
BUDGET = {"loop": 36, "vco": 4, "model": 3, "ramp": 3, "spur": 4, "noise": 5, "offset": 0.3, "buf": 0.2}
SHARED = {"logic": "digital", "reset": "digital", "flow": "digital"}
SHARED_BUDGET = {"digital": 10, "faults": 23}
TOTAL_BUDGET = 240


class ReportError(ValueError):
    pass


def run_minutes(folder):
    """(minutes, how) of one bench run folder."""
    command, post = folder / "command.log", folder / "post.log"
    reported = command if command.is_file() else post
    if reported.is_file():
        values = CPU_FIGURE.findall(reported.read_text(errors="replace"))
        if reported == command or values:
            if len(values) != 1:
                raise ReportError(f"{reported}: {len(values)} cpu_s figures, expected one")
            try:
                return float(values[0]) / 60, "cpu"
            except ValueError:
                raise ReportError(f"{reported}: the cpu_s figure is not a number") from None
    log, started = folder / "run.log", folder / "run.log.cmd"
    if log.is_file() and started.is_file():
        return (log.stat().st_mtime - started.stat().st_mtime) / 60, "wall"
    raise ReportError(f"{folder}: neither command.log nor run.log with its command file")


def bench_runs(spec):
    return sorted(path for path in spec.glob("*/*") if path.is_dir())


def report(root):
    """Lines of the report, the errors met and the grand total in minutes."""
    lines, errors, grand = [], [], 0.0
    configs = sorted(path for path in Path(root).glob("*/spec") if ".sim." not in path.parent.name)
    if not configs:
        raise ReportError(f"no sign-off run under {root}")
    for spec in configs:
        shared = {name: 0.0 for name in SHARED_BUDGET}
        lines.append(f"Bench runs of {spec.parent.name} (minutes; cpu = reported CPU, wall = one ngspice process):")
        for folder in bench_runs(spec):
            bench = folder.parent.name
            try:
                minutes, how = run_minutes(folder)
            except ReportError as error:
                errors.append(str(error))
                continue
            grand += minutes
            if bench in SHARED:
                shared[SHARED[bench]] += minutes
                limit = ""
            elif bench in BUDGET:
                limit = f"budget {BUDGET[bench]:6.2f}" + ("  OVER" if minutes > BUDGET[bench] else "")
            else:
                limit = "no budget"
            lines.append(f"  {bench:8s} {folder.name:9s} {minutes:8.2f} {how:4s}  {limit}")

        for fault in sorted(path for path in (spec.parent / "faults").glob("*/run/spec")):
            for folder in bench_runs(fault):
                try:
                    minutes, how = run_minutes(folder)
                except ReportError as error:
                    errors.append(str(error))
                    continue
                grand += minutes
                shared["faults"] += minutes
                name = f"{fault.parent.parent.name}:{folder.parent.name}"
                lines.append(f"  fault {name:30s} {folder.name:9s} {minutes:8.2f} {how}")

        for name, minutes in shared.items():
            flag = "  OVER" if minutes > SHARED_BUDGET[name] else ""
            lines.append(f"  {name + ' in all':18s} {minutes:8.2f}       budget {SHARED_BUDGET[name]:6.2f}{flag}")
    flag = "  OVER" if grand > TOTAL_BUDGET else ""
    lines.append(f"Total CPU of all bench runs: {grand:.2f} minutes, budget {TOTAL_BUDGET}{flag}")
    return lines, errors, grand


def main(argv):
    try:
        lines, errors, _ = report(argv[1] if len(argv) > 1 else "build/signoff")
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
