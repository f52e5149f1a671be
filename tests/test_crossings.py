# ----------------------------------------------------------------------------
# test_crossings.py    Corner crossings runner
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings  # noqa: E402

LIMITS = {"bandwidth_mhz": (3.0, 6.0), "peaking_db": (None, 1.5)}


def test_judge_passes_figures_inside():
    assert crossings.judge({"bandwidth_mhz": 4.5, "peaking_db": 1.0}, LIMITS) == []


@pytest.mark.parametrize("figures, miss", [
    ({"bandwidth_mhz": 2.9, "peaking_db": 1.0}, "bandwidth_mhz = 2.9"),
    ({"bandwidth_mhz": 6.1, "peaking_db": 1.0}, "bandwidth_mhz = 6.1"),
    ({"bandwidth_mhz": 4.0, "peaking_db": 1.6}, "peaking_db = 1.6"),
    ({"bandwidth_mhz": 4.0}, "peaking_db missing"),
    ({"bandwidth_mhz": math.nan, "peaking_db": 1.0}, "bandwidth_mhz = nan"),
])
def test_judge_reports_each_miss(figures, miss):
    assert crossings.judge(figures, LIMITS) == [miss]


def test_model_limits_read_from_the_specification():
    limits = crossings.model_limits()
    assert limits["bandwidth_mhz"] == (3, 6)
    assert limits["peaking_db"] == (None, 1.5)
    assert limits["lock_time_us"] == (None, 20)


def test_header_sets_each_crossing():
    text = crossings.header("fast_wcs")
    assert "mos_ff" in text and "res_wcs" in text and "cap_wcs" in text
    assert ".temp 110" in text and ".param vdd=1.14" in text and ".param coil_q=10" in text
    assert "mos_ss" in crossings.header("slow_bcs") and "res_bcs" in crossings.header("slow_bcs")


def test_missing_cell_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.netlist(["nokit_cell"])


def test_unknown_crossing_fails():
    assert crossings.main(["nokit"]) == 2


def test_table_keeps_errors_and_numbers():
    results = {"slow_cold": {"bias": {"vbn": 0.7}}, "fast_hot": {"bias": {"error": "exit 1"}}}
    text = crossings.table(results, ["slow_cold", "fast_hot"])
    assert "| bias | vbn | 0.7 |  |" in text and "exit 1" in text
