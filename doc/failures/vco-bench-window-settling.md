# vco: band table reads low at vlo

The VCO bench reads every band code at vlo 1 ns after stepping vctrl up from 0.25 V, 3.7 ns after the tank starts. Four points run for 30 ns check the table, and the bench fails when the table is more than 3 MHz from any of them. At code 16 the vlo reading was 2.9 MHz low at typ, 2.7 MHz low at slow and 4.4 MHz low at fast (VCO bench, schematic, ngspice on PATH), so the bench fails at fast. The readings at the hold-range ends and at vhi were 0.1 to 2.5 MHz from their settled points.

The step from 0.25 V to vlo enters the varactor's steep region, and the varactor gate bias, which recovers through its bias resistor with a time constant near 10 ns, is still low when the window is read. The Kvco walk at code 16 shows the same lag: at 0.30 to 0.40 V it reads up to 1.6 MHz apart going up and coming down, and the mean of the two lies within 1.3 MHz of the settled point at typ. Reading vlo as the mean of an up and a down approach, or waiting some 10 ns more on the low side, would bring the table inside the bound, at 30 to 40 % more CPU a corner. Neither has been run yet.
