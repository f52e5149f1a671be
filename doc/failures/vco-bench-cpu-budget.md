# vco: bench over its CPU budget

The VCO bench is budgeted at 4 CPU-minutes a corner. The ngspice on PATH runs the bench deck (VCO with sspd, buf, div2, bias and DAC) at about 190 transient steps a CPU-second on a quiet machine and 151 on the shared one, so 4 minutes buy 36,000 to 45,000 steps, 115 to 140 ns at 50 steps a cycle. The band table alone needs 128 readings (every code at both hold-range ends and both window thresholds), and 128 windows of 6 cycles are already 135 ns before any settling, so the budget cannot hold the figures that the bench must print. The sspd takes half of each step and its static clock and pump cells most of that, but the bench keeps the real loads.

Settling sets the rest of the cost. Three ways of stepping inside one transient were tried at the typical corner.

- Band codes stepped in Gray order inside one run, 3 ns a code: after the bit-4 step the drain supply and the amplitude rang for over 20 ns (0.65 V down to 0.19 V and back at code 0), and the frequency moved by tens of MHz. Every code therefore starts from its own operating point.
- vctrl stepped across the varactor's steep region (0.6 to 0.25 V, 0.4 to 0.8 V, 0.8 to 0.4 V) through 50 Ω: the varactor gate bias moved by about 40 mV and recovered with a time constant near 10 ns, so the frequency was still 1.7 to 2 MHz from its settled value after 9 ns. Steps of 0.15 V in the flat regions (0.95 to 0.8 V, 0.25 to 0.4 V) settled to 0.1 MHz within 2 to 3 ns. Each code therefore runs twice, once from each hold-range end to the window threshold on that side.
- A geometric fit to three windows of 6 cycles after a step: with a 10 ns time constant the ratio between windows is near 0.9, which amplifies the window noise about ten times, so no extrapolation is used.

The bench as built reads each band point 2.5 ns after the start and 1 ns after the step, runs four settled points (code 0 at 0.95 V, code 31 at 0.25 V and code 16 at both thresholds) for 30 ns, and takes about 229,000 steps, 22.8 CPU-minutes at typ and 22.6 at fast after the low-side change, and 25.2 at slow before it (VCO bench, schematic, ngspice on PATH, machine shared by several workers). The band table reads within 1.25, 2.72 and 2.58 MHz of its settled points at typ, slow and fast (doc/failures/vco-bench-window-settling.md).
