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

## Shorter settled runs and low-side start

A profile of the last runs, from the number of time points in each run file at the two circuits' step rates, put
the holds with the real readers at about 156 CPU-seconds, the low side of the band table at 166, the high side at 73,
the DAC and amplitude steps at 51, the mid code's settled runs at 24 and the operating points at about 18. The
readings below were taken again from the same run files over earlier windows, with the bench's own checks (VCO bench
at typ, slow and fast, schematic, ngspice on PATH).

| Reading moved | Largest change at typ, slow, fast (MHz) | Checks |
|---|---|---|
| Holds read from 20 ns instead of 30 ns | 0.09, 0.13, 0.31 | drift at most 0.085 MHz against 0.15 |
| Mid code at vlo and vhi read from 20 ns instead of 30 ns | 0.07, 0.32, 0.05 | drift at most 0.10 MHz |
| Reader admittance read from 20 ns instead of 30 ns | at most 0.12 fF and 0.5 µS on a node | |
| Low side of every code read at 5 ns instead of 10 ns | 0.55, 0.44, 0.73 | every reading passes |
| Low side read at 4 ns | 0.73, 0.44, 0.88 | every reading passes |
| High side read at 2 ns instead of 2.5 ns | 0.15, 0.20, 0.24 | every reading passes |

The holds and the mid code's settled runs are now read from 20 ns and the low side from 5 ns, with a tolerance of
0.35 MHz on a settled point and 0.75 MHz on a low-side reading. The high side stays at 2.5 ns, because its readings
from 1.5 ns are still up to 0.9 MHz from those at 2.5 ns and fall off by about a third every 0.5 ns. The DAC levels for the 12 codes of the steps come from operating points
of the DAC alone, a third circuit written beside the light deck, since the DAC has no input besides its codes and
supply. Its levels at codes 20, 21, 33, 40 and 41 at slow equal those of the full circuit to 1 µV. The priming runs
end with their first reading, and the DAC runs at codes 0 and 31 no longer return to the mid code, whose reading
only the amplitude steps at code 16 use.

A hold kicked to its own amplitude does not settle sooner. Code 31 at 0.25 V at slow with the real readers and an
8 mA kick still read 0.21 MHz below its point from 30 ns at 20 ns, against 0.13 MHz with the 10 mA kick, and code 0
at 0.95 V at fast with a 12 mA kick read 0.21 MHz above it, against 0.31 MHz. The tail is therefore not set by the
start.

The bench then gave the figures below (VCO bench, schematic, ngspice on PATH, machine shared by several workers),
against the runs before the change.

| Figure | typ before | typ | slow before | slow | fast before | fast |
|---|---|---|---|---|---|---|
| f_low (GHz) | 6.0022 | 6.0021 | 5.9210 | 5.9209 | 6.1385 | 6.1384 |
| f_high (GHz) | 6.5730 | 6.5729 | 6.4899 | 6.4899 | 6.6681 | 6.6684 |
| Least overlap (%) | 73.53 | 73.34 | 67.14 | 67.19 | 77.10 | 76.89 |
| Band table against settled points (MHz) | 1.11 | 1.15 | 1.67 | 1.92 | 0.57 | 0.53 |
| Largest single DAC step (MHz) | 0.695 | 0.695 | 0.675 | 0.674 | 0.700 | 0.693 |
| Window Kvco, least (MHz/V) | 108.6 | 109.1 | 84.3 | 86.4 | 101.8 | 102.2 |
| Least window-coverage ratio | 2.076 | 2.067 | 1.669 | 1.676 | 2.347 | 2.328 |
| Largest code step (MHz) | 20.66 | 20.66 | 20.84 | 20.84 | 19.16 | 19.21 |
| CPU (seconds) | 537 | 374 | 555 | 361 | 533 | 369 |

The tolerance set for the change was 0.35 MHz on a settled point, 0.75 MHz on the band table's worst difference,
0.05 MHz on a DAC step and 3 % on a Kvco or ratio figure. The settled ends moved by at most 0.32 MHz (code 0 at
0.95 V at fast), the band table's worst difference by at most 0.25 MHz, every DAC step by at most 0.049 MHz (code 16
at fast) and every Kvco and ratio figure by at most 2.5 %. The amplitude-step figure is the bench's reading noise
and moved from 0.043 to 0.004 MHz at typ, which puts the DAC step's reading noise near 0.05 MHz.

The bench now takes 6.0 to 6.3 CPU-minutes a corner, still 50 % over its budget. Of the 6.0 minutes at slow, the
holds with the real readers take about 1.85 (49 ns at 141 steps a CPU-second), the band table about 3.2 (550 ns on
the VCO alone with its priming runs), the DAC and amplitude steps about 0.8 and the mid code's settled runs about
0.3. The holds cannot be read much earlier, because code 31 at 0.25 V at slow already drifts 0.13 MHz across a
reading from 18 ns against the 0.15 MHz allowed. The band table is limited by its 64 starts from an operating point,
each of which must settle for 2.5 or 5 ns. Shorter reading windows would save about 0.3 CPU-minutes but would weaken the
growth check, which compares the first and last cycle of a window, so the windows stay at 6 cycles.

## Amplitude calibration

With the re-biased core the bench calibrates the amp code first, in two runs of 8 ns at band 16 with the real
readers, about 0.7 CPU-minutes. The bench then took 7.72, 7.41 and 7.31 CPU-minutes at typ, slow and fast (VCO
bench, schematic, ngspice on PATH, machine shared by several workers). An amplitude read from 5 ns of each run lies
within 0.5 % of one from 15 ns at typ, so the runs could be shortened to about 6 ns, which saves about 0.2
CPU-minutes and was not taken.
