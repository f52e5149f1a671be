# ----------------------------------------------------------------------------
# test_cpu_report.py    CPU minutes of bench runs
# ----------------------------------------------------------------------------
import os

import pytest

import cpu_report


def command_run(root, bench, corner, text):
    folder = root / "coatrap" / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return folder


def deck_run(root, bench, corner, seconds):
    folder = root / "coatrap" / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("cd x && ngspice -b run.sp\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "run.log.cmd", (1000, 1000))
    os.utime(folder / "run.log", (1000 + seconds, 1000 + seconds))
    return folder


def test_command_cpu_figures_add_up(tmp_path):
    command_run(tmp_path, "loop", "typ", "locked = 1\ncpu_s = 420\npreset_cpu_s = 180\n")
    deck_run(tmp_path, "vco", "slow", 90)
    lines, errors = cpu_report.report(tmp_path)
    assert errors == []
    text = "\n".join(lines)
    assert "loop     typ       10.00 cpu" in text
    assert "vco      slow       1.50 wall" in text
    assert "11.50" in lines[-1]


def test_command_log_without_cpu_is_an_error(tmp_path):
    command_run(tmp_path, "loop", "fast", "locked = 1\n")
    lines, errors = cpu_report.report(tmp_path)
    assert len(errors) == 1 and "no cpu_s" in errors[0]


def test_garbled_cpu_figure_is_an_error(tmp_path):
    command_run(tmp_path, "loop", "fast", "cpu_s = fast\n")
    _, errors = cpu_report.report(tmp_path)
    assert errors


def test_missing_run_folder_contents_is_an_error(tmp_path):
    (tmp_path / "coatrap" / "spec" / "vco" / "typ").mkdir(parents=True)
    _, errors = cpu_report.report(tmp_path)
    assert errors


def test_no_signoff_run_fails(tmp_path):
    with pytest.raises(cpu_report.ReportError):
        cpu_report.report(tmp_path)
    assert cpu_report.main(["cpu_report.py", str(tmp_path)]) == 1
