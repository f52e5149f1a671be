# ----------------------------------------------------------------------------
# ngspice_session.py    ngspice in pipe mode for the command benches
# ----------------------------------------------------------------------------
"""One ngspice process in pipe mode, paused at chosen times so that a bench can measure the run, alter its
sources and extend it. Shared by the loop and spur benches."""

import re
import subprocess

import fit_deck
import rawfile

ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                        r"interrupted due to error|no such command|Unable to open|singular matrix|"
                        r"unknown subckt|could not find|no such vector|no writable vector", re.I)


class BenchError(RuntimeError):
    pass


def check_log(name, text, status):
    problems = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if status != 0 or problems:
        raise BenchError(f"{name}: ngspice failed ({status}): {'; '.join(problems[:3]) or 'see its log'}")


def read_vectors(path, names):
    """Vectors of a raw file, which must hold time and every one of names."""
    vectors = rawfile.read(path)
    missing = [name for name in ["time"] + list(names) if name.lower() not in vectors]
    if missing:
        raise BenchError(f"{path}: no vector {', '.join(missing)}")
    return vectors


class Session:
    MARK = "@@bench_ready"

    def __init__(self, env, name, text, save):
        self.env, self.name, self.save = env, name, save
        folder = env["dir"]
        (folder / f"{name}.sp").write_text(text)
        self.log = open(folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.started = False
        self.cpu = None
        for line in ("set num_threads=1", "set filetype=binary", "save " + " ".join(save)):
            self.command(line)

    def command(self, text):
        try:
            self.process.stdin.write(f"{text}\necho {self.MARK}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"{self.name}: ngspice quit before '{text}'") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise BenchError(f"{self.name}: ngspice ended during '{text}'")
            if line.strip() == self.MARK:
                break
            lines.append(line)
        self.log.write("".join(lines))
        self.log.flush()
        check_log(f"{self.name} at '{text}'", "".join(lines), 0)
        return "".join(lines)

    def run_to(self, time, stop, step):
        """Advances the transient to just past time; stop is the run's last possible time."""
        self.command(f"stop when time > {time:.6e}")
        if self.started:
            output = self.command("resume")
        else:
            output = self.command(f"tran {step:.6e} {stop:.6e} 0 {step:.6e}")
            self.started = True
        if "condition met" not in output:
            raise BenchError(f"{self.name}: the transient ended before {time * 1e9:.3f} ns")
        self.command("delete all")

    def vectors(self):
        self.command(f"write {self.name}.raw {' '.join(self.save)}")
        return read_vectors(self.env["dir"] / f"{self.name}.raw", self.save)

    def close(self):
        """Ends ngspice and returns its exit status."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.stdout.read()
        status = self._reap()
        self.log.close()
        return status

    def abort(self):
        if self.process.returncode is None:
            self.process.kill()
            self._reap()
        if not self.log.closed:
            self.log.close()

    def _reap(self):
        """Waits for ngspice and keeps its own CPU seconds in cpu, apart from any other child's."""
        if self.process.returncode is None:
            _, self.cpu = fit_deck.reap(self.process)
        return self.process.returncode
