# ----------------------------------------------------------------------------
# test_far_figures.py    far bench figures on synthetic cycle records
# ----------------------------------------------------------------------------
import pytest

import far_figures as ff

SLOPE_FC = 1.2
PROBE = 3.0
STRIDE = 12.0
STEPS = 3


def bench(zero, lag, lead, far_at_lock=False, settle_charge=5.0):
    """Records as the far bench writes them: a plant whose charge is linear in the tank delay and whose far
    sets beyond lag and lead (ps from zero), run through the bench's secant, outward steps and bisection."""
    lines = ["cycle walk_ps charge_fc far role"]

    def flag(walk, role):
        error = walk - zero
        return int((role == "lock" and far_at_lock) or error >= lag or -error >= lead)

    def add(walk, role, charge=None):
        charge = SLOPE_FC * (walk - zero) if charge is None else charge
        lines.append(f"{len(lines) - 1} {walk:.6g} {charge:.6g} {flag(walk, role)} {role}")
        return flag(walk, role)

    add(0.0, "settle", settle_charge)
    add(0.0, "settle", settle_charge / 2)
    add(0.0, "zero")
    add(PROBE, "zero")
    secant = zero
    add(secant, "lock")
    for side, role in ((1, "lag"), (-1, "lead")):
        bracket_of(lambda distance: add(secant + side * distance, role))
    return "\n".join(lines) + "\n"


def bracket_of(test):
    """The bench's search on one side: steps of STRIDE out to the reach, then bisection of the last step."""
    out = STRIDE
    while not test(out):
        out += STRIDE
        if out > ff.REACH_PS:
            return None, None
    low, high = out - STRIDE, out
    for _ in range(STEPS):
        middle = 0.5 * (low + high)
        if test(middle):
            high = middle
        else:
            low = middle
    return low, high


def bracket(threshold):
    """The bracket that the bench's search finds around a threshold."""
    return bracket_of(lambda distance: distance >= threshold)


def figures_of(tmp_path, text):
    path = tmp_path / "far_cycles.txt"
    path.write_text(text)
    return ff.figures(ff.read_cycles(path))


def test_known_edges_and_zero(tmp_path):
    values = figures_of(tmp_path, bench(zero=-1.3, lag=22.0, lead=25.5))
    assert values["zero_walk_ps"] == pytest.approx(-1.3, abs=1e-6)
    assert values["far_lag_ps"] == pytest.approx(sum(bracket(22.0)) / 2, abs=1e-4)
    assert values["far_lead_ps"] == pytest.approx(sum(bracket(25.5)) / 2, abs=1e-4)
    assert abs(values["far_lag_ps"] - 22.0) <= 0.75
    assert abs(values["far_lead_ps"] - 25.5) <= 0.75
    assert values["far_at_lock"] == 0


@pytest.mark.parametrize("lag, lead", [(17.0, 29.0), (29.0, 17.0), (41.0, 14.0)])
def test_unequal_sides_in_both_orders(tmp_path, lag, lead):
    values = figures_of(tmp_path, bench(zero=2.0, lag=lag, lead=lead))
    assert abs(values["far_lag_ps"] - lag) <= 0.75
    assert abs(values["far_lead_ps"] - lead) <= 0.75


def test_side_that_never_sets_reads_the_reach(tmp_path):
    values = figures_of(tmp_path, bench(zero=0.5, lag=60.0, lead=20.0))
    assert values["far_lag_ps"] == pytest.approx(48.0)
    assert abs(values["far_lead_ps"] - 20.0) <= 0.75


def test_far_set_everywhere_reads_zero_edges(tmp_path):
    values = figures_of(tmp_path, bench(zero=0.0, lag=0.0, lead=0.0, far_at_lock=True))
    assert values["far_at_lock"] == 1
    assert values["far_lag_ps"] == pytest.approx(0.0)
    assert values["far_lead_ps"] == pytest.approx(0.0)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "far_cycles.txt").write_text(bench(zero=0.0, lag=23.0, lead=23.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ff.main(["far_figures.py"]) == 0
    printed = capsys.readouterr().out
    assert "far_lag_ps = " in printed and "far_at_lock = 0" in printed


@pytest.mark.parametrize("damage", [
    lambda text: "",
    lambda text: text.replace("charge_fc", "charge"),
    lambda text: text.replace(" lock\n", " locked\n"),
    lambda text: text.replace("\n4 ", "\n5 "),
    lambda text: text.replace(" 0 lag\n", " 2 lag\n", 1),
    lambda text: text.replace(" lock\n", " zero\n"),
    lambda text: text.rsplit("\n", 2)[0] + "\n" + "17 1.0 nan 0 lag\n",
])
def test_garbled_records_fail(tmp_path, damage):
    with pytest.raises(ff.CyclesError):
        figures_of(tmp_path, damage(bench(zero=0.0, lag=23.0, lead=23.0)))


def test_falling_charge_fails(tmp_path):
    text = bench(zero=0.0, lag=23.0, lead=23.0)
    lines = text.splitlines()
    for index in (3, 4, 5):
        words = lines[index].split()
        words[2] = str(-float(words[2]) + 0.1)
        lines[index] = " ".join(words)
    with pytest.raises(ff.CyclesError):
        figures_of(tmp_path, "\n".join(lines) + "\n")


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ff.main(["far_figures.py"]) == 1
