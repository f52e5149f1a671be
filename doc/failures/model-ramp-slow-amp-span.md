# model: no amp code reaches the detector's window at slow and 55 °C

The ramp bench at slow fits the VCO at 55 °C before 0 and 110 °C, and its amplitude calibration found no code between
alo and ahi there. At the lock code (band 6, vctrl 0.6 V) the tank read 0.398 V at code 8 and 0.5796 V at code 15,
against alo at 0.5798 V (ramp bench at slow, schematic, ngspice on PATH, re-biased core). The bench stops with that
message and gives no ramp figures. At 110 °C the model bench at slow calibrates to code 12 (0.611 V), so the slow
corner keeps two to three codes of room at its own temperature but runs out of current somewhere near 55 °C, and
0 °C lies further out still. The product would set amp_fail there and run at code 15.

The fix belongs to the VCO's amplitude code span (a larger top code or a reference that follows the process), not to
the bench. A ramp that started at a code outside the window would measure a part that the logic flags as failed.
