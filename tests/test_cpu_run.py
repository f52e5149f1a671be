# ----------------------------------------------------------------------------
# test_cpu_run.py    CPU seconds of a bench command
# ----------------------------------------------------------------------------
import sys

import cpu_run

BURN = ("import resource\n"
        "usage = resource.getrusage\n"
        "while sum(usage(resource.RUSAGE_SELF)[:2]) < {seconds}: pass\n")


def test_cpu_of_a_busy_child_is_counted():
    status, seconds = cpu_run.run([sys.executable, "-c", BURN.format(seconds=0.6)])
    assert status == 0
    assert 0.55 < seconds < 0.9


def test_grandchildren_are_counted():
    inner = f"import subprocess, sys; subprocess.run([sys.executable, '-c', {BURN.format(seconds=0.6)!r}])"
    status, seconds = cpu_run.run([sys.executable, "-c", inner])
    assert status == 0
    assert 0.55 < seconds < 0.9


def test_exit_status_passes_through(capsys):
    assert cpu_run.main(["cpu_run.py", sys.executable, "-c", "import sys; sys.exit(3)"]) == 3
    assert "cpu_s = " in capsys.readouterr().out


def test_missing_command_fails(capsys):
    assert cpu_run.main(["cpu_run.py", "no-such-command-here"]) == 127
    assert "cpu_s" not in capsys.readouterr().out


def test_no_command_is_a_usage_error():
    assert cpu_run.main(["cpu_run.py"]) == 2
