#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py    Block and model benches at the corner crossings
# ----------------------------------------------------------------------------
"""usage: crossings.py [--jobs N] [--only BENCH ...] [CROSSING ...]

Runs each block's shortest testbench and the model bench at slow and cold, fast and hot at low supply, and with
the passives' corner opposite to the transistors', outside sign-off. Writes build/crossings/table.md."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import check_figures  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# name: (mos, passives, temp, vdd, coil_q), as in benches/run_block.sh
CROSSINGS = {
    "slow_cold": ("ss", "wcs", 0, 1.14, 10),
    "fast_hot":  ("ff", "bcs", 110, 1.14, 12),
    "slow_bcs":  ("ss", "bcs", 0, 1.14, 12),
    "fast_wcs":  ("ff", "wcs", 110, 1.14, 10),
}

BLOCK_BENCHES = ["bias", "dac", "vwin", "lpf_preset", "div2", "buf", "pfd", "dzcp", "sspd", "ampdet", "vco_range"]
CELLS = ["vco", "ampdet", "sspd", "div2", "div8", "pfd", "dzcp", "lpf", "vwin", "dac", "bias", "buf"]


class CrossingError(RuntimeError):
    pass


# ---------------------------------------------------------------- corner files

def header(name):
    mos, passives, temp, vdd, coil_q = CROSSINGS[name]
    return "\n".join([
        f"* {name}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{mos}",
        f".lib {MODELS}/cornerRES.lib res_{passives}",
        f".lib {MODELS}/cornerCAP.lib cap_{passives}",
        f".lib {MODELS}/cornerDIO.lib dio_{mos}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param coil_q={coil_q}",
        "",
    ])


def netlist(cells):
    """Every cell's schematic with the kit's standard cells inlined once instead of included."""
    parts = [f"* crossing netlist\n{STDCELLS.read_text()}"]
    for cell in cells:
        files = [ROOT / "circuits" / f"{cell}.sp"] + ([ROOT / "circuits/coil.sp"] if cell == "vco" else [])
        for path in files:
            if not path.is_file():
                raise CrossingError(f"{path} is missing")
            text = re.sub(r"^\s*\.include\s+\S*sg13g2_stdcell\.spice\s*$", "", path.read_text(), flags=re.M | re.I)
            parts.append(f"* {path.name}\n{text}")
    return "\n".join(parts)


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted((PDK / "libs.tech/ngspice/osdi").glob("*.osdi"))]
    lines.append(f"setcs sourcepath = ( $sourcepath {ROOT} {STDCELLS.parent} )")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- runs

def run_block(bench, crossing):
    deck = ROOT / "benches/blocks" / f"{bench}.sp"
    if not deck.is_file():
        return {"error": f"{deck.relative_to(ROOT)} is missing"}
    result = subprocess.run([str(ROOT / "benches/run_block.sh"), str(deck), crossing], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        return {"error": f"exit {result.returncode}: {(result.stdout + result.stderr).strip().splitlines()[-1:]}"}
    return check_figures.figures(result.stdout)


def run_model(crossing):
    folder = ROOT / "build/crossings" / crossing / "model"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(crossing))
    (folder / "cells.spice").write_text(netlist(CELLS))
    (folder / ".spiceinit").write_text(spiceinit())
    _, _, temp, vdd, _ = CROSSINGS[crossing]
    env = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
               SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp), SIGNOFF_CORNER=crossing,
               SIGNOFF_PROCESS=CROSSINGS[crossing][0], SPICE_USERINIT_DIR=str(folder))
    with open(folder / "command.log", "w") as log:
        result = subprocess.run([sys.executable, str(ROOT / "model/pll.py"), "model"], cwd=ROOT, env=env,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "command.log").read_text(errors="replace")
    if result.returncode != 0:
        return {"error": f"exit {result.returncode}: {text.strip().splitlines()[-1:]}"}
    return check_figures.figures(text)


# ---------------------------------------------------------------- judgement

def model_limits(path=ROOT / "signoff/coatrap.limits.toml"):
    """Bounds of the model bench's rows, figure name to (min, max)."""
    rows = tomllib.loads(Path(path).read_text())["spec"]
    return {row["figure"].split(".", 1)[1]: (row.get("min"), row.get("max"))
            for row in rows if row["figure"].startswith("model.")}


def judge(figures, limits):
    """Bounded figures outside their limits, and bounded figures that are missing."""
    misses = []
    for name, (low, high) in limits.items():
        if name not in figures:
            misses.append(f"{name} missing")
            continue
        value = figures[name]
        if value != value or (low is not None and value < low) or (high is not None and value > high):
            misses.append(f"{name} = {value:g}")
    return misses


def table(results, crossings):
    lines = ["| Bench | Figure | " + " | ".join(crossings) + " |", "|---|---|" + "---|" * len(crossings)]
    for bench in sorted({bench for crossing in crossings for bench in results[crossing]}):
        names = sorted({name for crossing in crossings for name in results[crossing].get(bench, {})})
        for name in names:
            cells = []
            for crossing in crossings:
                value = results[crossing].get(bench, {}).get(name)
                cells.append("" if value is None else (value if isinstance(value, str) else f"{value:.4g}"))
            lines.append(f"| {bench} | {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings.py")
    parser.add_argument("crossing", nargs="*", default=list(CROSSINGS))
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--only", nargs="*", help="benches to run (block names, model)")
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.crossing if name not in CROSSINGS]
    if unknown:
        print(f"error: unknown crossing {', '.join(unknown)}", file=sys.stderr)
        return 2
    benches = arguments.only or BLOCK_BENCHES + ["model"]

    jobs = [(crossing, bench) for crossing in arguments.crossing for bench in benches]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        outcomes = list(pool.map(lambda job: run_model(job[0]) if job[1] == "model" else run_block(job[1], job[0]),
                                 jobs))

    results = {crossing: {} for crossing in arguments.crossing}
    limits, failed = model_limits(), []
    for (crossing, bench), figures in zip(jobs, outcomes):
        results[crossing][bench] = figures
        if "error" in figures:
            failed.append(f"{bench} at {crossing}: {figures['error']}")
        elif bench == "model":
            failed += [f"model at {crossing}: {miss}" for miss in judge(figures, limits)]

    text = table(results, arguments.crossing)
    out = ROOT / "build/crossings/table.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text + "".join(f"\nmiss: {line}" for line in failed) + "\n")
    print(text)
    for line in failed:
        print(f"miss: {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
