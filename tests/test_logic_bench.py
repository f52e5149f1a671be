# ----------------------------------------------------------------------------
# test_logic_bench.py    Plant, parameter files and testbench judgements
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import nominal_params  # noqa: E402

PLANT = ["plant_params", "vco_model", "filter_model", "sampler_model", "helper_model", "divider_model",
         "coatrap_plant"]
RTL = ["coatrap_sync", "coatrap_regs", "coatrap_band", "coatrap_ampcal", "coatrap_lockdet", "coatrap_track",
       "coatrap_seq", "coatrap_ctrl"]
VCO_PERIOD = 1 / 6.4e9


def write_params(path, *options):
    args = nominal_params.parse([str(path), *options])
    path.write_text(nominal_params.build(args))
    return path


def table(text):
    """Parameter lines as {(name, i, j): value}."""
    values = {}
    for line in text.splitlines():
        words = line.split("#")[0].split()
        if words:
            values[(words[0], int(words[1]), int(words[2]))] = float(words[3])
    return values


def figures(output):
    return {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", output, re.M)}


@pytest.fixture(scope="module")
def plant_run(tmp_path_factory):
    """The plant under fixed controls, compiled once with Icarus."""
    image = tmp_path_factory.mktemp("plant") / "plant_run.vvp"
    sources = [str(ROOT / "model" / f"{name}.sv") for name in PLANT] + [str(ROOT / "tb" / "plant_run.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], check=True, capture_output=True)

    def run(*plusargs):
        result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, timeout=300)
        return result.returncode, result.stdout + result.stderr

    return run


# ---------------------------------------------------------------- parameter generator

def test_kvco_option_sets_the_mean_over_the_window(tmp_path):
    for kvco in (110e6, 140e6):
        values = table(write_params(tmp_path / "p.txt", "--kvco", str(kvco)).read_text())
        low, high = values[("vgrid_v", 3, 0)], values[("vgrid_v", 7, 0)]
        assert (low, high) == pytest.approx((0.4, 0.8))
        slope = (values[("f_hz", 12, 7)] - values[("f_hz", 12, 3)]) / (high - low)
        assert slope == pytest.approx(kvco, rel=1e-6)


def test_position_puts_the_target_between_codes(tmp_path):
    values = table(write_params(tmp_path / "p.txt", "--position", "15.25").read_text())
    above = values[("f_hz", 15, 5)] - 6.4e9
    below = 6.4e9 - values[("f_hz", 16, 5)]
    assert above > 0 and below > 0
    assert above / (above + below) == pytest.approx(0.25, abs=1e-6)


def test_slow_passives_and_code_step(tmp_path):
    values = table(write_params(tmp_path / "p.txt", "--slow-passives").read_text())
    assert values[("r_ohm", 0, 0)] == pytest.approx(4620.0)
    assert values[("c1_f", 0, 0)] == pytest.approx(99e-12)
    steps = [values[("f_hz", c, 5)] - values[("f_hz", c + 1, 5)] for c in range(31)]
    assert min(steps) > 20e6 and max(steps) < 27e6


def test_sampler_curve_gain_and_sign(tmp_path):
    values = table(write_params(tmp_path / "p.txt").read_text())
    points = [(values[("isamp_t_s", k, 0)], values[("isamp_a", k, 0)]) for k in range(65)]
    time, current = map(np.array, zip(*points))
    middle = 32
    assert time[middle] == pytest.approx(0.0, abs=1e-18)
    per_rad = (current[middle + 1] - current[middle - 1]) / (2 * np.pi * (time[middle + 1] - time[middle - 1]) / VCO_PERIOD)
    # 6 uA/rad averaged over the period, with the pump on for half of it; lagging VCO sources current
    assert per_rad == pytest.approx(12e-6, rel=0.02)


def test_bad_options_fail(tmp_path):
    for options in (["--position", "40"], ["--kvco", "fast"], ["--dz-search-s"]):
        with pytest.raises(SystemExit) as stop:
            nominal_params.parse([str(tmp_path / "p.txt"), *options])
        assert stop.value.code != 0


# ---------------------------------------------------------------- plant known answers

def test_open_loop_frequency_is_the_table_value(tmp_path, plant_run):
    params = write_params(tmp_path / "p.txt")
    code, output = plant_run(f"+params0={params}", "+mode=open", "+band=11", "+cycles=400")
    assert code == 0, output
    values = table(params.read_text())
    assert figures(output)["f_vco_hz"] == pytest.approx(values[("f_hz", 11, 5)], abs=0.01)
    assert figures(output)["amplitude_v"] == pytest.approx(0.6, abs=1e-4)


def test_helper_settles_where_the_curve_gives_6p4_ghz(tmp_path, plant_run):
    params = write_params(tmp_path / "p.txt")
    code, output = plant_run(f"+params0={params}", "+mode=search", "+band=11", "+cycles=3000")
    assert code == 0, output
    values = table(params.read_text())
    grid = [values[("vgrid_v", k, 0)] for k in range(11)]
    curve = PchipInterpolator(grid, [values[("f_hz", 11, k)] for k in range(11)])
    fine = np.linspace(0.45, 0.7, 25001)
    settled = fine[np.argmin(abs(curve(fine) - 6.4e9))]
    got = figures(output)
    assert got["f_vco_hz"] == pytest.approx(6.4e9, abs=20e3)
    assert got["vctrl_v"] == pytest.approx(settled, abs=2e-3)


def test_sampler_locks_on_the_rising_crossing(tmp_path, plant_run):
    params = write_params(tmp_path / "p.txt")
    code, output = plant_run(f"+params0={params}", "+mode=lock", "+band=11", "+cycles=4000")
    assert code == 0, output
    got = figures(output)
    # the crossing sits at the sampling instant, 100 ps after the edge, and the nearest one a period earlier
    assert got["phase_error_ps"] == pytest.approx(100.0 - 156.25, abs=0.5)
    assert got["lock_slips"] == 0 and got["act"] == 0 and got["far"] == 0


def test_two_files_interpolate_linearly(tmp_path, plant_run):
    cold = write_params(tmp_path / "cold.txt", "--temp-c", "0", "--tempco-hz=-0.9e6")
    hot = write_params(tmp_path / "hot.txt", "--temp-c", "110", "--tempco-hz=-0.9e6")
    code, output = plant_run(f"+params0={cold}", f"+params1={hot}", "+mode=open", "+band=11", "+cycles=400",
                             "+temp_start=55")
    assert code == 0, output
    middle = (table(cold.read_text())[("f_hz", 11, 5)] + table(hot.read_text())[("f_hz", 11, 5)]) / 2
    assert figures(output)["f_vco_hz"] == pytest.approx(middle, abs=0.01)


def test_three_files_interpolate_quadratically(tmp_path, plant_run):
    files = [write_params(tmp_path / f"t{temp}.txt", "--temp-c", str(temp)) for temp in (0, 55, 110)]
    bent = re.sub(r"^(f_hz \d+ \d+ )(\S+)$", lambda m: f"{m[1]}{float(m[2]) + 10e6:.12g}",
                  files[1].read_text(), flags=re.M)
    files[1].write_text(bent)
    code, output = plant_run(*[f"+params{k}={f}" for k, f in enumerate(files)], "+mode=open", "+band=11",
                             "+cycles=400", "+temp_start=27.5")
    assert code == 0, output
    base = table(files[0].read_text())[("f_hz", 11, 5)]
    assert figures(output)["f_vco_hz"] - base == pytest.approx(7.5e6, abs=1.0)


# ---------------------------------------------------------------- plant refuses bad files

def garble(text, kind):
    lines = text.splitlines()
    if kind == "missing":
        return "\n".join(line for line in lines if not line.startswith("tp_s "))
    if kind == "value":
        return text.replace("duty 0 0 0.5", "duty 0 0 0.5x")
    if kind == "extra":
        return text.replace("duty 0 0 0.5", "duty 0 0 0.5 1")
    if kind == "short":
        return re.sub(r"^f_hz 3 4 \S+$", "f_hz 3 4", text, flags=re.M)
    if kind == "unknown":
        return text + "bias_a 0 0 1e-6\n"
    if kind == "repeated":
        return text + "r_ohm 0 0 4200\n"
    if kind == "point":
        return "\n".join(line for line in lines if not line.startswith("f_hz 7 10 "))
    if kind == "grid":
        return text.replace("vgrid_v 4 0 0.5", "vgrid_v 4 0 0.35")
    raise ValueError(kind)


@pytest.mark.parametrize("kind", ["missing", "value", "extra", "short", "unknown", "repeated", "point", "grid"])
def test_bad_parameter_file_stops_the_plant(tmp_path, plant_run, kind):
    params = write_params(tmp_path / "p.txt")
    params.write_text(garble(params.read_text(), kind))
    code, output = plant_run(f"+params0={params}", "+mode=open", "+cycles=400")
    assert code != 0
    assert "plant parameters" in output
    assert "f_vco_hz =" not in output


def test_missing_parameter_file_stops_the_plant(tmp_path, plant_run):
    code, output = plant_run(f"+params0={tmp_path / 'absent.txt'}", "+mode=open", "+cycles=400")
    assert code != 0 and "cannot open" in output


# ---------------------------------------------------------------- testbench judgements

def test_logic_checks_known_answers(tmp_path):
    image = tmp_path / "checks.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tb" / "logic_checks.sv"),
                    str(ROOT / "tests" / "cases" / "logic_checks_test.sv")], check=True, capture_output=True)
    got = figures(subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True).stdout)
    right = ["above_hi", "below_lo", "inside_in", "edge_high_hi", "edge_high_in", "edge_low_lo", "rail_high_hi",
             "rail_low_lo", "dac_up_high", "dac_down_low", "amp_up_low", "amp_down_high", "inside_mid"]
    wrong = ["above_lo", "above_in", "below_hi", "inside_hi", "edge_high_lo", "edge_low_hi", "both", "dac_up_low",
             "dac_down_high", "dac_up_inside", "dac_two", "dac_soon", "amp_up_high", "amp_down_low", "amp_soon",
             "inside_out"]
    assert all(got[name] == 1 for name in right), {name: got[name] for name in right}
    assert all(got[name] == 0 for name in wrong), {name: got[name] for name in wrong}
    assert got["larger_ab"] == got["larger_ba"] == 2.5
    assert got["smaller_ab"] == got["smaller_ba"] == -1.5


# ---------------------------------------------------------------- reset test

def reset_test(tmp_path, rtl_folder):
    image = tmp_path / "reset.vvp"
    sources = [str(rtl_folder / f"{name}.sv") for name in RTL] + [str(ROOT / "tb" / "reset_test.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    return result.returncode, figures(result.stdout)


def test_reset_test_passes_the_logic(tmp_path):
    code, got = reset_test(tmp_path, ROOT / "rtl")
    assert code == 0 and got["unknown_outputs"] == 0


def test_reset_test_catches_a_missing_reset(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    top = copy / "coatrap_ctrl.sv"
    text = top.read_text()
    assert "      pd      <= 1'b1;" in text
    top.write_text(text.replace("      pd      <= 1'b1;", "      pd      <= pd;", 1))
    code, got = reset_test(tmp_path, copy)
    assert code != 0 and got["unknown_outputs"] == 1
