# lpf: preset too slow at the slow corner

A first divider of two 300 ohm legs with 8 um and 16 um transmission gates left C1 31 mV (from 0 V) and 41 mV (from vdd) away from its preset value after 0.2 us at slow.
The gates at mid-supply had far more resistance than estimated, giving an effective 690 ohm and a 69 ns time constant with C1 at its wcs value.
The legs are now 160 ohm (w=10u) and the C1 gates are 24 um NMOS with 48 um PMOS, which brings the residual to 1.8 mV at slow.

At the corner crossings the same gates left 13.5 mV (from 0 V) and 15.4 mV (from vdd) at slow_cold and 8.3 mV and 7.7 mV at slow_bcs (preset testbench, ngspice on PATH, schematic). At ss and 0 C the NMOS and PMOS thresholds near 0.58 V, raised by body effect, are close to the gate drive that 1.14 V leaves at mid-supply, so both switches are barely on. Wider switches were not used, because the PMOS off current is already the filter's largest leakage when pre is low. The PMOS wells are now tied to pset, which removes their body effect during the preset and leaves 3.4 mV and 2.1 mV at slow_cold. pset is pulled to vdd through the top leg while pre is low, so the leakage into vctrl is unchanged to within 0.1 nA at 0.2 to 1.0 V.
The step on vctrl when pre falls grows from 2.6 mV to 3.1 mV at typ and from 3.4 mV to 4.0 mV at fast_hot, because the rise of the wells from 0.58 V back to vdd couples through the drain junctions.
