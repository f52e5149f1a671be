# vco: band table reads low at vlo

The VCO bench reads every band code at vlo 1 ns after stepping vctrl up from 0.25 V, 3.7 ns after the tank starts. Four points run for 30 ns check the table, and the bench fails when the table is more than 3 MHz from any of them. At code 16 the vlo reading was 2.9 MHz low at typ, 2.7 MHz low at slow and 4.4 MHz low at fast (VCO bench, schematic, ngspice on PATH), so the bench fails at fast. The readings at the hold-range ends and at vhi were 0.1 to 2.5 MHz from their settled points.

The step from 0.25 V to vlo enters the varactor's steep region, and the varactor gate bias, which recovers through its bias resistor with a time constant near 10 ns, is still low when the window is read. A trial at fast, code 16, read vlo 4.44 MHz low after the step up, 0.24 MHz low after coming down from 50 mV above, and 1.34 MHz low on a later step up. The low side now steps from 0.25 V to 50 mV above vlo, holds 1 ns and comes down to vlo. The rerun reads the table within 1.25 MHz of its settled points at typ and 2.58 MHz at fast (vlo 1.3 and 1.7 MHz low), inside the bound. Slow has not been rerun with the change; its earlier run read vlo 2.7 MHz low.

With the loop varactor split into three slices, the low slice (gate at 0.55 vdd) has its steep region near vctrl =
0.25 V, so the hold-range end is no longer flat on the low side. At slow the band table then read code 31 at 0.25 V
5.40 MHz below its settled point (6.5088 GHz settled at code 0 and 0.95 V, 5.9342 GHz at code 31 and 0.25 V; VCO
bench at slow, schematic, ngspice on PATH, 24.2 CPU-minutes), and the bench fails its own bound of 3 MHz there, so the
four VCO rows read no value at slow.

The error at code 31 comes from the tank amplitude, not from vctrl. Where the low slice is steep, the frequency
follows the swing, and the 10 mA kick starts code 31 at 0.50 V peak differential while it settles at 0.34 V, with
a tail of about 10 ns. Single runs of code 31 at 0.25 V at slow with ampdet in place (schematic, ngspice on PATH,
vtrk 0.6 V, real loads) gave the readings below against 5.9226 GHz after 36 ns.

| Kick (mA) | Start amplitude (V) | Reading at 2.5 to 3.7 ns (GHz) | Error (MHz) |
|---|---|---|---|
| 6 | 0.30 | 5.9303 | +7.7 (amplitude still growing, rejected) |
| 8 | 0.40 | 5.9222 | -0.4 |
| 10 | 0.50 | 5.9156 | -7.0 |

Each band code is therefore kicked so that it starts near its own amplitude. The kick of a code is the previous
code's kick scaled by the ratio of the amplitude in its reading to the one it started with, and two unrecorded runs
of the first code set the first kick. With the real loads, and before the priming runs were added, this alone read
code 31 at 0.25 V 0.6 MHz and code 0 at 0.95 V 0.4 MHz below their settled points at slow (VCO bench at slow,
schematic, ngspice on PATH, run stopped after the band table).

The band table now runs on the VCO alone with its readers' admittance (doc/failures/vco-bench-cpu-budget.md), and
there the amplitude's tail is longer: read 2.5 ns after the start, code 31 at 0.25 V came 3.35 MHz below its
settled point at slow and the bench failed its bound again. The low side is now read 10 ns after the start. The bound
stays at 3 MHz, and it is checked against the two ends run with the real loads and against the mid code at vlo and
vhi run on the VCO alone for 30 ns. The largest differences are listed below (VCO bench, schematic, ngspice on PATH).

| Corner | Band table against settled points (MHz) |
|---|---|
| typ | 1.11 |
| slow | 1.67 |
| fast | 0.57 |
