# ----------------------------------------------------------------------------
# test_spur_bench.py    Spur bench stimuli, raw files and environment
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import spur_bench

VDD = 1.2
T_REF = spur_bench.REF_PERIOD


def crossing(times, values, level, rising=True):
    """First time a piecewise-linear waveform passes level in one direction."""
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    raise AssertionError("no crossing")


def pwl_points(text):
    numbers = [float(value) for value in text.removeprefix("pwl(").removesuffix(")").replace("\n+", " ").split()]
    return numbers[0::2], numbers[1::2]


# ---------------------------------------------------------------- reference

@pytest.mark.parametrize("duty", [0.45, 0.50, 0.55])
def test_pulse_puts_its_edges_at_mid_swing(duty):
    low, high, delay, rise, fall, width, period, count = spur_bench.pulse(VDD, 12e-9, duty, 7)
    assert (low, high, period, count) == (0, VDD, T_REF, 7)
    assert delay + rise / 2 == pytest.approx(12e-9)
    assert rise + width == pytest.approx(duty * T_REF)
    assert rise == fall == pytest.approx(30e-12)


def test_reference_pwl_crosses_mid_swing_at_each_edge():
    edges = [(3e-9, 5.25e-9), (8.04e-9, 10.79e-9)]
    times, values = pwl_points(spur_bench.reference_pwl(edges, VDD))
    assert np.all(np.diff(times) > 0)
    assert values[0] == 0
    assert crossing(times, values, VDD / 2) == pytest.approx(3e-9)
    assert crossing(times, values, VDD / 2, rising=False) == pytest.approx(5.25e-9)
    later = [value for time, value in zip(times, values) if time > 6e-9]
    assert crossing([t for t in times if t > 6e-9], later, VDD / 2) == pytest.approx(8.04e-9)


def test_band_levels_drive_each_bit():
    levels = spur_bench.band_levels(13, VDD)
    assert levels == {"vband0": VDD, "vband1": 0, "vband2": VDD, "vband3": VDD, "vband4": 0}


def test_tank_that_does_not_swing_is_refused():
    time = np.linspace(0, 10e-9, 3201)
    vectors = {"time": time, "v(tkp)": 0.6 + 0.05 * np.sin(2 * np.pi * 6.4e9 * time), "v(tkn)": np.full(3201, 0.6)}
    with pytest.raises(spur_bench.BenchError):
        spur_bench.oscillation(vectors, 2e-9, 7e-9, "test")
    vectors["v(tkp)"] = 0.6 + 0.4 * np.sin(2 * np.pi * 6.4e9 * time)
    assert spur_bench.oscillation(vectors, 2e-9, 7e-9, "test") == pytest.approx(6.4e9, rel=1e-5)


# ---------------------------------------------------------------- environment

def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert spur_bench.main() == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_bench_with_a_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* typ\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert spur_bench.main() == 1
    assert "cells.spice is missing" in capsys.readouterr().err


def test_static_logic_is_driven_through_resistors(tmp_path):
    env = {"vdd": VDD, "corner": "typ", "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice",
           "kit": tmp_path / "k.spice", "amp": 13}
    text = spur_bench.deck(env, "fit", 21, "vref ref_src 0 0", 0.6, {"tkp": 0.6}, ["v(tkp)"])
    lines = text.splitlines()
    assert "vband0  band0_in 0 1.2" in lines and "vband1  band1_in 0 0" in lines and "vband4  band4_in 0 1.2" in lines
    # amp code 13 is 1101
    assert [line.split()[3] for line in lines if line.startswith("vamp")] == ["1.2", "0", "1.2", "1.2"]
    for node in ("band0", "band4", "amp3", "d5", "en", "pd", "pre"):
        assert any(line.split()[1:] == [f"{node}_in", node, str(spur_bench.DRIVE)] for line in lines), node
    assert not [line for line in lines if line.endswith("sg13g2_buf_1")]
    assert {tuple(line.split()[1:]) for line in lines if line.startswith("csync")} == {
        ("far", "0", "2.3f"), ("ahi", "0", "2.3f"), ("alo", "0", "2.3f")}


def test_search_is_repeated_only_where_the_calibration_moves_the_amp_code(monkeypatch):
    searched, calibrated = [], []

    def run(moves, codes):
        searched.clear()
        calibrated.clear()
        env = {"vdd": VDD}
        answers = iter(codes)

        def calibrate(env, code, level):
            calibrated.append(code)
            amp = next(answers)
            moved = amp != env.get("amp")
            env["amp"] = amp
            return moved

        def search(env):
            searched.append(env["amp"])
            return {"code": spur_bench.START_CODE + moves, "level": 0.6}

        monkeypatch.setattr(spur_bench, "calibrate", calibrate)
        monkeypatch.setattr(spur_bench, "search", search)
        return spur_bench.start(env), env

    _, env = run(0, [9])
    assert calibrated == [spur_bench.START_CODE] and searched == [9]
    _, env = run(2, [9, 9])
    assert calibrated == [spur_bench.START_CODE, spur_bench.START_CODE + 2] and searched == [9]
    _, env = run(2, [9, 10])
    assert searched == [9, 10] and env["amp"] == 10
