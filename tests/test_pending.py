# ----------------------------------------------------------------------------
# test_pending.py    Shape of the open-items list and the benches' CPU figure on failure
# ----------------------------------------------------------------------------
import tomllib

import pytest

import figures
import loop_bench
import plant_file
import pll
import spur_bench
from conftest import ROOT


def pending_rows():
    rows = []
    for number, line in enumerate((ROOT / "signoff" / "pending").read_text().splitlines(), 1):
        if line.strip() and not line.startswith("#"):
            rows.append((number, line))
    return rows


def spec_names():
    names = set()
    for name in ("coatrap.limits.toml", "coatrap.toml"):
        table = tomllib.loads((ROOT / "signoff" / name).read_text())
        names |= {row["name"] for row in table.get("spec", [])}
    return names


def test_every_open_item_has_a_key_and_a_reason():
    rows = pending_rows()
    assert rows
    for number, line in rows:
        parts = line.split(None, 1)
        assert len(parts) == 2 and parts[1].strip(), f"line {number} has no reason"


def test_spec_keys_name_rows_of_the_limits():
    names = spec_names()
    for number, line in pending_rows():
        key = line.split(None, 1)[0]
        if key.startswith("coatrap:spec:"):
            assert key.split(":", 2)[2] in names, f"line {number}: {key} names no row of the configuration"


def test_a_failed_loop_run_still_prints_its_cpu(monkeypatch, capsys):
    def fail(print_figure, control=False):
        sum(range(200000))
        raise loop_bench.BenchError("the run failed")

    monkeypatch.setattr(loop_bench, "run", fail)
    monkeypatch.delenv(pll.CONTROL, raising=False)
    assert pll.loop() == 1
    captured = capsys.readouterr()
    assert "error: the run failed" in captured.err
    lines = [line for line in captured.out.splitlines() if line.startswith("cpu_s = ")]
    assert len(lines) == 1 and float(lines[0].split("=")[1]) > 0


def test_a_garbled_control_mode_fails(monkeypatch):
    monkeypatch.setenv(pll.CONTROL, "nokit")
    assert pll.loop() == 1


def test_a_failed_model_bench_still_prints_its_cpu(capsys):
    def fail(print_figure):
        sum(range(200000))
        raise plant_file.ParameterError("the fit failed")

    assert figures.main(fail) == 1
    captured = capsys.readouterr()
    assert "error: the fit failed" in captured.err
    lines = [line for line in captured.out.splitlines() if line.startswith("cpu_s = ")]
    assert len(lines) == 1 and float(lines[0].split("=")[1]) > 0


def test_an_unexpected_error_prints_the_cpu_and_is_raised(capsys):
    def fail(print_figure):
        raise KeyError("not a bench error")

    with pytest.raises(KeyError):
        figures.main(fail)
    assert [line for line in capsys.readouterr().out.splitlines() if line.startswith("cpu_s = ")]


def test_a_failed_spur_bench_still_prints_its_cpu(monkeypatch, capsys):
    def fail():
        sum(range(200000))
        raise spur_bench.BenchError("the run failed")

    monkeypatch.setattr(spur_bench, "environment", fail)
    assert spur_bench.main() == 1
    captured = capsys.readouterr()
    assert "error: the run failed" in captured.err
    lines = [line for line in captured.out.splitlines() if line.startswith("cpu_s = ")]
    assert len(lines) == 1 and float(lines[0].split("=")[1]) >= 0


def test_a_spur_run_that_fails_in_its_search_prints_its_cpu(monkeypatch, capsys):
    def fail(env):
        sum(range(200000))
        raise spur_bench.BenchError("the search failed")

    monkeypatch.setattr(spur_bench, "environment", dict)
    monkeypatch.setattr(spur_bench, "prepare_calibration", lambda env: None)
    monkeypatch.setattr(spur_bench, "start", fail)
    assert spur_bench.main() == 1
    captured = capsys.readouterr()
    assert "error: the search failed" in captured.err
    lines = [line for line in captured.out.splitlines() if line.startswith("cpu_s = ")]
    assert len(lines) == 1 and float(lines[0].split("=")[1]) > 0
