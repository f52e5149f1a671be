# ----------------------------------------------------------------------------
# test_vco_figures.py    VCO bench figures on synthetic tables
# ----------------------------------------------------------------------------
import pytest

import vco_figures as vf

KVCO = 125e6
KTRK = 0.6e6
STEP = 24e6
F_MID = 6.4e9


def linear(code, vctrl, dac):
    return F_MID - STEP * (code - 16) + KVCO * (vctrl - 0.6) + KTRK * (dac - 32)


def write(path, frequency=linear, extra=(), drop=()):
    rows = ["code vctrl dac f_hz amp_v idd_a"]
    points = [(code, v, 32) for code in range(32) for v in (0.25, 0.40, 0.80, 0.95)]
    points += [(16, v, 32) for v in (0.30, 0.35, 0.45, 0.60, 0.75, 0.85, 0.90)]
    points += [(16, 0.60, d) for d in (0, 8, 16, 24, 40, 48, 56, 63)]
    for code, vctrl, dac in points:
        if (code, vctrl, dac) in drop:
            continue
        rows.append(f"{code} {vctrl} {dac} {frequency(code, vctrl, dac):.6f} 0.9 4.1e-3")
    rows += list(extra)
    path.write_text("\n".join(rows) + "\n")
    return path


def test_linear_vco_gives_its_own_figures(tmp_path):
    result = vf.figures(vf.read_points(write(tmp_path / "p.txt")))
    assert result["f_low_ghz"] == pytest.approx((F_MID - STEP * 15 - KVCO * 0.35) / 1e9)
    assert result["f_high_ghz"] == pytest.approx((F_MID + STEP * 16 + KVCO * 0.35) / 1e9)
    span = KVCO * 0.70
    assert result["overlap_min_pct"] == pytest.approx(100 * (span - STEP) / span)
    assert result["dac_step_mhz"] == pytest.approx(0.6)
    assert result["kvco_040_mhz_per_v"] == pytest.approx(125)
    assert result["kvco_window_min_mhz_per_v"] == pytest.approx(125)
    assert result["window_ratio_min"] == pytest.approx(125e6 * 0.35 / STEP)
    assert result["current_ma"] == pytest.approx(4.1)


@pytest.mark.parametrize("narrow", [0, 30])
def test_least_overlap_is_found_at_either_end(tmp_path, narrow):
    def uneven(code, vctrl, dac):
        extra = 40e6 if code > narrow else 0.0
        return linear(code, vctrl, dac) - extra
    result = vf.figures(vf.read_points(write(tmp_path / "p.txt", uneven)))
    span = KVCO * 0.70
    assert result["overlap_min_pct"] == pytest.approx(100 * (span - STEP - 40e6) / span)


@pytest.mark.parametrize("steep", [(0, 8), (48, 56)])
def test_largest_dac_step_is_found_in_either_order(tmp_path, steep):
    def bent(code, vctrl, dac):
        bump = 8e6 if dac >= steep[1] else 0.0
        return linear(code, vctrl, dac) + bump
    result = vf.figures(vf.read_points(write(tmp_path / "p.txt", bent)))
    assert result["dac_step_mhz"] == pytest.approx(0.6 + 1.0)


def test_kvco_of_half_gain_is_half(tmp_path):
    half = lambda code, vctrl, dac: F_MID - STEP * (code - 16) + KVCO / 2 * (vctrl - 0.6)
    result = vf.figures(vf.read_points(write(tmp_path / "p.txt", half)))
    assert result["kvco_080_mhz_per_v"] == pytest.approx(62.5)


def test_frequency_falling_with_vctrl_fails(tmp_path):
    reversed_gain = lambda code, vctrl, dac: F_MID - STEP * (code - 16) - KVCO * (vctrl - 0.6)
    with pytest.raises(vf.PointsError):
        vf.figures(vf.read_points(write(tmp_path / "p.txt", reversed_gain)))


def test_bank_in_the_wrong_order_fails(tmp_path):
    rising_bank = lambda code, vctrl, dac: F_MID + STEP * (code - 16) + KVCO * (vctrl - 0.6)
    with pytest.raises(vf.PointsError):
        vf.figures(vf.read_points(write(tmp_path / "p.txt", rising_bank)))


def test_missing_point_fails(tmp_path):
    with pytest.raises(vf.PointsError):
        vf.figures(vf.read_points(write(tmp_path / "p.txt", drop={(7, 0.95, 32)})))


def test_missing_file_fails(tmp_path):
    with pytest.raises(vf.PointsError):
        vf.read_points(tmp_path / "absent.txt")


@pytest.mark.parametrize("line", ["3 0.4 32 nan 0.9 4e-3", "3 0.4 32 6.4e9 0.9", "3 0.4 32 six 0.9 4e-3",
                                  "3 0.4 32 0 0.9 4e-3"])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(vf.PointsError):
        vf.read_points(write(tmp_path / "p.txt", extra=[line]))


def test_main_reads_the_bench_folder(tmp_path, monkeypatch, capsys):
    write(tmp_path / "vco_points.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vf.main(["vco_figures.py", "vco_points.txt"]) == 0
    assert "f_low_ghz = " in capsys.readouterr().out
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "elsewhere"))
    assert vf.main(["vco_figures.py", "vco_points.txt"]) == 1
