# ----------------------------------------------------------------------------
# fit_deck.py    Corner, deck runs and CPU ledger for the fits
# ----------------------------------------------------------------------------
"""Shared plumbing of the model fits: the corner that signoff sets, fit decks run through ngspice in the
bench folder, and the CPU of every child process."""

import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import rawfile

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
                "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
BENCH_CELLS = ["sg13g2_buf_1"]

F_TARGET = 6.4e9
REF_PERIOD = 5e-9
VCO_PERIOD = REF_PERIOD / 32
MAX_STEP = VCO_PERIOD / 50

FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                     r"interrupted due to error|no such command|Unable to open|doAnalyses: TRAN", re.M)


class FitError(RuntimeError):
    pass


# ---------------------------------------------------------------- CPU ledger

def reap(process):
    """Waits for a child process and returns its exit code and its own CPU seconds, which wait4 gives apart
    from any other child's; the process's returncode is set as wait() would set it."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


class Ledger:
    """CPU seconds of every child process, by kind (ngspice, verilator, ...), also kept in a file as they come.
    Each child's own CPU is read when it is reaped, so children that run side by side are booked apart."""

    def __init__(self, path=None):
        self.entries = []
        self.path = path
        self.lock = threading.Lock()
        if path is not None:
            Path(path).write_text("")

    def child(self, kind, label, command, cwd, log):
        with open(log, "w") as stream:
            process = subprocess.Popen(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL)
            try:
                code, cpu = reap(process)
            except BaseException:
                process.kill()
                process.wait()
                raise
        self.book(kind, label, cpu)
        return code, cpu

    def book(self, kind, label, cpu):
        """Enters the CPU seconds of a child that ran outside child(), such as a paused ngspice run."""
        with self.lock:
            self.entries.append((kind, label, cpu))
            if self.path is not None:
                with open(self.path, "a") as stream:
                    stream.write(self.lines()[-1] + "\n")

    def total(self, kind=None):
        return sum(cpu for entry_kind, _, cpu in self.entries if kind is None or entry_kind == kind)

    def lines(self):
        return [f"{kind:10s} {label:24s} {cpu:8.2f}" for kind, label, cpu in self.entries]


# ---------------------------------------------------------------- corner

CELLS_LOCK = threading.Lock()


@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float
    ledger: Ledger = field(default_factory=Ledger)
    cells: Path = None

    @classmethod
    def from_environment(cls, environ=None):
        environ = os.environ if environ is None else environ
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
        missing = [name for name in names if not environ.get(name)]
        if missing:
            raise FitError(f"not run by signoff: {', '.join(missing)} unset")
        try:
            vdd, temp = float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"])
        except ValueError:
            raise FitError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
        corner = cls(environ["SIGNOFF_CORNER"], Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"]),
                     Path(environ["SIGNOFF_DIR"]), vdd, temp)
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise FitError(f"{path} is missing")
        corner.folder.mkdir(parents=True, exist_ok=True)
        corner.ledger = Ledger(corner.folder / "cpu.txt")
        return corner

    def defines(self, subcircuit):
        return subcircuit.lower() in defined_subcircuits(self.netlist)

    def bench_cells(self):
        """Kit cells the fit decks use that the signoff netlist does not already define."""
        with CELLS_LOCK:
            if self.cells is None:
                cells = self.folder / "fit_cells.spice"
                cells.write_text(kit_cells(defined_subcircuits(self.netlist)))
                self.cells = cells
        return self.cells


def free_cores():
    """Cores that the machine's load leaves idle, at least one."""
    cores = len(os.sched_getaffinity(0))
    return max(1, cores - int(round(os.getloadavg()[0])))


def together(*calls, workers=None):
    """Results of calls (functions of no argument), in order. They run side by side on the cores that the
    load leaves idle, so a bench among as many others as there are cores runs them one after another. Each
    fit deck is its own ngspice process with one thread, so calls that share no files need no other care, and
    the results do not depend on the order. The first error in the calls' order is raised: one after another
    at once, side by side once every call has ended."""
    workers = min(len(calls), workers or free_cores())
    if workers < 2:
        return [call() for call in calls]
    with ThreadPoolExecutor(workers) as pool:
        futures = [pool.submit(call) for call in calls]
    return [future.result() for future in futures]


def defined_subcircuits(path):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", Path(path).read_text(), re.M | re.I)}


def kit_cells(defined, names=BENCH_CELLS):
    """Text of the kit's standard cells among names that defined (lower-case subcircuit names) lacks."""
    text = STDCELLS.read_text()
    blocks = []
    for name in names:
        if name.lower() in defined:
            continue
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise FitError(f"kit cell {name} is not in {STDCELLS}")
        blocks.append(match[0])
    return "\n".join(blocks) + "\n"


# ---------------------------------------------------------------- one-dimensional search

def refine(cost, grid, turns=40):
    """Minimum of cost over a grid, refined by golden section between the best point's neighbours."""
    values = [cost(value) for value in grid]
    best = int(np.nanargmin(values))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(turns):
        a, b = high - ratio * (high - low), low + ratio * (high - low)
        if cost(a) < cost(b):
            high = b
        else:
            low = a
    return 0.5 * (low + high)


# ---------------------------------------------------------------- decks

def head(corner, title, temp=None):
    """Title line and includes of a fit deck; temp overrides the corner's temperature."""
    lines = [f"* coatrap fit {title} {corner.name}", f".include {corner.header}"]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [f".include {corner.netlist}", f".include {corner.bench_cells()}", ""]
    return "\n".join(lines)


def control(analysis, save, name):
    vectors = " ".join(save)
    return f"""
.control
set num_threads=1
set filetype=binary
save {vectors}
{analysis}
write {name}.raw {vectors}
.endc
.end
"""


def run(corner, name, deck, raw=True):
    """Runs one deck in the bench folder and returns its vectors (or, with raw False, its log); any ngspice
    complaint fails the fit."""
    path = corner.folder / f"{name}.sp"
    path.write_text(deck)
    log = corner.folder / f"{name}.log"
    result = corner.folder / f"{name}.raw"
    if result.exists():
        result.unlink()
    code, _ = corner.ledger.child("ngspice", name, ["ngspice", "-b", path.name], corner.folder, log)
    text = log.read_text(errors="replace")
    problems = [line for line in text.splitlines() if FAILURE.search(line)]
    if code != 0 or problems:
        raise FitError(f"{name}: ngspice failed ({code}): {'; '.join(problems[:3]) or 'see its log'}")
    if not raw:
        return text
    try:
        return rawfile.read(result)
    except rawfile.RawFileError as error:
        raise FitError(f"{name}: {error}") from None


def printed(text, name):
    """Value of 'name = number' in an ngspice log; a missing or unparsed value fails."""
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not match:
        raise FitError(f"ngspice printed no {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise FitError(f"ngspice printed {name} = {match.group(1)}") from None


def logic_source(name, node, vdd, changes, edge=20e-12):
    """PWL source for a logic level that steps at the given (time, bit) changes, with real edges."""
    points, level = [], None
    for time, bit in changes:
        value = vdd if bit else 0.0
        if level is None:
            points.append((0.0, value))
        elif value != level:
            points += [(time, level), (time + edge, value)]
        level = value
    return pwl(name, node, points)


def pwl(name, node, points):
    body = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
    return f"{name} {node} 0 pwl({body})"
