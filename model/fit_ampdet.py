# ----------------------------------------------------------------------------
# fit_ampdet.py    Amplitude detector trip amplitudes
# ----------------------------------------------------------------------------
"""Trip amplitudes of the transistor amplitude detector at the corner, from the circuit of its block testbench
(benches/blocks/ampdet.sp) run on the corner's header and netlist. The testbench ramps the tank amplitude at
0.2 mV/ns through each threshold in both directions; the mean of the two crossings cancels the detector's lag
and gives the static threshold, and their difference is kept as the hysteresis."""

import numpy as np

import fit_deck

# Design trip amplitudes, for runs that hold the codes and never read the detector
DESIGN = {"alo_v": 0.576, "ahi_v": 0.624}

BLOCK_DECK = fit_deck.ROOT / "benches/blocks/ampdet.sp"
CIRCUIT_FROM = "* ---------------------------------------------------------------- supplies"
CIRCUIT_TO = ".control"
STEP = 7.8e-12
STOP = 680e-9
TRIPS = {
    "ahi_rise_v": "v(ahi)=$vhalf rise=1 from=110n to=250n",
    "ahi_fall_v": "v(ahi)=$vhalf fall=1 from=250n to=390n",
    "alo_rise_v": "v(alo)=$vhalf rise=1 from=400n to=540n",
    "alo_fall_v": "v(alo)=$vhalf fall=1 from=540n to=680n",
}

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


def ampdet_deck(corner, temp=None):
    if not BLOCK_DECK.is_file():
        raise AmpdetError(f"{BLOCK_DECK} is missing")
    measures = "\n".join(f"meas tran {name} find v(amp) when {when}\necho \"{name} = $&{name}\""
                         for name, when in TRIPS.items())
    return fit_deck.head(corner, "ampdet", temp) + f"""
.param f0={fit_deck.F_TARGET:.6g}
{block_circuit(BLOCK_DECK.read_text())}
.options method=trap
.control
set num_threads=1
save v(amp) v(ahi) v(alo)
tran {STEP:.4e} {STOP:.4e} 0 {STEP:.4e}
let vhalf = {corner.vdd / 2:.6g}
set vhalf = $&vhalf
{measures}
.endc
.end
"""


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


def fit_ampdet(corner, temp=None):
    if not corner.defines("ampdet"):
        raise AmpdetError("the netlist defines no ampdet; the bench's cell list must hold it")
    log = fit_deck.run(corner, "fit_ampdet", ampdet_deck(corner, temp), raw=False)
    trips = {name: fit_deck.printed(log, name) for name in TRIPS}
    return dict(trip_amplitudes(trips), fitted=True)
