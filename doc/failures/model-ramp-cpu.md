# model: model and ramp benches over their CPU budget

The model and ramp benches are budgeted at 3 CPU-minutes a corner each. An earlier ramp bench took 203, 194 and
188 CPU-seconds at typ, slow and fast (ramp bench, model), before the amplitude detector was fitted. At typ the VCO
runs took 121 seconds then, the dividers 12, the corner's filter, window, bias and helper 18, the Verilator build 21,
the four 22 ms ramps 28 and the 200 cold starts that place each start 2.6. The side temperatures already borrow the
55 C curve, gains and bank, and the ramps run with 10 sub-steps a reference period, which moved the peak phase error
by under 0.01 ps from 20.

## 1 Where the CPU goes

With the amplitude detector fitted from its block circuit, CI gave 381, 378 and 389 CPU-seconds for the model bench
and 454, 451 and 474 for the ramp bench at typ, slow and fast (model and ramp benches in CI, model fitted from the
schematic). The ledger of the model bench at typ in that run is listed below.

| Run | CPU-seconds |
|---|---|
| ampdet fit, 680 ns of block circuit at 20 steps a 6.4 GHz cycle | 119 |
| VCO scan runs at codes 0, 16 and 31, 9.3 ns each | 61 |
| VCO lock-code run, 13 points in 85 ns | 162 |
| filter, DAC, window, bias, helper and divider fits | 25 |
| Verilator build and runs | 17 |

The VCO deck with its readers runs at 150 to 170 steps a CPU-second, and at 50 steps a VCO cycle each nanosecond is
320 steps, so the VCO runs of the model bench (113 ns) and of the ramp bench (119 ns over three temperatures) cost
220 to 260 CPU-seconds by themselves. That is over the budget before any other fit runs. Each of their points needs
a whole reference period after a settled step, and each band code its own start (see the note on band codes
stepped inside one VCO run).

## 2 Amplitude detector fit

The testbench schedule ramps the amplitude at 0.2 mV/ns from 14 mV below each threshold to 14 mV above it and back,
which runs 680 ns. The fit now runs the same circuit in one paused ngspice run and turns each ramp 20 ns (4 mV) after
its output trips, instead of at the far end of the span. The rate, the start levels and the 100 ns hold at 0.60 V
are the testbench's, and the falling ahi ramp still runs on to 0.610 V before the step to 0.590 V, as in the
testbench. The amplitude is the voltage of a 1 nF capacitor charged by a current source, so each change of rate is
one alter. The run ends near 460 ns.

The detector's thresholds still move with the time since the run started. With 400 ns at 0.60 V before the first
ramp instead of 100 ns, ahi read 5.6 mV and alo 4.9 mV lower (fit deck at typ, schematic, ngspice on PATH). The
trips that the fit reads therefore depend on when they are taken, by a few millivolts. The new schedule reads the
alo trips 70 to 160 ns earlier than the testbench schedule, and alo comes out higher by the amount that follows. A
first version that stepped from the ahi trip straight down to 0.590 V read alo 4.1 mV high, and running the falling
ramp on to 0.610 V halved that.

The trip amplitudes of both schedules at typ are listed below (fit deck at typ, schematic, ngspice on PATH, both
decks run side by side).

| Figure | Testbench schedule | Turned at the trip |
|---|---|---|
| ahi_v (V) | 0.62458 | 0.62443 |
| alo_v (V) | 0.57680 | 0.57926 |
| ahi hysteresis (mV) | 7.41 | 7.70 |
| alo hysteresis (mV) | 2.81 | 3.85 |
| Steps | 87,207 | 59,077 |
| CPU-seconds | 129 | 96 |

## 3 Verilator build

Both benches build the model as one translation unit (VM_PARALLEL_BUILDS=0), and the model bench builds the
runtime library unoptimised as well. The split build compiled two precompiled headers and one file at a time. At
typ the model bench's build took 8.8 CPU-seconds against 19.1, and the ramp bench's optimised build 16.9 against
25.4 in a build alone, with the same ramp figures to every printed digit.

## 4 Tried and not taken

- KLU in the VCO decks made the lock-code run 13 % cheaper, but its operating point needed source stepping after
  both gmin methods failed, and every point read 0.03 to 0.06 MHz higher, so the start state differs.
- Without the middle reference point of the lock-code run, the drift correction moved the amp gain from -0.108 to
  -0.252 MHz a code.
- Without the 0.5 V shape point, Kvco moved by 0.1 to 0.3 % at the lock point and the window edges and the table by
  up to 0.49 MHz, for 6 % of the run. The point stays.
- Five ramp sub-steps a reference period instead of 10 saved about 2 CPU-seconds a ramp and moved the peak phase
  error by 0.13 ps.

## 5 Result

Every figure of the rows came out unchanged to the last printed digit at all three corners: lock_time_us,
bandwidth_mhz and peaking_db of the model bench, and slips, lol_flags, peak_phase_ps and dac_steps of the ramp
bench. The trip amplitudes moved by -0.9 to +0.7 mV (ahi) and -0.3 to +2.7 mV (alo), within the few millivolts
that their timing alone gives (section 2). The fit now takes 57,000 to 65,000 steps against 87,207.

The CPU-seconds of each bench are listed below. The runs were made with `signoff sim` (schematic, ngspice on
PATH) on a machine shared by several workers at a load of 4 to 8, and the before runs at slow and fast are those
of CI. The unchanged VCO runs took 1.08 to 1.34 times their CPU in CI, so the last column estimates each total at
CI's load: CI's total less 25 % of its ampdet fit and less the build saving scaled by that ratio.

| Bench | Corner | Before in CI | Before here | After here | After at CI's load |
|---|---|---|---|---|---|
| model | typ | 381 | 457 | 351 | 343 |
| model | slow | 378 | | 388 | 338 |
| model | fast | 389 | | 431 | 354 |
| ramp | typ | 454 | 516 | 466 | 416 |
| ramp | slow | 451 | | 532 | 413 |
| ramp | fast | 474 | | 545 | 430 |

Both benches are still over their budget, mainly from the VCO runs of section 1, which alone take 221 to 230
CPU-seconds in the model bench and 256 to 279 in the ramp bench in CI.
