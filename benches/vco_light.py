#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vco_light.py    VCO deck with its loads as measured admittances
# ----------------------------------------------------------------------------
"""usage: vco_light.py SCHEDULE OUT

Writes OUT, a deck of the VCO alone for the VCO bench's band sweep, with its readers replaced by the mean of the
admittances that they showed at the oscillation's fundamental in the bench's settled runs with the real loads
(the hold readings of SCHEDULE). Also writes vco_loads.txt and vco_dac.sp, a deck of the DAC alone for its levels,
beside OUT. The models, corner and cells are taken from
the one deck in the working folder that includes cells.spice, so that both circuits run at the same corner."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import rawfile  # noqa: E402
from vco_figures import PointsError, read_schedule, read_values, rising_crossings  # noqa: E402

CELLS = re.compile(r"^\.include\s+['\"]?cells\.spice['\"]?\s*$", re.I | re.M)

BODY = """\
.options method=trap

* ---------------------------------------------------------------- supplies and controls
vsup    vdd     0       {{vdd}}
vvco    vddvco  0       {{vdd}}
vbias   vbn     0       {vbn:.6g}
vctl    ctl     0       pwl(0 0.6)
rctl    ctl     vctrl   50
cctl    vctrl   0       4p
vtk     tks     0       pwl(0 0.6)
rtk     tks     vtrk    200
ctk     vtrk    0       1p

vb4     a4      0       0
vb3     a3      0       0
vb2     a2      0       0
vb1     a1      0       0
vb0     a0      0       0
rb4     a4      band4   200
rb3     a3      band3   200
rb2     a2      band2   200
rb1     a1      band1   200
rb0     a0      band0   200

va3     e3      0       pwl(0 0)
va2     e2      0       pwl(0 0)
va1     e1      0       pwl(0 0)
va0     e0      0       pwl(0 0)
ra3     e3      amp3    200
ra2     e2      amp2    200
ra1     e1      amp1    200
ra0     e0      amp0    200

* ---------------------------------------------------------------- oscillator
xvco    vddvco  0  tkp  tkn  vctrl  vtrk  band4 band3 band2 band1 band0  amp3 amp2 amp1 amp0  vbn   vco

* ---------------------------------------------------------------- loads and wire
cwtp    tkp     0       24f
cwtn    tkn     0       24f
cldp    tkp     0       {cp:.6g}
cldn    tkn     0       {cn:.6g}
* The loss goes across the tank. To ground it would pull down the core's gate
* bias, and through a coupling capacitor it added a slow common-mode pole that
* stretched the amplitude's settling tail from 0.5 to 2 MHz at code 0.
rld     tkp     tkn     {rd:.6g}

* ---------------------------------------------------------------- start
ikick   tkp     tkn     pwl(0 10m 20p 0)
.end
"""

DAC_BODY = """\
vsup    vdd     0       {vdd}
vd5     g5      0       {vdd}
vd4     g4      0       0
vd3     g3      0       0
vd2     g2      0       0
vd1     g1      0       0
vd0     g0      0       0
rd5     g5      d5      200
rd4     g4      d4      200
rd3     g3      d3      200
rd2     g2      d2      200
rd1     g1      d1      200
rd0     g0      d0      200
xdac    vdd     0  d5 d4 d3 d2 d1 d0  vtrkdac  vlo  vhi                       dac
.end
"""
DAC_DECK = "vco_dac.sp"


def header(folder, skip):
    """The lines before and including '.include cells.spice' of the one bench deck in folder, besides the decks
    named in skip."""
    found = []
    for path in sorted(Path(folder).glob("*.sp")):
        if path.name in skip:
            continue
        text = path.read_text(errors="replace")
        match = CELLS.search(text)
        if match:
            found.append(text[:match.end()])
    if len(found) != 1:
        raise PointsError(f"{folder}: {len(found)} decks include cells.spice, expected one")
    lines = found[0].splitlines()
    return "\n".join(lines[1:]) + "\n"


def fundamental_admittance(time, tank, node, current, start, stop):
    """Capacitance and conductance of a load at the tank's fundamental: the current into the load over the node
    voltage, both taken over the whole cycles of tank (differential) between start and stop."""
    inside = (time >= start) & (time <= stop)
    edges = rising_crossings(time[inside], tank[inside])
    if edges.size < 3:
        raise PointsError(f"fewer than two whole cycles between {start:.4g} and {stop:.4g} s")
    omega = 2 * np.pi * (edges.size - 1) / (edges[-1] - edges[0])
    span = (time >= edges[0]) & (time <= edges[-1])
    t = time[span]
    turn = np.exp(-1j * omega * t)
    voltage = np.trapezoid((node[span] - np.mean(node[span])) * turn, t)
    flow = np.trapezoid((current[span] - np.mean(current[span])) * turn, t)
    if abs(voltage) == 0:
        raise PointsError("the tank node does not swing")
    admittance = flow / voltage
    return admittance.imag / omega, admittance.real


def measured_loads(readings, folder):
    """Mean capacitance and conductance of each tank node's readers over the hold readings."""
    holds = [r for r in readings if r.kind == "hold"]
    if len(holds) < 2:
        raise PointsError(f"{len(holds)} hold readings, at least two needed for the load admittance")
    values = {"cp": [], "cn": [], "gp": [], "gn": []}
    for hold in holds:
        try:
            vectors = rawfile.read(Path(folder, hold.run))
        except rawfile.RawFileError as error:
            raise PointsError(str(error)) from None
        names = ("time", "v(tkp)", "v(tkn)", "i(vldp)", "i(vldn)")
        missing = [name for name in names if name not in vectors]
        if missing:
            raise PointsError(f"{hold.run}: no vector {', '.join(missing)}")
        tank = vectors["v(tkp)"] - vectors["v(tkn)"]
        for side in "pn":
            c, g = fundamental_admittance(vectors["time"], tank, vectors[f"v(tk{side})"], vectors[f"i(vld{side})"],
                                          hold.start, hold.stop)
            values["c" + side].append(c)
            values["g" + side].append(g)
    return {name: float(np.mean(found)) for name, found in values.items()}


def loads(values):
    """Element values of the load, from the measured capacitance and conductance of each tank node."""
    for side in "pn":
        c, g = values["c" + side], values["g" + side]
        if not 0 < c < 1e-12:
            raise PointsError(f"load capacitance {c:.4g} F on tk{side} is not between 0 and 1 pF")
        if not 0 < g < 0.1:
            raise PointsError(f"load conductance {g:.4g} S on tk{side} is not between 0 and 0.1 S")
    if not 0 < values["vbn"] < 1.5:
        raise PointsError(f"vbn of {values['vbn']} V is out of range")
    return {"cp": values["cp"], "cn": values["cn"], "rd": 1 / values["gp"] + 1 / values["gn"], "vbn": values["vbn"]}


def deck(head, elements):
    title = "vco light: VCO with its tank loads as measured admittances\n"
    return title + head + BODY.format(**elements)


def dac_deck(head):
    return "vco dac: DAC alone for its output levels\n" + head + DAC_BODY


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    out = Path(argv[2])
    folder = out.parent
    try:
        values = measured_loads(read_schedule(argv[1]), folder)
        values["vbn"] = read_values(folder / "vco_thresholds.txt", ("vbn",))["vbn"]
        head = header(folder, (out.name, DAC_DECK))
        text = deck(head, loads(values))
    except PointsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (folder / "vco_loads.txt").write_text("".join(f"{name} = {values[name]:.6g}\n" for name in ("cp", "cn", "gp", "gn")))
    out.write_text(text)
    (folder / DAC_DECK).write_text(dac_deck(head))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
