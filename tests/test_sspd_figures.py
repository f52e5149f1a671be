# ----------------------------------------------------------------------------
# test_sspd_figures.py    Figure arithmetic of the sampler testbench
# ----------------------------------------------------------------------------
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "blocks" / "sspd.sp"
NCYC = 54
TCYCLE = 5e-9
WVCO = 2 * math.pi * 6.4e9
LAG = range(17, 24)
LEAD = range(10, 17)

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def figure_code():
    text = DECK.read_text()
    start = text.index("* ---------------------------------------------------------------- figures")
    return text[start:text.index(".endc", start)]


def cycles(kd=6e-6, zero=-35e-12, slope=9e-3 / 1e-12, far_pos=23e-12, far_neg=-21e-12):
    """Per-cycle inputs with a known answer: a linear pump current and held error,
    and summing-node differences that cross zero at the given thresholds."""
    err = [zero + 3e-12 * ((k % 7) - 3) for k in range(NCYC)]
    for k in LEAD:
        err[k] = zero - 32e-12 + 3e-12 * (k - LEAD[0])
    for k in LAG:
        err[k] = zero + 14e-12 + 3e-12 * (k - LAG[0])
    iavg = [kd * WVCO * (e - zero) for e in err]
    held = [slope * (e - zero) for e in err]
    lagm = [1e-3 * (e - zero - far_pos) / 1e-12 for e in err]
    leadm = [1e-3 * (zero + far_neg - e) / 1e-12 for e in err]
    farq = [1 if (a > 0 or b > 0) else 0 for a, b in zip(lagm, leadm)]
    return dict(err=err, charge=[i * TCYCLE for i in iavg], held=held, lagm=lagm, leadm=leadm,
                farq=farq, tpump=[2.5e-9] * NCYC)


def run(tmp_path, vectors, drop=None):
    lines = ["sspd figure arithmetic", "vone one 0 1", "rone one 0 1k", ".control", "set num_threads=1", "op",
             "let vddv = 1.2",
             f"let tcycle = {TCYCLE}", "let wvco = 2*pi*6.4e9", 'set rlpfs = "4200"',
             "let isup = -1e-3", "let apk = 0.6", "let amn = -0.6"]
    for name, values in vectors.items():
        if name == drop:
            continue
        lines.append(f"let {name} = vector({NCYC})")
        lines += [f"let {name}[{k}] = {v!r}" for k, v in enumerate(values)]
    deck = tmp_path / "figures.sp"
    deck.write_text("\n".join(lines) + "\n" + figure_code() + ".endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    text = out.stdout + out.stderr
    failed = out.returncode != 0 or re.search(r"^\s*(Error|ERROR)", text, re.M) is not None
    return failed, {m[0]: float(m[1]) for m in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_known_answer(tmp_path):
    failed, fig = run(tmp_path, cycles())
    assert not failed
    assert fig["kd_ua_per_rad"] == pytest.approx(6.0, rel=1e-5)
    assert fig["kd_lo_ua_per_rad"] == pytest.approx(6.0, rel=1e-5)
    assert fig["kd_r_mv_per_rad"] == pytest.approx(6.0 * 4.2, rel=1e-5)
    assert fig["offset_ps"] == pytest.approx(-35.0, abs=1e-4)
    assert fig["held_slope_mv_per_ps"] == pytest.approx(9.0, rel=1e-5)
    # Gm = (6 uA/rad * wvco) * Tref / Tp / (9 mV/ps), times R = 4200
    gm = 6e-6 * WVCO * TCYCLE / 2.5e-9 / 9e9
    assert fig["gm_r"] == pytest.approx(gm * 4200, rel=1e-5)
    assert fig["far_threshold_pos_ps"] == pytest.approx(23.0, abs=1e-4)
    assert fig["far_threshold_neg_ps"] == pytest.approx(-21.0, abs=1e-4)
    assert fig["far_mismatch"] == 0
    assert fig["power_mw"] == pytest.approx(1.2)
    assert fig["tp_ratio"] == pytest.approx(0.5)
    assert fig["amplitude_v"] == pytest.approx(0.6)


def test_sign_and_thresholds_in_both_orders(tmp_path):
    failed, fig = run(tmp_path, cycles(kd=-3e-6, far_pos=17e-12, far_neg=-26e-12))
    assert not failed
    assert fig["kd_ua_per_rad"] == pytest.approx(-3.0, rel=1e-5)
    assert fig["far_threshold_pos_ps"] == pytest.approx(17.0, abs=1e-4)
    assert fig["far_threshold_neg_ps"] == pytest.approx(-26.0, abs=1e-4)


def test_far_flag_that_disagrees_is_counted(tmp_path):
    # cycle 20 sits on the threshold, where either decision is accepted
    vectors = cycles()
    vectors["farq"][20] = 1 - vectors["farq"][20]
    vectors["farq"][22] = 1 - vectors["farq"][22]
    vectors["farq"][5] = 1
    failed, fig = run(tmp_path, vectors)
    assert not failed
    assert fig["far_mismatch"] == 2


def test_threshold_outside_the_walk_fails(tmp_path):
    failed, _ = run(tmp_path, cycles(far_pos=40e-12))
    assert failed
    vectors = cycles()
    vectors["leadm"] = [-abs(v) for v in vectors["leadm"]]
    failed, _ = run(tmp_path, vectors)
    assert failed


def test_missing_input_fails(tmp_path):
    failed, _ = run(tmp_path, cycles(), drop="held")
    assert failed
