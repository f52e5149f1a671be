# model: ramp slips where the VCO's drift outruns the DAC

Through the 0 to 110 C ramp the model slips and flags loss of lock at every corner: 178 slips, one flag and
128.7 ps at typ, 170, one and 141.3 ps at slow, 528, two and 119.8 ps at fast (ramp bench, model). The runs that
start with the drift carrying vctrl inward hold lock, with peak phase errors of 16.3 and 15.3 ps at typ, 5.7 and
20.4 ps at slow and 11.8 ps at fast, where the run up from vhi also runs the DAC out. The fitted VCO rises by 69, 48 and 85 MHz at its lock code and 0.6 V from 0 to 110 C at
typ, slow and fast, against the plan's 20 MHz, while 32 DAC steps give 23, 16 and 25 MHz. Once the DAC reaches
an end, vctrl leaves the window, the sampling path slips and lock is lost. The fix belongs to the VCO's
temperature drift; the ramp bench will be rerun on the redesigned VCO.

## Re-biased core

The re-biased core was run on the core testbench at 0 and 110 °C (stand-in loads of 99 fF a side, bias block's vbn,
band 16, vctrl 0.6 V, vtrk vdd/2, schematic), with the amp code taken as the one nearest 0.6 V at each temperature.
The frequency changes from 0 to 110 °C are listed below.

| Process, supply, passives | Code following the amplitude (MHz) | Code 8 held (MHz) |
|---|---|---|
| tt, 1.2 V, typ | 20.5 (codes 10 to 4), 19.6 at 0.6 V exactly | 31.1 |
| ss, 1.14 V, wcs | 24.8 (codes 15 to 13, 0.418 V at 0 °C) | 27.3 |
| ff, 1.26 V, bcs | 29.9 (codes 1 to 0, 0.730 V at 110 °C) | 41.7 |

The same was read with the real readers: the VCO bench's netlist and calibration, run at 0 and 110 °C at each
process, supply and passive corner, then 20 ns at the calibrated code and read over its last 8 ns (band 16, vctrl
0.6 V, mid DAC code, schematic, ngspice on PATH). Its figures are listed below.

| Process, supply, passives | Codes and amplitudes, 0 and 110 °C | Drift (MHz) |
|---|---|---|
| tt, 1.2 V, typ | 12 (0.612 V), 5 (0.592 V) | 22.8 |
| ss, 1.14 V, wcs | 15 (0.397 V), 14 (0.583 V) | 29.7 |
| ff, 1.26 V, bcs | 2 (0.580 V), 0 (0.662 V) | 32.4 |

Only typ holds the amplitude at both ends. At slow and fast the code runs out at one end (doc/failures/vco-amp-code-span.md),
so their figures mix drift with an amplitude off its target. The largest single DAC step is now 0.82, 0.77 and
0.89 MHz at typ, slow and fast (VCO bench, schematic), close to the 1 MHz row at fast, so the tracking varactor was
left as it is.
