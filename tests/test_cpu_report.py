# ----------------------------------------------------------------------------
# test_cpu_report.py    CPU minutes of bench runs
# ----------------------------------------------------------------------------
import os

import pytest

import cpu_report


def command_run(root, bench, corner, text, base="coatrap/spec"):
    folder = root / base / bench / corner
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


def test_command_and_deck_runs_add_up(tmp_path):
    command_run(tmp_path, "loop", "typ", "locked = 1\nopen_cpu_s = 180\ncpu_s = 600\n")
    deck_run(tmp_path, "vco", "slow", 90)
    lines, errors, total = cpu_report.report(tmp_path)
    assert errors == []
    text = "\n".join(lines)
    assert "loop     typ          10.00 cpu" in text
    assert "vco      slow          1.50 wall" in text
    assert total == pytest.approx(11.5)
    assert "11.50 minutes" in lines[-1]


def test_deck_run_with_a_post_cpu_figure_reports_it(tmp_path):
    folder = deck_run(tmp_path, "vco", "typ", 900)
    (folder / "post.log").write_text("f_low_ghz = 6.05\ncpu_s = 240\n")
    lines, errors, total = cpu_report.report(tmp_path)
    assert errors == []
    assert "vco      typ           4.00 cpu" in "\n".join(lines)
    (folder / "post.log").write_text("cpu_s = 240\ncpu_s = 250\n")
    _, errors, _ = cpu_report.report(tmp_path)
    assert errors and "2 cpu_s figures" in errors[0]


def test_deck_run_whose_post_prints_no_cpu_uses_wall_time(tmp_path):
    folder = deck_run(tmp_path, "vco", "fast", 120)
    (folder / "post.log").write_text("f_low_ghz = 6.05\n")
    lines, errors, total = cpu_report.report(tmp_path)
    assert errors == [] and total == pytest.approx(2.0)


def test_over_budget_run_is_flagged(tmp_path):
    command_run(tmp_path, "loop", "slow", "cpu_s = 2400\n")
    command_run(tmp_path, "loop", "fast", "cpu_s = 2100\n")
    command_run(tmp_path, "model", "slow", "cpu_s = 60\n")
    command_run(tmp_path, "model", "fast", "cpu_s = 240\n")
    lines, _, _ = cpu_report.report(tmp_path)
    flagged = {tuple(line.split()[:2]): line.endswith("OVER") for line in lines if line.startswith("  ")}
    assert flagged[("loop", "slow")] and not flagged[("loop", "fast")]
    assert flagged[("model", "fast")] and not flagged[("model", "slow")]


def test_fault_reruns_count_against_their_share(tmp_path):
    command_run(tmp_path, "logic", "typ", "cpu_s = 120\n")
    command_run(tmp_path, "logic", "typ", "cpu_s = 1500\n", base="coatrap/faults/band_search/run/spec")
    lines, errors, total = cpu_report.report(tmp_path)
    assert errors == []
    assert total == pytest.approx(27.0)
    faults = next(line for line in lines if line.strip().startswith("faults in all"))
    digital = next(line for line in lines if line.strip().startswith("digital in all"))
    assert "25.00" in faults and faults.endswith("OVER")
    assert "2.00" in digital and not digital.endswith("OVER")


def test_total_over_budget_is_flagged(tmp_path):
    for corner in ("typ", "slow", "fast"):
        command_run(tmp_path, "loop", corner, "cpu_s = 5000\n")
    lines, _, total = cpu_report.report(tmp_path)
    assert total == pytest.approx(250.0)
    assert lines[-1].endswith("OVER")


def test_total_within_budget_is_not_flagged(tmp_path):
    for corner in ("typ", "slow", "fast"):
        command_run(tmp_path, "loop", corner, "cpu_s = 4500\n")
    lines, _, total = cpu_report.report(tmp_path)
    assert total == pytest.approx(225.0)
    assert not lines[-1].endswith("OVER")


def test_command_log_without_cpu_is_an_error(tmp_path):
    command_run(tmp_path, "loop", "fast", "locked = 1\n")
    _, errors, _ = cpu_report.report(tmp_path)
    assert len(errors) == 1 and "0 cpu_s" in errors[0]


def test_two_cpu_figures_are_an_error(tmp_path):
    command_run(tmp_path, "spur", "fast", "cpu_s = 10\ncpu_s = 20\n")
    _, errors, _ = cpu_report.report(tmp_path)
    assert len(errors) == 1 and "2 cpu_s" in errors[0]


def test_garbled_cpu_figure_is_an_error(tmp_path):
    command_run(tmp_path, "loop", "fast", "cpu_s = fast\n")
    _, errors, _ = cpu_report.report(tmp_path)
    assert errors


def test_missing_run_folder_contents_is_an_error(tmp_path):
    (tmp_path / "coatrap" / "spec" / "vco" / "typ").mkdir(parents=True)
    _, errors, _ = cpu_report.report(tmp_path)
    assert errors


def test_no_signoff_run_fails(tmp_path):
    with pytest.raises(cpu_report.ReportError):
        cpu_report.report(tmp_path)
    assert cpu_report.main(["cpu_report.py", str(tmp_path)]) == 1
