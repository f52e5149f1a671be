# ----------------------------------------------------------------------------
# test_vco_figures.py    VCO bench readings and figures on synthetic runs
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import vco_figures as vf

KVCO = 125e6
KTRK = 0.6e6
KAMP = 0.4e6
STEP = 24e6
F_MID = 6.4e9
VLO, VHI = 0.38, 0.76
THRESHOLDS = {"vlo": VLO, "vhi": VHI}
PAIRS = (0, 16, 24, 28, 32, 40, 56)


def linear(code, vctrl, dac=32, amp=8):
    return F_MID - STEP * (code - 16) + KVCO * (vctrl - 0.6) + KTRK * (dac - 32) + KAMP * (amp - 8)


def reading(kind, code, vctrl, dac=32, amp=8, frequency=linear, windows=1):
    f = frequency(code, vctrl, dac, amp)
    result = vf.Reading(kind, f"vco_{kind}_{code}", code, vctrl, dac, amp, 1e-9, 2e-9, windows, 8)
    result.frequencies = (f,) * windows
    result.amplitude, result.current = 0.6, 7.4e-3
    return result


def schedule(frequency=linear, drop=(), vlo=VLO, vhi=VHI):
    """Readings in the order and shape of the bench."""
    readings = []
    for code in range(32):
        readings += [reading("band", code, v, frequency=frequency) for v in (vhi, 0.95, vlo, 0.25)]
    readings += [reading("hold", code, v, frequency=frequency, windows=3) for code, v in ((0, 0.95), (31, 0.25))]
    readings += [reading("settle", 16, v, frequency=frequency, windows=3) for v in (vhi, vlo)]
    for walk in ((0.95, 0.90, 0.85, 0.80, 0.75), (0.25, 0.30, 0.35, 0.40, 0.45)):
        readings += [reading("kvco", 16, v, frequency=frequency) for v in walk + walk[-2::-1]]
    for code in (0, 16, 31):
        readings.append(reading("dac", code, 0.6, frequency=frequency))
        for pair in PAIRS:
            readings += [reading("dac", code, 0.6, dac, frequency=frequency) for dac in (pair, pair + 1, pair)]
        readings.append(reading("dac", code, 0.6, frequency=frequency))
        if code == 16:
            readings += [reading("amp", code, 0.6, amp=8 + step, frequency=frequency) for step in (1, 0, -1, 0)]
    return [r for r in readings if (r.kind, r.code, r.vctrl) not in drop]


# ---------------------------------------------------------------- one reading

def tank(frequency=6.4e9, amplitude=0.6, growth=0.0, stop=3e-9, step=3.125e-12):
    time = np.arange(0.0, stop, step)
    envelope = amplitude * np.exp(growth * time)
    return time, envelope * np.sin(2 * np.pi * frequency * time + 0.3), np.full(time.size, -7.4e-3)


def test_reading_gives_frequency_peak_amplitude_and_current():
    r = vf.Reading("band", "run", 16, 0.6, 32, 8, 0.5e-9, 2.6e-9, 2, 6)
    vf.measure(r, *tank(6.41e9, 0.6))
    assert r.frequencies == pytest.approx((6.41e9, 6.41e9), rel=1e-5)
    assert r.amplitude == pytest.approx(0.6, rel=0.01)
    assert r.current == pytest.approx(7.4e-3)


@pytest.mark.parametrize("growth", [+30e6, -60e6])
def test_growing_or_decaying_tank_fails(growth):
    r = vf.Reading("band", "run", 16, 0.6, 32, 8, 0.5e-9, 2.6e-9, 2, 6)
    with pytest.raises(vf.PointsError):
        vf.measure(r, *tank(growth=growth))


def test_tank_below_the_floor_fails():
    r = vf.Reading("band", "run", 16, 0.6, 32, 8, 0.5e-9, 2.6e-9, 2, 6)
    with pytest.raises(vf.PointsError, match="floor"):
        vf.measure(r, *tank(amplitude=0.2))


def test_reading_with_too_few_cycles_fails():
    r = vf.Reading("band", "run", 16, 0.6, 32, 8, 0.5e-9, 1.5e-9, 1, 8)
    with pytest.raises(vf.PointsError, match="whole cycles"):
        vf.measure(r, *tank())


def test_reading_outside_the_run_fails():
    r = vf.Reading("band", "run", 16, 0.6, 32, 8, 2.5e-9, 4e-9, 1, 8)
    with pytest.raises(vf.PointsError, match="does not cover"):
        vf.measure(r, *tank())


# ---------------------------------------------------------------- figures

def test_linear_vco_gives_its_own_figures():
    result = vf.figures(schedule(), THRESHOLDS)
    assert result["f_low_ghz"] == pytest.approx((F_MID - STEP * 15 - KVCO * 0.35) / 1e9)
    assert result["f_high_ghz"] == pytest.approx((F_MID + STEP * 16 + KVCO * 0.35) / 1e9)
    span = KVCO * 0.70
    assert result["overlap_min_pct"] == pytest.approx(100 * (span - STEP) / span)
    assert result["dac_step_mhz"] == pytest.approx(0.6)
    assert result["dac_step_c31_mhz"] == pytest.approx(0.6)
    assert result["amp_step_mhz"] == pytest.approx(0.4)
    assert result["kvco_040_mhz_per_v"] == pytest.approx(125)
    assert result["kvco_095_mhz_per_v"] == pytest.approx(125)
    assert result["kvco_window_min_mhz_per_v"] == pytest.approx(125)
    assert result["code_step_max_mhz"] == pytest.approx(24)
    assert result["window_ratio_min"] == pytest.approx(125e6 * (VHI - VLO - vf.WINDOW_LOSS) / STEP)
    assert result["band_settle_mhz"] == pytest.approx(0)
    assert result["current_ma"] == pytest.approx(7.4)


def test_window_uses_the_corners_thresholds():
    wide = vf.figures(schedule(vlo=0.42, vhi=0.84), {"vlo": 0.42, "vhi": 0.84})
    narrow = vf.figures(schedule(), THRESHOLDS)
    assert wide["window_ratio_min"] == pytest.approx(125e6 * (0.42 - vf.WINDOW_LOSS) / STEP)
    assert narrow["window_ratio_min"] == pytest.approx(125e6 * (0.38 - vf.WINDOW_LOSS) / STEP)
    with pytest.raises(vf.PointsError):
        vf.figures(schedule(), {"vlo": 0.40, "vhi": 0.80})


@pytest.mark.parametrize("narrow", [0, 30])
def test_least_overlap_is_found_at_either_end(narrow):
    def uneven(code, vctrl, dac, amp):
        return linear(code, vctrl, dac, amp) - (40e6 if code > narrow else 0.0)
    result = vf.figures(schedule(uneven), THRESHOLDS)
    span = KVCO * 0.70
    assert result["overlap_min_pct"] == pytest.approx(100 * (span - STEP - 40e6) / span)


@pytest.mark.parametrize("steep_code", [0, 31])
@pytest.mark.parametrize("steep_dac", [0, 56])
def test_largest_single_dac_step_is_found_at_any_code_and_place(steep_code, steep_dac):
    def bent(code, vctrl, dac, amp):
        bump = 1.0e6 if code == steep_code and dac > steep_dac else 0.0
        return linear(code, vctrl, dac, amp) + bump
    result = vf.figures(schedule(bent), THRESHOLDS)
    assert result["dac_step_mhz"] == pytest.approx(1.6)
    assert result[f"dac_step_c{steep_code}_mhz"] == pytest.approx(1.6)
    assert result["dac_step_c16_mhz"] == pytest.approx(0.6)


@pytest.mark.parametrize("kind, drift_hz, expected", [
    ("dac", 0.3e6, {"dac_step_mhz": 0.6}),
    ("kvco", 1e6, {name: 125 for name in ("kvco_025_mhz_per_v", "kvco_040_mhz_per_v", "kvco_080_mhz_per_v",
                                          "kvco_095_mhz_per_v")}),
])
def test_reading_order_cancels_linear_drift(kind, drift_hz, expected):
    readings = schedule()
    for index, r in enumerate(readings):
        if r.kind == kind:
            r.frequencies = (r.frequency + drift_hz * index,)
    result = vf.figures(readings, THRESHOLDS)
    for name, value in expected.items():
        assert result[name] == pytest.approx(value)


@pytest.mark.parametrize("sign", [+1, -1])
def test_larger_amp_step_is_found_either_way(sign):
    def lopsided(code, vctrl, dac, amp):
        extra = 0.5e6 if (amp - 8) * sign > 0 else 0.0
        return linear(code, vctrl, dac, amp) + extra * sign
    result = vf.figures(schedule(lopsided), THRESHOLDS)
    assert result["amp_step_mhz"] == pytest.approx(0.9)


def test_kvco_of_half_gain_is_half():
    half = lambda code, vctrl, dac, amp: F_MID - STEP * (code - 16) + KVCO / 2 * (vctrl - 0.6)
    result = vf.figures(schedule(half), THRESHOLDS)
    assert result["kvco_080_mhz_per_v"] == pytest.approx(62.5)


def test_frequency_falling_with_vctrl_fails():
    reversed_gain = lambda code, vctrl, dac, amp: F_MID - STEP * (code - 16) - KVCO * (vctrl - 0.6)
    with pytest.raises(vf.PointsError):
        vf.figures(schedule(reversed_gain), THRESHOLDS)


def test_bank_in_the_wrong_order_fails():
    rising_bank = lambda code, vctrl, dac, amp: F_MID + STEP * (code - 16) + KVCO * (vctrl - 0.6)
    with pytest.raises(vf.PointsError):
        vf.figures(schedule(rising_bank), THRESHOLDS)


def test_unsettled_hold_end_fails():
    readings = schedule()
    hold = next(r for r in readings if r.kind == "hold")
    hold.frequencies = (hold.frequency - 0.5e6, hold.frequency - 0.2e6, hold.frequency)
    with pytest.raises(vf.PointsError, match="still moving"):
        vf.figures(readings, THRESHOLDS)


def test_band_table_far_from_the_settled_ends_fails():
    readings = schedule()
    band = next(r for r in readings if r.kind == "band" and r.code == 16 and r.vctrl == VLO)
    band.frequencies = (band.frequency + 4e6,)
    with pytest.raises(vf.PointsError, match="settled"):
        vf.figures(readings, THRESHOLDS)
    band.frequencies = (band.frequency - 3.5e6,)
    assert vf.figures(readings, THRESHOLDS)["band_settle_mhz"] == pytest.approx(0.5)


def test_missing_point_fails():
    with pytest.raises(vf.PointsError):
        vf.figures(schedule(drop={("band", 7, 0.95)}), THRESHOLDS)


# ---------------------------------------------------------------- files

HEADER = "kind run code vctrl dac amp start stop windows cycles\n"


def test_schedule_is_read(tmp_path):
    path = tmp_path / "s.txt"
    path.write_text(HEADER + "band vco_band_3 3 0.799999 32 8 3E-09 4.4E-09 1 8\n")
    (r,) = vf.read_schedule(path)
    assert (r.kind, r.run, r.code, r.vctrl, r.dac, r.amp, r.windows, r.cycles) == \
        ("band", "vco_band_3", 3, 0.8, 32, 8, 1, 8)
    assert (r.start, r.stop) == (3e-9, 4.4e-9)


def test_missing_schedule_fails(tmp_path):
    with pytest.raises(vf.PointsError):
        vf.read_schedule(tmp_path / "absent.txt")


@pytest.mark.parametrize("line", ["band r 3 0.4 32 8 3E-09 4.4E-09 1", "band r 3 0.4 32 8 4E-09 3E-09 1 8",
                                  "band r 3 0.4 32 8 3E-09 nan 1 8", "band r three 0.4 32 8 3E-09 4E-09 1 8",
                                  "wobble r 3 0.4 32 8 3E-09 4E-09 1 8", "band r 3 0.4 32 8 3E-09 4E-09 0 8"])
def test_garbled_schedule_line_fails(tmp_path, line):
    path = tmp_path / "s.txt"
    path.write_text(HEADER + line + "\n")
    with pytest.raises(vf.PointsError):
        vf.read_schedule(path)


def test_values_are_read_once_each(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("vlo = 0.38\nvhi = 0.76\ncpu_s=312.5\n")
    assert vf.read_values(path, ("vlo", "vhi", "cpu_s")) == {"vlo": 0.38, "vhi": 0.76, "cpu_s": 312.5}
    path.write_text("vlo = 0.38\nvlo = 0.39\n")
    with pytest.raises(vf.PointsError):
        vf.read_values(path, ("vlo",))
    path.write_text("vlo = low\n")
    with pytest.raises(vf.PointsError):
        vf.read_values(path, ("vlo",))


def write_raw(path, time, tank, current, extra=None):
    vectors = {"time": time, "v(tkp)": tank / 2, "v(tkn)": -tank / 2, "i(vvco)": current, **(extra or {})}
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(vectors)}", f"No. Points: {time.size}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(vectors)]
    table = np.column_stack(list(vectors.values())).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def test_main_reads_the_bench_folder(tmp_path, monkeypatch, capsys):
    time, wave, current = tank(stop=4e-9)
    write_raw(tmp_path / "run", time, wave, current, {"i(vbias)": current})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "vco_schedule.txt").write_text(HEADER + "band run 3 0.4 32 8 1E-09 3E-09 1 8\n")
    (tmp_path / "vco_thresholds.txt").write_text("vlo = 0.4\nvhi = 0.8\n")
    (tmp_path / "vco_cpu.txt").write_text("cpu_s=120\n")
    assert vf.main(["vco_figures.py"]) == 1
    assert "missing" in capsys.readouterr().err
    (tmp_path / "vco_cpu.txt").unlink()
    assert vf.main(["vco_figures.py"]) == 1


def test_missing_run_file_fails(tmp_path):
    r = vf.Reading("band", "absent", 3, 0.4, 32, 8, 1e-9, 3e-9, 1, 8)
    with pytest.raises(vf.PointsError):
        vf.measure_all([r], tmp_path)


def test_light_reading_needs_the_light_circuit(tmp_path):
    time, wave, current = tank(stop=4e-9)
    write_raw(tmp_path / "run", time, wave, current)
    r = vf.Reading("band", "run", 3, 0.4, 32, 8, 1e-9, 3e-9, 1, 8)
    with pytest.raises(vf.PointsError, match="i\\(vbias\\)"):
        vf.measure_all([r], tmp_path)
    write_raw(tmp_path / "run", time, wave, current, {"i(vbias)": current})
    (r,) = vf.measure_all([r], tmp_path)
    assert r.frequency == pytest.approx(6.4e9, rel=1e-5)


def test_hold_reading_needs_the_real_loads(tmp_path):
    time, wave, current = tank(stop=4e-9)
    write_raw(tmp_path / "run", time, wave, current, {"i(vbias)": current})
    r = vf.Reading("hold", "run", 0, 0.95, 32, 8, 1e-9, 3e-9, 1, 8)
    with pytest.raises(vf.PointsError, match="real loads"):
        vf.measure_all([r], tmp_path)


@pytest.mark.parametrize("kind, code, vctrl", [("settle", 16, VLO), ("settle", 16, VHI), ("hold", 31, 0.25)])
def test_every_settled_point_bounds_the_band_table(kind, code, vctrl):
    readings = schedule()
    point = next(r for r in readings if r.kind == kind and r.code == code and r.vctrl == vctrl)
    point.frequencies = tuple(f - 3.5e6 for f in point.frequencies)
    with pytest.raises(vf.PointsError, match="settled"):
        vf.figures(readings, THRESHOLDS)


def test_ends_come_from_the_real_loads_only():
    readings = [r for r in schedule() if not (r.kind == "hold" and r.code == 31)]
    with pytest.raises(vf.PointsError, match="hold-range ends"):
        vf.figures(readings, THRESHOLDS)


# ---------------------------------------------------------------- amplitude calibration

CAL_HEADER = "trial code amplitude\n"


def test_calibration_is_read(tmp_path):
    path = tmp_path / "c.txt"
    path.write_text(CAL_HEADER + "1 8 0.552\n2 10 0.621\nfinal 9\n")
    assert vf.read_calibration(path) == ([(8, 0.552), (10, 0.621)], 9)


@pytest.mark.parametrize("body", ["1 8 0.552\n", "final 9\n", "1 8 0.552\nfinal 9\nfinal 9\n",
                                  "1 8 0.552\nfinal 16\n", "1 8 low\nfinal 8\n", "2 8 0.552\nfinal 8\n",
                                  "1 8 0.552\nfinal 8\n2 9 0.58\n", "1 8 nan\nfinal 8\n", "1 -1 0.3\nfinal 8\n"])
def test_garbled_calibration_fails(tmp_path, body):
    path = tmp_path / "c.txt"
    path.write_text(CAL_HEADER + body)
    with pytest.raises(vf.PointsError):
        vf.read_calibration(path)


def test_missing_calibration_fails(tmp_path):
    with pytest.raises(vf.PointsError):
        vf.read_calibration(tmp_path / "absent.txt")
    path = tmp_path / "c.txt"
    path.write_text("1 8 0.552\nfinal 8\n")
    with pytest.raises(vf.PointsError, match="header"):
        vf.read_calibration(path)


def test_readings_run_at_the_calibrated_code():
    assert vf.calibrated_code(schedule(), 8) == 8
    with pytest.raises(vf.PointsError):
        vf.calibrated_code(schedule(), 9)


def test_one_reading_at_another_amp_code_fails():
    readings = schedule()
    readings[5].amp = 7
    with pytest.raises(vf.PointsError, match="amp codes"):
        vf.calibrated_code(readings, 8)
