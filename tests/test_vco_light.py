# ----------------------------------------------------------------------------
# test_vco_light.py    Load admittance and deck of the VCO-alone circuit
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import vco_light as vl
from test_vco_figures import HEADER, write_raw
from vco_figures import PointsError, read_schedule

F0 = 6.2e9
STEP = 1 / (F0 * 50)


def node_and_current(capacitance, conductance, stop=4e-9, swing=0.35, bias=0.55, sign=+1):
    time = np.arange(0.0, stop, STEP)
    phase = 2 * np.pi * F0 * time + 0.4
    node = bias + swing * np.sin(phase)
    current = sign * (capacitance * swing * 2 * np.pi * F0 * np.cos(phase) + conductance * (node - bias))
    return time, node, current


def test_fundamental_admittance_gives_capacitance_and_conductance():
    time, node, current = node_and_current(70e-15, 0.14e-3)
    c, g = vl.fundamental_admittance(time, 2 * (node - 0.55), node, current, 0.5e-9, 3.5e-9)
    assert c == pytest.approx(70e-15, rel=0.01)
    assert g == pytest.approx(0.14e-3, rel=0.01)


def test_half_the_load_reads_half():
    time, node, current = node_and_current(35e-15, 0.07e-3)
    c, g = vl.fundamental_admittance(time, 2 * (node - 0.55), node, current, 0.5e-9, 3.5e-9)
    assert c == pytest.approx(35e-15, rel=0.01)
    assert g == pytest.approx(0.07e-3, rel=0.01)


def test_current_of_the_wrong_sign_is_refused():
    time, node, current = node_and_current(70e-15, 0.14e-3, sign=-1)
    c, g = vl.fundamental_admittance(time, 2 * (node - 0.55), node, current, 0.5e-9, 3.5e-9)
    assert c < 0 and g < 0
    with pytest.raises(PointsError, match="capacitance"):
        vl.loads({"cp": c, "cn": 70e-15, "gp": 0.14e-3, "gn": 0.14e-3, "vbn": 0.7})


def test_reading_without_two_cycles_fails():
    time, node, current = node_and_current(70e-15, 0.14e-3)
    with pytest.raises(PointsError, match="cycles"):
        vl.fundamental_admittance(time, 2 * (node - 0.55), node, current, 0.5e-9, 0.6e-9)


def write_hold(path, capacitance, conductance):
    time, node, current = node_and_current(capacitance, conductance)
    tank = 2 * (node - 0.55)
    write_raw(path, time, tank, np.full(time.size, -7e-3),
              {"i(vldp)": current, "i(vldn)": -current})


def test_loads_are_the_mean_of_the_holds_in_either_order(tmp_path):
    (tmp_path / "s.txt").write_text(HEADER + "hold ha 0 0.95 32 8 5E-10 3.5E-09 3 4\n"
                                             "hold hb 31 0.25 32 8 5E-10 3.5E-09 3 4\n")
    readings = read_schedule(tmp_path / "s.txt")
    write_hold(tmp_path / "ha", 60e-15, 0.10e-3)
    write_hold(tmp_path / "hb", 80e-15, 0.20e-3)
    first = vl.measured_loads(readings, tmp_path)
    write_hold(tmp_path / "ha", 80e-15, 0.20e-3)
    write_hold(tmp_path / "hb", 60e-15, 0.10e-3)
    second = vl.measured_loads(readings, tmp_path)
    for values in (first, second):
        assert values["cp"] == pytest.approx(70e-15, rel=0.01)
        assert values["cn"] == pytest.approx(70e-15, rel=0.01)
        assert values["gp"] == pytest.approx(0.15e-3, rel=0.01)
        assert values["gn"] == pytest.approx(0.15e-3, rel=0.01)


def test_hold_without_load_currents_fails(tmp_path):
    (tmp_path / "s.txt").write_text(HEADER + "hold ha 0 0.95 32 8 5E-10 3.5E-09 3 4\n"
                                             "hold hb 31 0.25 32 8 5E-10 3.5E-09 3 4\n")
    time, node, current = node_and_current(70e-15, 0.1e-3)
    for name in ("ha", "hb"):
        write_raw(tmp_path / name, time, 2 * (node - 0.55), current)
    with pytest.raises(PointsError, match="i\\(vldp\\)"):
        vl.measured_loads(read_schedule(tmp_path / "s.txt"), tmp_path)


def test_one_hold_is_not_enough(tmp_path):
    (tmp_path / "s.txt").write_text(HEADER + "hold ha 0 0.95 32 8 5E-10 3.5E-09 3 4\n")
    with pytest.raises(PointsError, match="two needed"):
        vl.measured_loads(read_schedule(tmp_path / "s.txt"), tmp_path)


def test_deck_takes_the_corner_from_the_one_bench_deck(tmp_path):
    (tmp_path / "run.sp").write_text("* corner\n.lib models.lib mos_ss\n.temp 110\n.include cells.spice\n"
                                     ".options method=trap\nvsup vdd 0 1\n")
    head = vl.header(tmp_path, ("vco_light.sp", "vco_dac.sp"))
    assert head == ".lib models.lib mos_ss\n.temp 110\n.include cells.spice\n"
    text = vl.deck(head, vl.loads({"cp": 70e-15, "cn": 72e-15, "gp": 0.1e-3, "gn": 0.2e-3, "vbn": 0.74}))
    assert "cldp    tkp     0       7e-14" in text
    assert "rld     tkp     tkn     15000" in text
    assert "vbias   vbn     0       0.74" in text
    (tmp_path / "other.sp").write_text("* other\n.include cells.spice\n")
    with pytest.raises(PointsError, match="2 decks"):
        vl.header(tmp_path, ("vco_light.sp", "vco_dac.sp"))


def test_written_decks_do_not_count_as_the_bench_deck(tmp_path):
    (tmp_path / "run.sp").write_text("* corner\n.lib models.lib mos_ff\n.include cells.spice\n")
    for name in ("vco_light.sp", "vco_dac.sp"):
        (tmp_path / name).write_text("* written\n.lib models.lib mos_tt\n.include cells.spice\n")
    head = vl.header(tmp_path, ("vco_light.sp", "vco_dac.sp"))
    assert "mos_ff" in head and "mos_tt" not in head


def test_dac_deck_holds_the_dac_at_the_mid_code_and_no_vco(tmp_path):
    text = vl.dac_deck(".temp 110\n.include cells.spice\n")
    lines = text.splitlines()
    assert lines[1] == ".temp 110"
    sources = {line.split()[0]: line.split()[3] for line in lines if line.startswith("vd")}
    assert sources == {"vd5": "{vdd}", "vd4": "0", "vd3": "0", "vd2": "0", "vd1": "0", "vd0": "0"}
    assert any(line.startswith("xdac") and line.split()[-1] == "dac" for line in lines)
    assert not any(line.startswith(("xvco", "xsspd", "xbias")) for line in lines)


def test_deck_without_cells_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* corner\n.temp 110\n")
    with pytest.raises(PointsError, match="0 decks"):
        vl.header(tmp_path, ("vco_light.sp", "vco_dac.sp"))


def test_main_without_a_schedule_fails(tmp_path):
    assert vl.main(["vco_light.py", str(tmp_path / "absent.txt"), str(tmp_path / "vco_light.sp")]) == 1
    assert not (tmp_path / "vco_light.sp").exists()
    assert not (tmp_path / "vco_dac.sp").exists()
