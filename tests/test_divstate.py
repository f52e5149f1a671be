# ----------------------------------------------------------------------------
# test_divstate.py    Divider state presets
# ----------------------------------------------------------------------------
import pytest

import divstate

VDD = 1.2


def test_count_21_sets_each_stage():
    nodes = divstate.preset(21, VDD, 0.69, 0.0)
    # 21 = 1 + 4 + 16
    assert nodes["xpll.div2p"] == pytest.approx(1.2) and nodes["xpll.div2n"] == pytest.approx(0.8)
    assert nodes["xpll.div4p"] == pytest.approx(0.8)
    assert [nodes[f"xpll.xdiv8.q{stage}"] for stage in (1, 2, 3)] == pytest.approx([0.0, 1.2, 0.0])
    assert nodes["xpll.xdiv2b.mp"] == pytest.approx(1.2)


def test_master_of_first_stage_follows_the_tank_sign():
    high = divstate.preset(0, VDD, 0.69, 0.6)
    low = divstate.preset(0, VDD, 0.69, -0.6)
    assert high["xpll.xdiv2a.mp"] == pytest.approx(1.2)
    assert low["xpll.xdiv2a.mp"] == pytest.approx(0.8)
    assert high["xpll.xdiv2a.clkp"] - high["xpll.xdiv2a.clkn"] == pytest.approx(0.456)


def test_tspc_dynamic_nodes():
    nodes = divstate.preset(2 + 4, VDD, 0.69, 0.0)
    assert nodes["xpll.xdiv8.lat1"] == pytest.approx(1.2)
    assert nodes["xpll.xdiv8.pre1"] == pytest.approx(1.2)
    assert nodes["xpll.xdiv8.lat2"] == pytest.approx(0.0)
    assert nodes["xpll.xdiv8.pre2"] == pytest.approx(1.2)
    assert nodes["xpll.xdiv8.pre3"] == pytest.approx(0.0)


@pytest.mark.parametrize("count", [-1, 32, 2.5])
def test_count_outside_range_fails(count):
    with pytest.raises(ValueError):
        divstate.preset(count, VDD, 0.69, 0.0)
