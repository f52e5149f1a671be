# ----------------------------------------------------------------------------
# verilate.py    Verilator build and runs of the plant benches
# ----------------------------------------------------------------------------
"""Builds the logic and the real-number plant with one of the bench tops in Verilator, runs it with plusargs
and reads the 'name = value' lines it prints. The logic and plant sources come from the project tree, or
from COATRAP_SV_ROOT where that is set."""

import os
import re
from pathlib import Path

import fit_deck

ROOT = fit_deck.ROOT
TOPS = {"bench_top": ROOT / "model/bench_top.sv", "plant_top": ROOT / "model/plant_top.sv"}

# Verilator unrolls the plant's constant loops over every band code and grid point into megabytes of C++
# unless told not to, which costs minutes of compiler time and buys no speed. Short runs build the model
# code unoptimised, which saves about ten CPU-seconds of compilation and costs under one of run time.
FLAGS = ["--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-INITIALDLY",
         "--unroll-count", "1", "--unroll-stmts", "1"]
OPTIMISED = "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O1"
QUICK = "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O1"

# Single builds compile the model as one translation unit. Split builds pay for two precompiled headers and
# a compiler start per file, 5 to 8 CPU-seconds a build on this design, to save wall time that one job never
# sees. Their short runs also leave the runtime library unoptimised, which costs under a second of run time.
SINGLE_OPTIMISED = f"VM_PARALLEL_BUILDS=0 {OPTIMISED}"
SINGLE_QUICK = "VM_PARALLEL_BUILDS=0 OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class VerilatorError(fit_deck.FitError):
    pass


def source_root():
    return Path(os.environ.get("COATRAP_SV_ROOT") or ROOT)


def sources(top):
    """The plant's model files and, for the bench top, the logic."""
    root = source_root()
    own = {path.name for path in TOPS.values()}
    plant = sorted(path for path in (root / "model").glob("*.sv") if path.name not in own)
    if not any(path.name == "coatrap_plant.sv" for path in plant):
        raise VerilatorError(f"no model/coatrap_plant.sv under {root}")
    logic = sorted((root / "rtl").glob("*.sv")) if top == "bench_top" else []
    if top == "bench_top" and not any(path.name == "coatrap_ctrl.sv" for path in logic):
        raise VerilatorError(f"no rtl/coatrap_ctrl.sv under {root}")
    return plant + logic + [TOPS[top]]


def build(folder, top, ledger, parameters=None, long_runs=False):
    """Compiles the top, with its parameters set, into folder/obj_TOP and returns the executable."""
    return compile_top(folder, top, ledger, parameters, OPTIMISED if long_runs else QUICK)


def build_single(folder, top, ledger, parameters=None, long_runs=False):
    """As build, in one translation unit."""
    return compile_top(folder, top, ledger, parameters, SINGLE_OPTIMISED if long_runs else SINGLE_QUICK)


def compile_top(folder, top, ledger, parameters, make_flags):
    folder = Path(folder)
    objects = folder / f"obj_{top}"
    settings = [f"-G{name}={value}" for name, value in (parameters or {}).items()]
    command = ["verilator", *FLAGS, "-MAKEFLAGS", make_flags, *settings,
               "--top-module", top, "--Mdir", str(objects), "-o", top, *[str(path) for path in sources(top)]]
    code, _ = ledger.child("verilator", f"build {top}", command, folder, folder / f"build_{top}.log")
    executable = objects / top
    if code != 0 or not executable.is_file():
        tail = (folder / f"build_{top}.log").read_text(errors="replace").splitlines()[-5:]
        raise VerilatorError(f"Verilator build of {top} failed ({code}): {' | '.join(tail)}")
    return executable


def run(executable, plusargs, folder, ledger, label):
    """Runs a built bench; returns the figures it printed. A fatal, a missing finish or a crash raises."""
    log = Path(folder) / f"{label}.log"
    arguments = [f"+{key}={value}" for key, value in plusargs.items()]
    code, _ = ledger.child("verilator", label, [str(executable), *arguments], folder, log)
    text = log.read_text(errors="replace")
    if code != 0 or "bench_done = 1" not in text or re.search(r"%Fatal|%Error|\$fatal", text):
        lines = [line for line in text.splitlines() if "Fatal" in line or "Error" in line or "fatal" in line]
        raise VerilatorError(f"{label}: bench stopped ({code}): {' | '.join(lines[:3]) or 'no bench_done line'}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise VerilatorError(f"{label}: unparsed figure line '{line}'") from None
    return figures
