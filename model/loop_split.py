# ----------------------------------------------------------------------------
# loop_split.py    Settling run and transistor handover of the loop
# ----------------------------------------------------------------------------
"""The loop bench's split run: a settling run with the fitted oscillator and divider in place of vco, buf,
div2, div2 and div8, then the whole transistor deck from the settling run's end state."""

import numpy as np

from lockmeter import DIVIDE, VCO_PERIOD
from ngspice_session import BenchError

# Blocks and wire loads that the fitted oscillator replaces. ampdet reads only the tank and drives only the
# logic's synchronisers, whose codes the bench holds, so it goes with them.
REPLACED = ("xvco", "xbuf", "xampdet", "xdiv2a", "xdiv2b", "xdiv8", "cw_div2p", "cw_div2n", "cw_div4p", "cw_div4n")
OSC_PORTS = "vss tkp tkn vctrl fbk outp outn"


class SplitError(BenchError):
    pass


# ---------------------------------------------------------------- settling deck

def settle_top(text, osc, name="coatrap_settle"):
    """The top-level subcircuit text with the replaced instances (and their continuation lines) left out,
    renamed to name, with an osc_fit instance of the fitted parameters osc."""
    lines, skip, found = [], False, set()
    subckt = ends = False
    for line in text.splitlines():
        words = line.split()
        if line.startswith("+"):
            if not skip:
                lines.append(line)
            continue
        head = words[0].lower() if words else ""
        skip = head in REPLACED
        if skip:
            found.add(head)
            continue
        if head == ".subckt":
            if len(words) < 2 or words[1] != "coatrap":
                raise SplitError(f"expected '.subckt coatrap', found '{line.strip()}'")
            line = line.replace("coatrap", name, 1)
            subckt = True
        if head == ".ends":
            lines.append(f"xosc    {OSC_PORTS} osc_fit\n+       {osc_parameters(osc)}")
            line = f".ends {name}"
            ends = True
        lines.append(line)
    missing = [head for head in REPLACED if head not in found]
    if missing or not (subckt and ends):
        raise SplitError(f"top level lacks {', '.join(missing) or '.subckt or .ends'}")
    return "\n".join(lines) + "\n"


def osc_parameters(osc):
    """Instance parameters of the fitted oscillator, as name=value."""
    names = ("f0", "v0", "kvco", "cm", "amp", "phase0", "count", "high")
    missing = [name for name in names if name not in osc or not np.isfinite(osc[name])]
    if missing:
        raise SplitError(f"oscillator fit lacks {', '.join(missing)}")
    return " ".join(f"{name}={osc[name]:.9g}" for name in names)


# ---------------------------------------------------------------- oscillator fit

def crossing_index(rising, times):
    """Tank cycle count at times, interpolated between rising crossings (crossing k counts k)."""
    rising, times = np.asarray(rising, float), np.asarray(times, float)
    if rising.size < 2 or np.any(np.diff(rising) <= 0):
        raise SplitError("tank crossings must rise and number two or more")
    if np.any(times < rising[0]) or np.any(times > rising[-1]):
        raise SplitError("a time lies outside the tank crossings")
    return np.interp(times, rising, np.arange(rising.size))


def fit_oscillator(time, tkp, tkn, rising, fbk, anchor, frequency, span):
    """Fitted oscillator from an open-loop run of the whole deck: tank common mode and amplitude over the
    last span, the phase that puts a rising crossing at the one nearest anchor, and the feedback edge's
    place in the count (the divider's delay in its fraction) from the last feedback edge."""
    time, tkp, tkn = (np.asarray(value, float) for value in (time, tkp, tkn))
    rising, fbk = np.asarray(rising, float), np.asarray(fbk, float)
    if not time.size == tkp.size == tkn.size or time.size < 4:
        raise SplitError("tank record of unequal or too few points")
    if fbk.size == 0:
        raise SplitError("no feedback edge to place the count")
    if not frequency > 0:
        raise SplitError(f"frequency {frequency} is not positive")
    last = time >= time[-1] - span
    if np.count_nonzero(last) < 4:
        raise SplitError("too few tank points in the amplitude window")
    swing = tkp[last] - tkn[last]
    amplitude = (swing.max() - swing.min()) / 4
    if not amplitude > 0:
        raise SplitError("the tank does not swing")

    # The fitted tank's count at the anchored crossing is the whole number f0 times its time rounds to
    nearest = int(np.argmin(np.abs(rising - anchor)))
    phase = -frequency * rising[nearest] % 1.0
    anchored = np.round(frequency * rising[nearest] + phase)
    count = (anchored + crossing_index(rising, fbk[-1:])[0] - nearest) % DIVIDE
    return {"f0": frequency, "cm": float(np.mean(tkp[last] + tkn[last]) / 2), "amp": float(amplitude),
            "phase0": float(phase), "count": float(count)}


# ---------------------------------------------------------------- handover

def around(value, period=VCO_PERIOD):
    """value folded into one period centred on zero."""
    return (value + period / 2) % period - period / 2


def handover_point(edges, lead, settle_end):
    """Time of the settling run's state for the transistor run: lead before the last reference edge at or
    before settle_end, so that the preset state stands where the transistor run's own t = 0 does."""
    edges = np.asarray(edges, float)
    if not lead > 0:
        raise SplitError(f"reference lead {lead} is not positive")
    inside = edges[(edges - lead >= 0) & (edges <= settle_end)]
    if inside.size == 0:
        raise SplitError("no reference edge for the handover")
    return float(inside[-1] - lead)


def handover_delay(ref_delay, start_error, final_error, start_fbk, final_fbk, frequency_step, frequency):
    """Reference delay of the transistor run. The settling run started at ref_delay with phase error
    start_error and feedback error start_fbk, and ends at final_error and final_fbk. The transistor tank,
    preset as at the settling run's start but running frequency_step faster, reaches its first reference
    edge that much earlier; the reference moves by the phase left, then by whole VCO periods to put the
    feedback edge where the settled loop holds it."""
    values = (ref_delay, start_error, final_error, start_fbk, final_fbk, frequency_step, frequency)
    if not all(np.isfinite(value) for value in values) or not frequency > 0 or not ref_delay > 0:
        raise SplitError("handover from a missing or non-finite state")
    early = -frequency_step / frequency * ref_delay
    move = around(start_error + early - final_error)
    periods = int(np.round((start_fbk + early - move - final_fbk) / VCO_PERIOD)) % DIVIDE
    return ref_delay + move + periods * VCO_PERIOD
