# vco: band table reads low at vlo

The VCO bench reads every band code at vlo 1 ns after stepping vctrl up from 0.25 V, 3.7 ns after the tank starts. Four points run for 30 ns check the table, and the bench fails when the table is more than 3 MHz from any of them. At code 16 the vlo reading was 2.9 MHz low at typ, 2.7 MHz low at slow and 4.4 MHz low at fast (VCO bench, schematic, ngspice on PATH), so the bench fails at fast. The readings at the hold-range ends and at vhi were 0.1 to 2.5 MHz from their settled points.

The step from 0.25 V to vlo enters the varactor's steep region, and the varactor gate bias, which recovers through its bias resistor with a time constant near 10 ns, is still low when the window is read. A trial at fast, code 16, read vlo 4.44 MHz low after the step up, 0.24 MHz low after coming down from 50 mV above, and 1.34 MHz low on a later step up. The low side now steps from 0.25 V to 50 mV above vlo, holds 1 ns and comes down to vlo. The rerun reads the table within 1.25 MHz of its settled points at typ and 2.58 MHz at fast (vlo 1.3 and 1.7 MHz low), inside the bound. Slow has not been rerun with the change; its earlier run read vlo 2.7 MHz low.
