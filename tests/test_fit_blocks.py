# ----------------------------------------------------------------------------
# test_fit_blocks.py    Helper, filter, window, divider and ampdet fits
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import fit_ampdet
import fit_deck
import fit_divider
import fit_filter
import fit_helper
import fit_window

CASES = Path(__file__).parent / "cases"


# ---------------------------------------------------------------- helper pump

@pytest.mark.parametrize("up, down", [((400e-6, 30e-12), (380e-6, 50e-12)), ((100e-6, 600e-12), (120e-6, 500e-12))])
def test_dead_zone_and_current_of_each_side(up, down):
    offsets = np.array([0, 0.7, -0.7, 1.2, -1.2, 1.8, -1.8]) * 1e-9
    charge = np.where(offsets > 0, up[0] * np.maximum(offsets - up[1], 0),
                      -down[0] * np.maximum(-offsets - down[1], 0))
    sides = fit_helper.dead_zone(offsets, charge)
    assert sides["up"]["current"] == pytest.approx(up[0], rel=1e-6)
    assert sides["up"]["dead_zone"] == pytest.approx(up[1], abs=1e-15)
    assert sides["down"]["current"] == pytest.approx(down[0], rel=1e-6)
    assert sides["down"]["dead_zone"] == pytest.approx(down[1], abs=1e-15)


def test_pump_of_wrong_sign_or_too_few_points_fails():
    offsets = np.array([0.4, -0.4, 0.8, -0.8]) * 1e-9
    with pytest.raises(fit_helper.HelperError):
        fit_helper.dead_zone(offsets, -1e-4 * offsets)
    with pytest.raises(fit_helper.HelperError):
        fit_helper.dead_zone(offsets[:3], 1e-4 * offsets[:3])


def test_pulse_widths_and_settling():
    time = np.linspace(0, 10e-9, 10001)
    signal = np.where((time > 2e-9) & (time < 2.4e-9), 1.2, 0.0)
    assert fit_helper.pulse_widths(time, signal, 0.6, 1e-9, 3e-9) == pytest.approx([0.4e-9], abs=2e-12)
    value = 1 - np.exp(-np.maximum(time - 1e-9, 0) / 1e-9)
    assert fit_helper.settle_time(time, value, 1e-9) == pytest.approx(np.log(10) * 1e-9, rel=0.01)


# ---------------------------------------------------------------- loop filter

def test_filter_components_from_impedance():
    f = fit_filter.FREQUENCIES
    z = 1 / fit_filter.admittance(f, 4.2e3, 90e-12, 4e-12)
    result = fit_filter.fit_rc(f, z)
    assert result["r_ohm"] == pytest.approx(4.2e3, rel=0.01)
    assert result["c1_f"] == pytest.approx(90e-12, rel=0.01)
    assert result["c2_f"] == pytest.approx(4e-12, rel=0.01)
    swapped = fit_filter.fit_rc(f, 1 / fit_filter.admittance(f, 2.1e3, 90e-12, 4e-12))
    assert swapped["r_ohm"] == pytest.approx(2.1e3, rel=0.01)


def test_impedance_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(fit_filter.FilterError):
        fit_filter.read_impedance(tmp_path / "none.txt")
    with pytest.raises(fit_filter.FilterError):
        fit_filter.read_impedance(CASES / "impedance_garbled.txt")


# ---------------------------------------------------------------- window comparators

def test_lag_and_delay_from_ramp_and_step():
    tau, delay = 100e-9, 15e-9
    step_log = np.log(0.25 / 0.05)
    assert fit_window.lag_from(tau + delay, tau * step_log + delay, step_log) == pytest.approx((tau, delay))
    with pytest.raises(fit_window.WindowError):
        fit_window.lag_from(tau + delay, tau + delay, 1.0)


def test_trip_reads_vctrl_at_each_switching():
    time = np.linspace(0, 1e-6, 10001)
    vctrl = 0.2 + 0.8 * time / 1e-6
    output = np.where(vctrl > 0.8, 1.2, 0.0)
    edges, values = fit_window.trip(time, vctrl, output, 0.6, rising=True)
    assert values == pytest.approx([0.8], abs=1e-3)


# ---------------------------------------------------------------- divider

def chain(delays, period=1 / 6.4e9, stop=8e-9, step=0.5e-12):
    """Tank sine and the three stage outputs of an ideal divide-by-32 with the given stage delays."""
    time = np.arange(0, stop, step)
    tank = np.sin(2 * np.pi * time / period)
    falls = np.arange(0.5, stop / period) * period
    half_edges = falls + delays[0]
    half = np.where(np.searchsorted(half_edges, time) % 2 == 1, 1.0, -1.0)
    quarter_edges = half_edges[1::2] + delays[1]
    quarter = np.where(np.searchsorted(quarter_edges, time) % 2 == 1, 1.0, -1.0)
    feedback_edges = quarter_edges[7::8] + delays[2]
    feedback = np.where((np.searchsorted(feedback_edges, time) % 2 == 1), 1.2, 0.0)
    return time, tank, half, quarter, feedback


def test_divider_delay_from_stage_delays():
    delays = (40e-12, 45e-12, 220e-12)
    modulo, total, stages = fit_divider.stage_delays(*chain(delays), 0.6)
    period = 1 / 6.4e9
    assert total == pytest.approx(sum(delays) + period / 2, abs=1e-12)
    assert fit_divider.whole(modulo, total) == pytest.approx(total, abs=1e-12)
    assert stages == pytest.approx(delays, abs=1e-12)


def test_whole_periods_follow_a_known_delay():
    period = 1 / 6.4e9
    assert fit_divider.whole(20e-12, 500e-12, period) == pytest.approx(20e-12 + 3 * period)
    assert fit_divider.whole(150e-12, 340e-12, period) == pytest.approx(150e-12 + period)


# ---------------------------------------------------------------- amplitude detector

TRIPS = {"ahi_rise_v": 0.6283, "ahi_fall_v": 0.6209, "alo_rise_v": 0.5754, "alo_fall_v": 0.5782}


def test_thresholds_are_the_mean_of_both_ramp_directions():
    result = fit_ampdet.trip_amplitudes(TRIPS)
    assert result["ahi_v"] == pytest.approx(0.6246) and result["alo_v"] == pytest.approx(0.5768)
    assert result["ahi_hysteresis_v"] == pytest.approx(0.0074) and result["alo_hysteresis_v"] == pytest.approx(0.0028)


@pytest.mark.parametrize("change", [
    {"ahi_rise_v": 0.6150},                           # ahi rises below its fall: swapped edges
    {"alo_rise_v": 0.5790, "alo_fall_v": 0.5750},     # alo clears below where it sets
    {"ahi_rise_v": 0.6600},                           # detector lagged the ramp by 39 mV
    {"ahi_rise_v": np.nan},                           # a failed measurement
    {"ahi_rise_v": 0.5700, "ahi_fall_v": 0.5690},     # ahi below alo
])
def test_trip_amplitudes_that_make_no_window_fail(change):
    with pytest.raises(fit_ampdet.AmpdetError):
        fit_ampdet.trip_amplitudes(TRIPS | change)


def test_missing_trip_fails():
    trips = dict(TRIPS)
    del trips["alo_fall_v"]
    with pytest.raises(fit_ampdet.AmpdetError):
        fit_ampdet.trip_amplitudes(trips)


def ramp_and_output(threshold_up=0.628, threshold_down=0.621):
    """Amplitude up from 0.610 to 0.640 and back, and an output that rises and falls at the given amplitudes."""
    time = np.linspace(0, 300e-9, 3001)
    amplitude = np.where(time < 150e-9, 0.610 + 0.2e6 * time, 0.640 - 0.2e6 * (time - 150e-9))
    high = np.where(time < 150e-9, amplitude > threshold_up, amplitude > threshold_down)
    return time, amplitude, np.where(high, 1.2, 0.0)


def test_trip_reads_the_amplitude_at_each_edge():
    time, amplitude, output = ramp_and_output()
    assert fit_ampdet.trip(time, amplitude, output, 0.6, 0.0, "rise") == pytest.approx(0.628, abs=1e-4)
    assert fit_ampdet.trip(time, amplitude, output, 0.6, 150e-9, "fall") == pytest.approx(0.621, abs=1e-4)


def test_trip_takes_the_first_edge_after_its_start():
    time, amplitude, output = ramp_and_output()
    doubled = np.concatenate([output, output])
    later = np.concatenate([time, time + 300e-9])
    swept = np.concatenate([amplitude, amplitude + 0.01])
    assert fit_ampdet.trip(later, swept, doubled, 0.6, 300e-9, "rise") == pytest.approx(0.638, abs=1e-4)
    assert fit_ampdet.trip(later, swept, doubled, 0.6, 0.0, "rise") == pytest.approx(0.628, abs=1e-4)


@pytest.mark.parametrize("start, edge", [(0.0, "fall"), (200e-9, "rise"), (290e-9, "fall")])
def test_missing_edge_fails(start, edge):
    time, amplitude, output = ramp_and_output()
    if edge == "fall" and start == 0.0:
        output = np.where(time < 150e-9, output, 1.2)
    with pytest.raises(fit_ampdet.AmpdetError):
        fit_ampdet.trip(time, amplitude, output, 0.6, start, edge)


def test_drive_is_taken_out_with_its_continuation_lines():
    circuit = "vdd vdd 0 1.2\nvamp amp 0 pwl(0 0.6\n+ 100n 0.6 110n 0.61)\nbtp sp 0 v = v(amp)\n+ * 1\n"
    kept = fit_ampdet.without_drive(circuit)
    assert "vamp" not in kept and "110n" not in kept
    assert "vdd vdd 0 1.2" in kept and "btp sp 0 v = v(amp)\n+ * 1" in kept
    with pytest.raises(fit_ampdet.AmpdetError):
        fit_ampdet.without_drive("vdd vdd 0 1.2\nvamps amp 0 0.6\n")


def test_fit_deck_drives_the_amplitude_by_its_rate(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp 27\n")
    netlist.write_text(".subckt ampdet vdd vss tkp tkn en ahi alo\n.ends\n")
    corner = fit_deck.Corner("typ", header, netlist, tmp_path, 1.2, 27.0, cells=tmp_path / "kit.spice")
    deck = fit_ampdet.ampdet_deck(corner)
    assert "\nvamp " not in deck and "\niamp    0      amp    dc 0" in deck
    assert ".ic v(amp)=0.6" in deck and "method=trap" in deck and "xdut" in deck


def test_fit_deck_takes_the_block_circuit_alone():
    text = fit_ampdet.BLOCK_DECK.read_text()
    circuit = fit_ampdet.block_circuit(text)
    assert "xdut" in circuit and "ampdet" in circuit
    assert ".include" not in circuit and ".control" not in circuit and "cornerHBT" not in circuit
    with pytest.raises(fit_ampdet.AmpdetError):
        fit_ampdet.block_circuit(text.replace(fit_ampdet.CIRCUIT_FROM, "* supplies"))


def test_netlist_without_the_detector_fails(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp 27\n")
    netlist.write_text(".subckt vco vdd vss tkp tkn\n.ends\n")
    corner = fit_deck.Corner("typ", header, netlist, tmp_path, 1.2, 27.0, cells=tmp_path / "kit.spice")
    with pytest.raises(fit_ampdet.AmpdetError):
        fit_ampdet.fit_ampdet(corner)
