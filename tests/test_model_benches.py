# ----------------------------------------------------------------------------
# test_model_benches.py    Operating-point moves, ramp checks and bench plumbing
# ----------------------------------------------------------------------------
import io
import stat

import numpy as np
import pytest

import figures
import model_bench
import plant_file
import ramp_bench
import verilate
from test_plant_file import complete


# ---------------------------------------------------------------- VCO table as the plant reads it

def test_table_frequency_goes_through_the_grid_and_is_monotone():
    params = complete()
    grid = params["vgrid_v"]
    for k, v in enumerate(grid):
        assert model_bench.table_frequency(params, 3, v) == pytest.approx(params["f_hz"][3][k])
    fine = [model_bench.table_frequency(params, 3, v) for v in np.linspace(0.2, 1.0, 81)]
    assert np.all(np.diff(fine) > 0)
    assert model_bench.table_kvco(params, 3, 0.6) == pytest.approx(120e6, rel=1e-6)


def test_loop_gain_against_nominal():
    assert model_bench.loop_gain(6e-6, 125e6, 4.2e3) == pytest.approx(1.0)
    assert model_bench.loop_gain(3e-6, 125e6, 4.2e3) == pytest.approx(0.5)


def test_operating_files_move_the_table_to_each_target(tmp_path):
    params = complete()
    files, temps = model_bench.operating_files(tmp_path, params, 3, 0.6, [0.4, 0.8])
    moved = [plant_file.read(path) for path in files]
    assert [m["temp_c"] for m in moved] == temps == [27.0, 26.0, 28.0]
    f_lock = model_bench.table_frequency(params, 3, 0.6)
    for m, target in zip(moved[1:], [0.4, 0.8]):
        assert model_bench.table_frequency(m, 3, target) == pytest.approx(f_lock, abs=1.0)


# ---------------------------------------------------------------- ramp

def test_interpolation_in_temperature_is_lagrange():
    tables = [np.array([1.0]), np.array([2.0]), np.array([5.0])]
    assert ramp_bench.interpolated(tables, (0.0, 55.0, 110.0), 55.0) == pytest.approx([2.0])
    # through (0, 1), (55, 2), (110, 5): at 27.5 C the weights are 0.375, 0.75 and -0.125
    assert ramp_bench.interpolated(tables, (0.0, 55.0, 110.0), 27.5) == pytest.approx([1.25])


@pytest.mark.parametrize("slope, edge, outward", [(-1e5, "vhi", True), (-1e5, "vlo", False),
                                                   (1e5, "vlo", True), (1e5, "vhi", False)])
def test_outward_drift_depends_on_edge_and_sign(slope, edge, outward):
    sets = []
    for temp in ramp_bench.TEMPS:
        params = complete()
        params["f_hz"] = params["f_hz"] + slope * temp
        params["temp_c"] = temp
        sets.append(params)
    going, move = ramp_bench.outward(sets, 3, 0.0, 110.0, edge, 0.6, 0.015)
    assert going == outward
    assert move == pytest.approx(-slope * 110 / 120e6, rel=1e-3)


# ---------------------------------------------------------------- figures and Verilator runs

def test_printer_skips_values_that_are_not_numbers():
    stream = io.StringIO()
    print_figure = figures.printer(stream)
    print_figure("bandwidth_mhz", 4.3)
    print_figure("peaking_db", float("nan"))
    lines = stream.getvalue().splitlines()
    assert lines[0] == "bandwidth_mhz = 4.3"
    assert lines[1].startswith("note:")


def fake_bench(tmp_path, body):
    path = tmp_path / "bench"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return path


def test_bench_figures_are_read(tmp_path):
    from fit_deck import Ledger
    bench = fake_bench(tmp_path, 'echo "locked = 1"\necho "lock_time_us = 10.5"\necho "bench_done = 1"\n')
    assert verilate.run(bench, {"mode": "cold"}, tmp_path, Ledger(), "fake") == {
        "locked": 1.0, "lock_time_us": 10.5, "bench_done": 1.0}


@pytest.mark.parametrize("body", ['echo "locked = 1"\n', 'echo "%Fatal: plant"\necho "bench_done = 1"\n',
                                  'echo "bench_done = 1"\nexit 3\n', 'echo "locked = yes"\necho "bench_done = 1"\n'])
def test_bench_that_stops_early_or_prints_garbage_fails(tmp_path, body):
    from fit_deck import Ledger
    with pytest.raises(verilate.VerilatorError):
        verilate.run(fake_bench(tmp_path, body), {}, tmp_path, Ledger(), "fake")


def test_missing_plant_or_logic_sources_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("COATRAP_SV_ROOT", str(tmp_path))
    (tmp_path / "model").mkdir()
    with pytest.raises(verilate.VerilatorError):
        verilate.sources("bench_top")
    (tmp_path / "model/coatrap_plant.sv").write_text("module coatrap_plant; endmodule\n")
    with pytest.raises(verilate.VerilatorError):
        verilate.sources("bench_top")
    assert verilate.sources("plant_top")[-1].name == "plant_top.sv"


def test_ledger_books_runs_from_outside_by_kind(tmp_path):
    from fit_deck import Ledger
    ledger = Ledger(tmp_path / "cpu.txt")
    ledger.book("ngspice", "fit_ampdet", 40.0)
    ledger.child("verilator", "true", ["true"], tmp_path, tmp_path / "true.log")
    ledger.book("ngspice", "vco_lock", 2.5)
    assert ledger.total("ngspice") == pytest.approx(42.5)
    assert ledger.total() == pytest.approx(42.5, abs=0.5)
    lines = (tmp_path / "cpu.txt").read_text().splitlines()
    assert len(lines) == 3 and lines[0].split() == ["ngspice", "fit_ampdet", "40.00"]


# ---------------------------------------------------------------- fits side by side

BURN = "import time\nend = time.process_time() + {seconds}\nwhile time.process_time() < end:\n    pass\n"


def test_ledger_books_children_that_run_side_by_side_apart(tmp_path):
    import sys
    from fit_deck import Ledger, together
    ledger = Ledger(tmp_path / "cpu.txt")
    burn = lambda label, seconds: ledger.child("python", label, [sys.executable, "-c", BURN.format(seconds=seconds)],
                                               tmp_path, tmp_path / f"{label}.log")
    # The short child ends while the long one runs, so a delta of the parent's child time would give the
    # long one both
    long, short = together(lambda: burn("long", 0.9), lambda: burn("short", 0.3), workers=2)
    booked = {label: cpu for _, label, cpu in ledger.entries}
    assert long[0] == short[0] == 0
    assert booked["long"] == pytest.approx(0.9, abs=0.2)
    assert booked["short"] == pytest.approx(0.3, abs=0.2)
    assert ledger.total() == pytest.approx(1.2, abs=0.3)


def test_ledger_gives_a_childs_exit_status(tmp_path):
    from fit_deck import Ledger
    code, _ = Ledger().child("sh", "fails", ["sh", "-c", "exit 3"], tmp_path, tmp_path / "fails.log")
    assert code == 3


def test_together_keeps_the_order_of_the_calls():
    from fit_deck import together
    import time
    calls = [lambda k=k, wait=wait: (time.sleep(wait), k)[1] for k, wait in enumerate((0.2, 0.0, 0.1))]
    assert together(*calls, workers=3) == [0, 1, 2]
    assert together(*calls, workers=1) == [0, 1, 2]
    assert together(lambda: 5) == [5]
    assert together() == []


def test_together_runs_every_call_before_it_raises_the_first_error():
    from fit_deck import FitError, together
    import time
    finished = []

    def fails(message, wait):
        time.sleep(wait)
        finished.append(message)
        raise FitError(message)

    def slow():
        time.sleep(0.2)
        finished.append("slow")
        return 1

    with pytest.raises(FitError, match="first"):
        together(lambda: fails("first", 0.05), slow, lambda: fails("second", 0.0), workers=3)
    assert sorted(finished) == ["first", "second", "slow"]


def test_together_one_after_another_stops_at_the_first_error():
    from fit_deck import FitError, together
    finished = []

    def call(name, fail):
        finished.append(name)
        if fail:
            raise FitError(name)
        return name

    with pytest.raises(FitError, match="second"):
        together(lambda: call("first", False), lambda: call("second", True), lambda: call("third", True), workers=1)
    assert finished == ["first", "second"]


def test_together_runs_side_by_side_only_on_idle_cores(monkeypatch):
    import os
    import threading
    import fit_deck
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(8)))
    seen = []
    call = lambda: seen.append(threading.current_thread() is threading.main_thread())
    monkeypatch.setattr(os, "getloadavg", lambda: (8.4, 8.0, 8.0))
    assert fit_deck.free_cores() == 1
    fit_deck.together(call, call, call)
    monkeypatch.setattr(os, "getloadavg", lambda: (9.6, 8.0, 8.0))
    assert fit_deck.free_cores() == 1
    fit_deck.together(call, call)
    assert seen == [True] * 5
    monkeypatch.setattr(os, "getloadavg", lambda: (3.2, 3.0, 3.0))
    assert fit_deck.free_cores() == 5
    seen.clear()
    fit_deck.together(call, call)
    assert seen == [False, False]
