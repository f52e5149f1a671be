# vco: bench over its CPU budget

The VCO bench is budgeted at 4 CPU-minutes a corner. The ngspice on PATH runs the bench deck (VCO with sspd, buf, div2, bias and DAC) at about 190 transient steps a CPU-second on a quiet machine and 151 on the shared one, so 4 minutes buy 36,000 to 45,000 steps, 115 to 140 ns at 50 steps a cycle. The band table alone needs 128 readings (every code at both hold-range ends and both window thresholds), and 128 windows of 6 cycles are already 135 ns before any settling, so the budget cannot hold the figures that the bench must print. The sspd takes half of each step and its static clock and pump cells most of that, but the bench keeps the real loads.

Settling sets the rest of the cost. Three ways of stepping inside one transient were tried at the typical corner.

- Band codes stepped in Gray order inside one run, 3 ns a code: after the bit-4 step the drain supply and the amplitude rang for over 20 ns (0.65 V down to 0.19 V and back at code 0), and the frequency moved by tens of MHz. Every code therefore starts from its own operating point.
- vctrl stepped across the varactor's steep region (0.6 to 0.25 V, 0.4 to 0.8 V, 0.8 to 0.4 V) through 50 Ω: the varactor gate bias moved by about 40 mV and recovered with a time constant near 10 ns, so the frequency was still 1.7 to 2 MHz from its settled value after 9 ns. Steps of 0.15 V in the flat regions (0.95 to 0.8 V, 0.25 to 0.4 V) settled to 0.1 MHz within 2 to 3 ns. Each code therefore runs twice, once from each hold-range end to the window threshold on that side.
- A geometric fit to three windows of 6 cycles after a step: with a 10 ns time constant the ratio between windows is near 0.9, which amplifies the window noise about ten times, so no extrapolation is used.

The bench as built reads each band point 2.5 ns after the start and 1 ns after the step, runs four settled points (code 0 at 0.95 V, code 31 at 0.25 V and code 16 at both thresholds) for 30 ns, and takes about 229,000 steps, 22.8 CPU-minutes at typ and 22.6 at fast after the low-side change, and 25.2 at slow before it (VCO bench, schematic, ngspice on PATH, machine shared by several workers). The band table reads within 1.25, 2.72 and 2.58 MHz of its settled points at typ, slow and fast (doc/failures/vco-bench-window-settling.md).

## VCO alone with the readers' admittance

The readers (sspd, buf, div2 and ampdet) hang off the tank through zero-volt sources. The two ends of the hold range
(code 0 at 0.95 V and code 31 at 0.25 V) run for 30 ns with the real readers and give the lowest and highest
frequencies. Their settled windows also give each tank node's reader admittance at the fundamental, the current into
the readers over the node voltage. The rest of the bench (band table, Kvco walks, the mid code settled at vlo and vhi,
DAC and amplitude steps) runs on a second circuit in the same ngspice process, written by benches/vco_light.py from
the run's own deck header so that it runs at the same corner: the VCO alone, with the mean of the two admittances
as a capacitor to ground on each node and a resistor across the tank, and vbn held at its operating point.

| Trial at slow (schematic, ngspice on PATH) | Figure |
|---|---|
| Full bench deck, code 31 at 0.25 V, 10 ns | 141 steps a CPU-second |
| VCO alone, code 16 at 0.6 V, 5 ns | 940 steps a CPU-second |
| Reader admittance at rest (.ac at the operating point), each node | 71.4 fF, 0.18 mS |
| Reader admittance at the fundamental, code 0 at 0.95 V | 69.5 fF, 0.14 mS |
| Reader admittance at the fundamental, code 31 at 0.25 V | 70.1 fF, 0.15 mS |
| Code 31 at 0.25 V, vtrk 0.6 V, real readers after 36 ns, VCO alone after 30 ns | 5.92262, 5.92256 GHz |

The loss resistor was first placed from each node to ground. Straight to ground it pulls down the core's gate bias
and the VCO stops. Through a 100 pF coupling capacitor it added a slow common-mode pole, and code 0 at 0.95 V then
moved 2 MHz between 3 and 22 ns against 0.5 MHz with the real readers. Across the tank it moves 0.5 MHz. At code 31
and 0.25 V, with the kick matched to its amplitude, the VCO alone still read about 2.3 MHz below its settled point
at 3.5 ns, where the real readers gave 0.6 MHz, so the low side of the band table is read 10 ns after its start
(doc/failures/vco-bench-window-settling.md).

The bench then takes the CPU time listed below (VCO bench, schematic, ngspice on PATH, machine shared by several
workers), against 22.6 to 25.2 CPU-minutes before. The two real runs of 34 ns take about 2.6 CPU-minutes of it at
141 steps a CPU-second, and the VCO alone runs about 900 ns of transient.

| Corner | CPU (minutes) |
|---|---|
| typ | 8.96 |
| slow | 9.26 |
| fast | 8.88 |

This is still more than twice the budget. The operating points take 0.3 CPU-minutes and the two real runs about
2.6, and the VCO alone runs 64 band starts (about 730 ns with the Kvco walks and two priming starts a side), the mid
code's two 34 ns runs and 150 ns of DAC and amplitude steps. The real ends need their 30 ns because the amplitude tail
sets their settling (0.15 MHz across the reading), and the low side needs its 10 ns on the VCO alone. Placing ampdet
lowered the settled ends by 16 to 23 MHz against the last CI run without it (6.5088 to 6.4899 GHz at code 0 and
0.95 V at slow).
