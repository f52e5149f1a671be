# ----------------------------------------------------------------------------
# test_check_figures.py    Bounds on testbench figures
# ----------------------------------------------------------------------------
import check_figures as cf

LOG = "noise line\nc1_residual_mv_low = 3.2\nc1_residual_mv_high = 4.9\npreset_v = 0.61\n"


def test_bounds_that_hold_pass():
    assert cf.check(LOG, ["c1_residual_mv_low<=5", "c1_residual_mv_high<=5", "preset_v>=0.5"]) == []


def test_each_side_of_a_bound_is_judged():
    assert cf.check(LOG, ["c1_residual_mv_high<=2.5"])
    assert cf.check(LOG, ["c1_residual_mv_low>=6.4"])


def test_missing_or_garbled_figure_fails():
    assert cf.check(LOG, ["c1_residual_mv_mid<=5"])
    assert cf.check("c1_residual_mv_low = nan\n", ["c1_residual_mv_low<=5"])
    assert cf.check("c1_residual_mv_low = x3\n", ["c1_residual_mv_low<=5"])
    assert cf.check(LOG, ["c1_residual_mv_low<5"])


def test_missing_log_fails(tmp_path):
    assert cf.main(["check_figures.py", str(tmp_path / "run.log"), "a<=1"]) == 1
