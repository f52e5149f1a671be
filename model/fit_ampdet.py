# ----------------------------------------------------------------------------
# fit_ampdet.py    Amplitude detector trip amplitudes
# ----------------------------------------------------------------------------
"""Trip amplitudes of the transistor amplitude detector at the corner, from the circuit of its block testbench
(benches/blocks/ampdet.sp) run on the corner's header and netlist. The tank amplitude ramps at 0.2 mV/ns
through each threshold in both directions, as in the testbench; the mean of the two crossings cancels the
detector's lag and gives the static threshold, and their difference is kept as the hysteresis. The fit runs
in one paused ngspice run that turns each ramp a fixed time after its output trips, instead of at the far
end of the testbench's span."""

import numpy as np

import fit_deck
import ngspice_session

# Outputs read wrong for up to this long after the detector's enable. The fit does not measure it, because
# the enable bench holds the circuit to it at every corner (row ampdet_enable_settle).
SETTLE_S = 100e-9

# Design trip amplitudes, for runs that hold the codes and never read the detector
DESIGN = {"alo_v": 0.576, "ahi_v": 0.624, "settle_s": SETTLE_S}

BLOCK_DECK = fit_deck.ROOT / "benches/blocks/ampdet.sp"
CIRCUIT_FROM = "* ---------------------------------------------------------------- supplies"
CIRCUIT_TO = ".control"
DRIVE = "vamp"
STEP = 7.8e-12

# ---------------------------------------------------------------- amplitude schedule
# Levels and spans are the testbench's. The amplitude node is a 1 nF capacitor charged by a current source,
# so a rate change is one alter and the amplitude stays continuous.
HOLD_LEVEL = 0.60
HOLD_TIME = 100e-9
RATE = 0.2e6
SLEW = 2.0e6
AMP_CAP = 1e-9
TURN = 20e-9

# Last time the run may reach, past the longest schedule: every ramp to its end and every turn
STOP = 1e-6
RAMPS = (
    # trip          output  edge  amplitude  start   end    after the trip
    ("ahi_rise_v", "ahi", "rise", +1, 0.610, 0.638, "turn"),
    ("ahi_fall_v", "ahi", "fall", -1, None, 0.610, "finish"),
    ("alo_rise_v", "alo", "rise", -1, 0.590, 0.562, "turn"),
    ("alo_fall_v", "alo", "fall", +1, None, 0.590, "stop"),
)
TRIPS = tuple(ramp[0] for ramp in RAMPS)
SAVE = ["v(amp)", "v(ahi)", "v(alo)"]

# Both trips of one output must lie within this of each other; more is a detector that did not follow the ramp
MAX_HYSTERESIS = 0.02


class AmpdetError(fit_deck.FitError):
    pass


def block_circuit(text):
    """The supplies, drive and device sections of the block testbench, without its corner and control."""
    begin, end = text.find(CIRCUIT_FROM), text.find(CIRCUIT_TO)
    if begin < 0 or end < begin:
        raise AmpdetError(f"{BLOCK_DECK.name} has no section from '{CIRCUIT_FROM}' to '{CIRCUIT_TO}'")
    return text[begin:end]


def without_drive(circuit):
    """The circuit with the testbench's amplitude source and its continuation lines taken out."""
    lines, kept, dropping, found = circuit.splitlines(), [], False, False
    for line in lines:
        if line.split()[:1] == [DRIVE]:
            dropping = found = True
            continue
        if dropping and line.startswith("+"):
            continue
        dropping = False
        kept.append(line)
    if not found:
        raise AmpdetError(f"{BLOCK_DECK.name} has no amplitude source {DRIVE}")
    return "\n".join(kept) + "\n"


def ampdet_deck(corner, temp=None):
    if not BLOCK_DECK.is_file():
        raise AmpdetError(f"{BLOCK_DECK} is missing")
    return fit_deck.head(corner, "ampdet", temp) + f"""
.param f0={fit_deck.F_TARGET:.6g}
{without_drive(block_circuit(BLOCK_DECK.read_text()))}
* ---------------------------------------------------------------- amplitude, set by its rate
camp    amp    0      {AMP_CAP:g}
iamp    0      amp    dc 0
.ic v(amp)={HOLD_LEVEL}
.options method=trap
.end
"""


# ---------------------------------------------------------------- readout

def trip(time, amplitude, output, threshold, start, edge):
    """Amplitude at the first crossing of output through threshold in the edge's direction after start."""
    time, amplitude, output = (np.asarray(vector, float) for vector in (time, amplitude, output))
    above = output > threshold
    change = np.flatnonzero((above[1:] != above[:-1]) & (time[1:] > start))
    change = change[above[change + 1] == (edge == "rise")]
    if change.size == 0:
        raise AmpdetError(f"no {edge} through {threshold:.3f} V after {start * 1e9:.1f} ns")
    k = change[0]
    share = (threshold - output[k]) / (output[k + 1] - output[k])
    return float(amplitude[k] + share * (amplitude[k + 1] - amplitude[k]))


def trip_amplitudes(trips):
    """Static thresholds and hysteresis from the trip amplitudes of both ramp directions. ahi rises on the
    rising ramp and alo on the falling one, so each rising crossing must lie above its falling one."""
    values = {name: trips.get(name, np.nan) for name in TRIPS}
    if not all(np.isfinite(value) for value in values.values()):
        raise AmpdetError(f"trip amplitudes missing: {values}")
    result = {}
    for output, upward, downward in (("ahi", "ahi_rise_v", "ahi_fall_v"), ("alo", "alo_fall_v", "alo_rise_v")):
        hysteresis = values[upward] - values[downward]
        if not 0 <= hysteresis <= MAX_HYSTERESIS:
            raise AmpdetError(f"{output} trips at {values[upward]:.4f} V rising and {values[downward]:.4f} V "
                              "falling")
        result[f"{output}_v"] = 0.5 * (values[upward] + values[downward])
        result[f"{output}_hysteresis_v"] = hysteresis
    if not result["alo_v"] < result["ahi_v"]:
        raise AmpdetError(f"alo trips at {result['alo_v']:.4f} V, not below ahi at {result['ahi_v']:.4f} V")
    return result


# ---------------------------------------------------------------- paused run

class Ramps:
    """The ngspice run of the fit, paused at each trip to turn the amplitude."""

    def __init__(self, corner, temp):
        self.vhalf = corner.vdd / 2
        self.session = ngspice_session.Session({"dir": corner.folder}, "fit_ampdet", ampdet_deck(corner, temp), SAVE)
        self.rate = 0.0

    def set_rate(self, rate):
        if rate != self.rate:
            self.session.command(f"alter iamp dc = {rate * AMP_CAP:.6e}")
            self.rate = rate

    def advance(self, time):
        self.session.run_to(time, STOP, STEP)
        return self.session.vectors()

    def move_to(self, vectors, level):
        """Slews the amplitude to level and returns the vectors there."""
        now, amplitude = vectors["time"][-1], vectors["v(amp)"][-1]
        self.set_rate(SLEW * np.sign(level - amplitude))
        return self.advance(now + abs(level - amplitude) / SLEW)

    def ramp_until(self, vectors, output, edge, sign, end):
        """Ramps toward end until output passes the half-supply level in the edge's direction."""
        now, amplitude = vectors["time"][-1], vectors["v(amp)"][-1]
        before = vectors[f"v({output})"][-1] > self.vhalf
        if before == (edge == "rise"):
            raise AmpdetError(f"{output} already {'high' if before else 'low'} at {amplitude:.4f} V, "
                              f"before its {edge} ramp")
        self.set_rate(sign * RATE)
        limit = now + abs(end - amplitude) / RATE
        self.session.command(f"stop when v({output}) {'>' if edge == 'rise' else '<'} {self.vhalf:.6g}")
        self.session.command(f"stop when time > {limit:.6e}")
        output_text = self.session.command("resume")
        self.session.command("delete all")
        if "condition met" not in output_text:
            raise AmpdetError(f"the run ended before {limit * 1e9:.1f} ns")
        vectors = self.session.vectors()
        if (vectors[f"v({output})"][-1] > self.vhalf) != (edge == "rise"):
            raise AmpdetError(f"no {output} {edge} on the ramp from {amplitude:.4f} V to {end:.4f} V")
        return vectors, now

    def run(self):
        vectors = self.advance(HOLD_TIME)
        starts = {}
        for name, output, edge, sign, start, end, after in RAMPS:
            if start is not None:
                vectors = self.move_to(vectors, start)
            vectors, starts[name] = self.ramp_until(vectors, output, edge, sign, end)
            now = vectors["time"][-1]

            # The detector remembers the last few hundred nanoseconds, so the falling ahi ramp runs on to its
            # end as in the testbench before alo is approached.
            if after == "turn":
                vectors = self.advance(now + TURN)
            elif after == "finish":
                vectors = self.advance(now + abs(end - vectors["v(amp)"][-1]) / RATE)
            else:
                vectors = self.advance(now + 20 * STEP)
        return vectors, starts


def fit_ampdet(corner, temp=None):
    if not corner.defines("ampdet"):
        raise AmpdetError("the netlist defines no ampdet; the bench's cell list must hold it")
    ramps = None
    try:
        ramps = Ramps(corner, temp)
        vectors, starts = ramps.run()
        status = ramps.session.close()
    except ngspice_session.BenchError as error:
        raise AmpdetError(str(error)) from None
    finally:
        if ramps is not None:
            ramps.session.abort()
            corner.ledger.book("ngspice", "fit_ampdet", ramps.session.cpu)
    if status != 0:
        raise AmpdetError(f"fit_ampdet: ngspice exited with {status}")
    trips = {name: trip(vectors["time"], vectors["v(amp)"], vectors[f"v({output})"], ramps.vhalf, starts[name], edge)
             for name, output, edge, *_ in RAMPS}
    return dict(trip_amplitudes(trips), settle_s=SETTLE_S, fitted=True)
