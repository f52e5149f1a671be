# ----------------------------------------------------------------------------
# test_plant_file.py    Plant parameter files written and read back
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import plant_file

CASES = Path(__file__).parent / "cases"


def complete():
    grid = np.linspace(0.2, 1.0, 9)
    return {
        "temp_c": 27.0, "fref_hz": 200e6, "duty": 0.5, "r_ohm": 4.2e3, "c1_f": 90e-12, "c2_f": 4e-12,
        "pre_v": 0.6, "vlo_v": 0.4, "vhi_v": 0.8, "win_tau_s": 1.2e-7, "amp_ref": 8, "ahi_v": 0.624,
        "alo_v": 0.576, "isamp_amp_v": 0.6, "tsample_s": 45e-12, "tp_s": 2.3e-9, "far_s": 25e-12,
        "div_delay_s": 0.36e-9, "pfd_min_s": 0.37e-9, "isearch_a": 4.4e-4, "dz_search_s": 0.0,
        "itrack_a": 1.0e-4, "dz_track_s": 0.6e-9, "vco_start_s": 0.2e-6, "det_settle_s": 0.1e-6,
        "vgrid_v": grid, "f_hz": np.array([6.6e9 - 20e6 * band + 120e6 * grid for band in range(32)]),
        "fdac_hz": np.full(32, 0.75e6), "famp_hz": np.full(32, -0.2e6), "amp_v": np.linspace(0.4, 0.8, 16),
        "isamp_t_s": np.linspace(-78.125e-12, 78.125e-12, 9), "isamp_a": 8e-6 * np.sin(np.linspace(-np.pi, np.pi, 9)),
    }


def test_round_trip_keeps_every_value(tmp_path):
    params = complete()
    back = plant_file.read(plant_file.write(tmp_path / "p.txt", params, ["a comment"]))
    for name, value in params.items():
        assert np.asarray(back[name]) == pytest.approx(np.asarray(value), rel=1e-15)
    assert back["amp_ref"] == 8 and isinstance(back["amp_ref"], int)


@pytest.mark.parametrize("name", ["far_s", "f_hz", "isamp_a", "vco_start_s", "det_settle_s"])
def test_missing_parameter_is_not_written(tmp_path, name):
    params = complete()
    del params[name]
    with pytest.raises(plant_file.ParameterError):
        plant_file.write(tmp_path / "p.txt", params)
    assert not (tmp_path / "p.txt").exists()


@pytest.mark.parametrize("change", [
    {"vhi_v": 0.3}, {"r_ohm": -1.0}, {"tp_s": float("nan")}, {"amp_ref": 16}, {"duty": 0.9}, {"det_settle_s": -1e-9},
    {"vgrid_v": np.linspace(0.3, 1.0, 9)}, {"isamp_t_s": np.linspace(1e-12, -1e-12, 9)},
])
def test_values_the_plant_would_refuse_are_refused(tmp_path, change):
    params = complete() | change
    with pytest.raises(plant_file.ParameterError):
        plant_file.write(tmp_path / "p.txt", params)


@pytest.mark.parametrize("case", ["params_garbled.txt", "params_unknown.txt", "params_repeated.txt",
                                  "params_missing.txt"])
def test_garbled_files_fail(case):
    with pytest.raises(plant_file.ParameterError):
        plant_file.read(CASES / case)


def test_missing_file_fails(tmp_path):
    with pytest.raises(plant_file.ParameterError):
        plant_file.read(tmp_path / "none.txt")


def test_shift_moves_only_the_table():
    params = complete()
    moved = plant_file.shifted(params, 12e6, temp_c=28.0)
    assert moved["f_hz"] - params["f_hz"] == pytest.approx(np.full(params["f_hz"].shape, 12e6))
    assert moved["temp_c"] == 28.0 and params["temp_c"] == 27.0
    assert moved["fdac_hz"] is params["fdac_hz"]
