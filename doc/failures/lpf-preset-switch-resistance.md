# lpf: preset too slow at the slow corner

A first divider of two 300 ohm legs with 8 um and 16 um transmission gates left C1 31 mV (from 0 V) and 41 mV (from vdd) away from its preset value after 0.2 us at slow.
The gates at mid-supply had far more resistance than estimated, giving an effective 690 ohm and a 69 ns time constant with C1 at its wcs value.
The legs are now 160 ohm (w=10u) and the C1 gates are 24 um NMOS with 48 um PMOS, which brings the residual to 1.8 mV at slow.
