# ----------------------------------------------------------------------------
# test_loop_split.py    Settling deck, oscillator fit and handover
# ----------------------------------------------------------------------------
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import lockmeter
import loop_split as ls
import model_compare

ROOT = Path(__file__).resolve().parent.parent
T_VCO = ls.VCO_PERIOD
OSC = {"f0": 6.4e9, "v0": 0.6, "kvco": 1.1e8, "cm": 0.58, "amp": 0.31, "phase0": 0.25, "count": 7.4, "high": 1.2}


# ---------------------------------------------------------------- settling deck

def test_settling_top_drops_the_oscillator_path_and_keeps_the_loop():
    text = ls.settle_top((ROOT / "circuits" / "coatrap.sp").read_text(), OSC)
    heads = [line.split()[0].lower() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    for name in ls.REPLACED:
        assert name not in heads
    for name in ("xsspd", "xlpf", "xpfd", "xdzcp", "xvwin", "xdac", "xbias", "xosc"):
        assert name in heads
    assert ".subckt coatrap_settle vdd vss ref outp outn" in text
    assert "+       f0=6.4e+09 v0=0.6 kvco=110000000 cm=0.58 amp=0.31 phase0=0.25 count=7.4 high=1.2" in text
    assert text.rstrip().endswith(".ends coatrap_settle")


def test_continuation_lines_go_with_their_instance():
    text = """.subckt coatrap vdd vss
xvco vdd vss tkp tkn
+ vctrl vtrk vco
xsspd vdd vss ref tkp
+ tkn sspd
""" + "\n".join(f"{name} a b c" for name in ls.REPLACED if name != "xvco") + "\n.ends coatrap\n"
    result = ls.settle_top(text, OSC)
    assert "vctrl vtrk vco" not in result
    assert "+ tkn sspd" in result


def test_a_top_level_without_a_replaced_block_or_of_another_name_fails():
    text = (ROOT / "circuits" / "coatrap.sp").read_text()
    with pytest.raises(ls.SplitError, match="xdiv8"):
        ls.settle_top("\n".join(line for line in text.splitlines() if not line.startswith("xdiv8")), OSC)
    with pytest.raises(ls.SplitError):
        ls.settle_top(text.replace(".subckt coatrap", ".subckt other"), OSC)


@pytest.mark.parametrize("name, value", [("kvco", None), ("count", np.nan), ("phase0", np.inf)])
def test_missing_or_non_finite_oscillator_parameters_fail(name, value):
    osc = dict(OSC)
    if value is None:
        del osc[name]
    else:
        osc[name] = value
    with pytest.raises(ls.SplitError, match=name):
        ls.osc_parameters(osc)


# ---------------------------------------------------------------- oscillator fit

def tank_record(frequency=6.41e9, phase=0.3, cm=0.55, amp=0.28, count=5.25, stop=12e-9):
    """Tank and feedback edges of a fitted oscillator with known parameters; phase is the tank's cycle count
    at t = 0, and the feedback edge rises where the count less count passes a multiple of 32."""
    time = np.arange(0, stop, T_VCO / 50)
    cycles = frequency * time + phase
    swing = amp * np.sin(2 * np.pi * cycles)
    rising = (np.arange(1, int(cycles[-1])) - phase) / frequency
    multiples = np.arange(1, int((cycles[-1] - count) / 32) + 1) * 32
    fbk = (multiples + count - phase) / frequency
    return time, cm + swing, cm - swing, rising, fbk


def test_oscillator_fit_gives_amplitude_phase_and_count():
    frequency, phase, count = 6.41e9, 0.3, 5.25
    time, tkp, tkn, rising, fbk = tank_record(frequency, phase, count=count)
    anchor = 6.2e-9
    osc = ls.fit_oscillator(time, tkp, tkn, rising, fbk, anchor, frequency, 2.5e-9)
    assert osc["cm"] == pytest.approx(0.55, abs=1e-4)
    assert osc["amp"] == pytest.approx(0.28, rel=1e-3)

    # Its own tank puts a rising crossing at the one nearest the anchor
    nearest = rising[np.argmin(np.abs(rising - anchor))]
    assert (frequency * nearest + osc["phase0"]) % 1.0 == pytest.approx(0.0, abs=1e-6)

    # and its feedback edge where the record's was
    cycles_at_edge = frequency * fbk[-1] + osc["phase0"]
    assert (cycles_at_edge - osc["count"]) % 32 == pytest.approx(0.0, abs=1e-6)


def test_a_later_feedback_edge_moves_the_count_by_its_delay():
    frequency = 6.4e9
    early = ls.fit_oscillator(*tank_record(frequency, count=5.0), 6e-9, frequency, 2.5e-9)
    late = ls.fit_oscillator(*tank_record(frequency, count=5.5), 6e-9, frequency, 2.5e-9)
    assert late["count"] - early["count"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("case", ["no_fbk", "flat", "short", "unequal", "frequency"])
def test_garbled_open_loop_records_fail(case):
    time, tkp, tkn, rising, fbk = tank_record()
    frequency = 6.4e9
    if case == "no_fbk":
        fbk = fbk[:0]
    elif case == "flat":
        tkp = tkn.copy()
    elif case == "short":
        time, tkp, tkn = time[:3], tkp[:3], tkn[:3]
    elif case == "unequal":
        tkp = tkp[:-5]
    else:
        frequency = -1.0
    with pytest.raises(ls.SplitError):
        ls.fit_oscillator(time, tkp, tkn, rising, fbk, 6e-9, frequency, 2.5e-9)


def test_crossing_index_interpolates_and_refuses_times_outside():
    rising = np.array([1.0, 2.0, 4.0])
    assert ls.crossing_index(rising, [1.5, 3.0]) == pytest.approx([0.5, 1.5])
    with pytest.raises(ls.SplitError):
        ls.crossing_index(rising, [4.5])
    with pytest.raises(ls.SplitError):
        ls.crossing_index(rising[::-1], [2.0])


# ---------------------------------------------------------------- handover

def test_handover_point_is_the_lead_before_the_last_edge():
    edges = 6e-9 + 5e-9 * np.arange(100)
    assert ls.handover_point(edges, 8e-9, 400e-9) == pytest.approx(edges[78] - 8e-9)
    assert ls.handover_point(edges, 8e-9, edges[-1]) == pytest.approx(edges[-1] - 8e-9)
    with pytest.raises(ls.SplitError):
        ls.handover_point(edges, 0.0, 400e-9)
    with pytest.raises(ls.SplitError):
        ls.handover_point(edges, 8e-9, 5e-9)


def error_at(reference, crossing_phase, frequency):
    """Phase error at a reference edge of a tank whose rising crossings lie at (k - crossing_phase) / f."""
    k = np.round(frequency * reference + crossing_phase)
    return (k - crossing_phase) / frequency - reference


@pytest.mark.parametrize("start_error, final_error", [(40e-12, -20e-12), (-30e-12, 25e-12), (60e-12, 70e-12)])
@pytest.mark.parametrize("step", [0.0, 2e6, -3e6])
def test_transistor_reference_meets_the_settled_phase_and_feedback_edge(start_error, final_error, step):
    frequency, ref_delay = 6.4e9, 9.3e-9

    # A tank whose crossing lies start_error after the settling run's first edge, at the start frequency
    phase = -frequency * (ref_delay + start_error)
    start_fbk, final_fbk = 30e-12, -12e-12

    delay = ls.handover_delay(ref_delay, start_error, final_error, start_fbk, final_fbk, step, frequency)

    # The transistor tank runs step faster from t = 0; its feedback edge keeps its place in the count
    faster = frequency + step
    assert error_at(delay, phase, faster) == pytest.approx(final_error, abs=0.1e-12)
    fbk_time = ref_delay + start_fbk - step / frequency * ref_delay
    fbk_error = fbk_time - delay
    fbk_error = (fbk_error + 2.5e-9) % 5e-9 - 2.5e-9
    assert fbk_error == pytest.approx(final_fbk, abs=T_VCO / 2)
    assert delay >= ref_delay - T_VCO / 2


def test_handover_from_a_missing_state_fails():
    with pytest.raises(ls.SplitError):
        ls.handover_delay(9e-9, np.nan, 0.0, 0.0, 0.0, 0.0, 6.4e9)
    with pytest.raises(ls.SplitError):
        ls.handover_delay(9e-9, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0)


# ---------------------------------------------------------------- lock point of the model

@pytest.mark.parametrize("tsample, zero, expected", [(168e-12, -180e-12, -12e-12), (230e-12, 25e-12, 98.75e-12 - T_VCO),
                                                      (100e-12, -30e-12, 70e-12)])
def test_model_lock_error_is_folded_sampling_instant_plus_zero(tsample, zero, expected):
    result = SimpleNamespace(sampler={"tsample_s": tsample, "zero_s": zero})
    assert model_compare.lock_error(result) == pytest.approx(expected, abs=1e-15)
    assert abs(model_compare.lock_error(result)) <= lockmeter.VCO_PERIOD / 2


def test_model_lock_error_without_a_sampler_fit_fails():
    with pytest.raises(KeyError):
        model_compare.lock_error(SimpleNamespace(sampler={"tsample_s": 1e-10}))


# ---------------------------------------------------------------- handover from a settling record

def settling_record(ref_delay, frequency=6.4e9, before=-0.2, after=0.1, count=3.3, vctrl=(0.60, 0.602), stop=200e-9):
    """A settling run whose tank phase moves from before to after cycles between 60 and 100 ns and whose
    vctrl steps at the same time; the feedback edge rises where the count less count passes a multiple of
    32."""
    time = np.arange(0, stop, T_VCO / 50)
    share = np.clip((time - 60e-9) / 40e-9, 0, 1)
    cycles = frequency * time + before + (after - before) * share * share * (3 - 2 * share)
    tank = 0.3 * np.sin(2 * np.pi * cycles)
    since = time - ref_delay
    phase = since % 5e-9
    ref = np.where(since >= 0, 1.2 * np.clip(np.minimum(phase, 2.53e-9 - phase) / 30e-12, 0, 1), 0.0)
    fbk = 1.2 * (0.5 + 0.5 * np.tanh(50 * np.sin(2 * np.pi * (cycles - count) / 32)))
    control = vctrl[0] + (vctrl[1] - vctrl[0]) * share
    zero = np.zeros_like(time)
    return {"time": time, "v(xpll.tkp)": 0.6 + tank / 2, "v(xpll.tkn)": 0.6 - tank / 2, "v(ref)": ref,
            "v(xpll.fbk)": fbk, "v(xpll.vctrl)": control, "v(xpll.xlpf.c1top)": control - 1e-3, "v(act)": zero,
            "v(far)": zero}


@pytest.mark.parametrize("gain", [0.0, 150e6])
def test_transistor_start_reproduces_the_settled_phase_from_a_record(gain):
    import loop_bench

    frequency, ref_delay = 6.4e9, 9.3e-9
    env = {"vdd": 1.2}
    vectors = settling_record(ref_delay)
    state = loop_bench.lock_figures(env, vectors)
    assert state["locked"] == 1
    start = {"ref_delay": ref_delay, "vctrl": 0.60}
    handed, figures = loop_bench.handover(env, start, vectors, state, gain)
    assert handed["vctrl"] == pytest.approx(0.602, abs=1e-6)
    assert handed["c1"] == pytest.approx(0.601, abs=1e-6)
    assert figures["handover_ns"] * 1e-9 == pytest.approx(state["edges"][-1] - handed["ref_delay"], abs=1e-12)

    # A transistor tank that starts as the settling run did but runs at the settled vctrl; the reference
    # reads its edge mid-ramp, 15 ps after its delay
    faster = frequency + gain * 0.002
    delay = handed["ref_delay"] + 15e-12
    error = error_at(delay, -0.2, faster)
    assert error == pytest.approx(ls.around(state["errors"][-16:].mean()), abs=0.2e-12)
    settled_fbk = figures["settle_run_final_fbk_ps"] * 1e-12
    fbk_time = (np.ceil((faster * delay - 0.2 - 3.3) / 32) * 32 + 3.3 + 0.2) / faster
    assert ((fbk_time - delay + 2.5e-9) % 5e-9 - 2.5e-9) == pytest.approx(settled_fbk, abs=T_VCO / 2)


def test_handover_without_feedback_edges_fails():
    import loop_bench

    env = {"vdd": 1.2}
    vectors = settling_record(9.3e-9)
    state = loop_bench.lock_figures(env, vectors)
    vectors["v(xpll.fbk)"] = np.zeros_like(vectors["time"])
    with pytest.raises(lockmeter.MeasureError):
        loop_bench.handover(env, {"ref_delay": 9.3e-9, "vctrl": 0.6}, vectors, state, 1e8)
