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

## 6 VCO alone with the readers' admittance

The VCO bench replaces its readers (sspd, buf, div2 and ampdet) by the admittance that they show at the oscillation's
fundamental, read through zero-volt sources in their tank branches, and runs the VCO alone with it at about 940 steps
a CPU-second (see the note on the VCO bench's CPU budget). The same circuit was tried in the fits of the model and
ramp benches and was not taken, for the reasons in section 6.3.

### 6.1 The sampler limits the method

Every reference edge of a VCO fit run gives one sample of the sampling pump, and the sampler fit takes its pump curve,
sampling delay, on-time and far threshold from those samples. The VCO alone has no sampler, so every sample must come
from a run with the real readers, and each costs a reference period of 5 ns at about 140 steps a CPU-second. The
samples taken at the scan codes also fix the sampling delay, because only samples off 6.4 GHz tell delays one VCO
period apart.

The first version ran one loaded run of eight reference periods at code 16 (the lock code is not known before the
scans), and the scans and the lock-code run on the VCO alone. At typ the sampling delay came out 467 ps instead of
146 ps, two VCO periods later, and Kd rose by 7.4 % and the bandwidth at the lock point from 4.229 to 4.557 MHz (model
bench, typ, schematic, ngspice on PATH). The ramp bench failed at typ, since its pump curve at 55 C had no zero of
positive slope.

### 6.2 Circuit as built

The scans keep their real readers, as do the lock-code runs at 0 and 110 C in the ramp bench, where each point is also
a sample. After the scans a loaded run at the lock code holds the lock-code run's first point (vctrl 0.6 V, amp code
8, mid DAC) for one reference period and, after a 1.25 ns gap, for five more. It gives six samples, the start-up
reading of the lock-code run, vbn, and each tank node's reader admittance over its last five periods. The lock-code
run then runs on the VCO alone, with vbn held at the loaded run's mean, the 28 fF tank wire kept, each node's reader
capacitance to ground and the readers' loss as one resistor across the tank. The model bench runs this at the corner
and the ramp bench at 55 C. Light scans ran at about 960 steps a CPU-second and the light lock-code run at about 950.

### 6.3 Result

The change was to be taken only with the table within 1 MHz inside the window, Kvco at the lock code and Kd each
within 2 %, and the ramp rows within a few slips and DAC steps. Together 2 % on Kvco and 2 % on Kd move the bandwidth
by up to 4 %, and the lowest bandwidth at slow (3.105 MHz) is 3.5 % above its 3 MHz limit, so a larger move could take
a row out of its limit with no change of the circuit. The fit moved as listed below, after against before (model and
ramp benches, schematic, ngspice on PATH, before from the runs of section 5). The table is taken over the window (0.39
to 0.80 V) at every code, and Kvco is the largest change of the table's slope at the lock code over the window grid.
In the ramp bench the side tables are compared after the difference in their table offset is taken out.

| Bench | Corner | Table (MHz) | Kvco at the lock code | Kd | Amp gain (MHz a code) | DAC gain |
|---|---|---|---|---|---|---|
| model | typ | 0.17 | 1.7 % | -1.9 % | -0.108 to -0.070 | +0.4 % |
| model | slow | 0.19 | 2.6 % | +2.2 % | -0.065 to -0.003 | -1.0 % |
| model | fast | 0.34 | 1.2 % | -2.0 % | -0.129 to -0.122 | -0.5 % |
| ramp, 55 C | typ | 0.74 | 2.1 % | +4.4 % | -0.092 to -0.058 | +3.6 % |
| ramp, 55 C | slow | 0.73 | 5.6 % | +2.7 % | -0.096 to -0.043 | +4.4 % |
| ramp, 55 C | fast | 0.86 | 3.9 % | +0.2 % | -0.454 to -0.390 | +2.0 % |

The amp gain is the frequency step of one amp code, and with the real readers it holds the change of their capacitance
with the amplitude. The fixed admittance of the VCO alone leaves that part out, so the gain fell by 6 to 96 %. The far
threshold moved by up to 13.5 ps (ramp bench at 55 C, typ) with six loaded samples in place of the lock-code run's
samples.

The rows' figures before and after are listed below (same runs).

| Bench | Corner | Figure | Before | After |
|---|---|---|---|---|
| model | typ | lock_time_us | 8.92 | 8.92 |
| model | typ | bandwidth_mhz | 4.229, 4.258, 4.026 | 4.174, 4.190, 3.947 |
| model | typ | peaking_db | 1.026, 1.023, 1.059 | 1.035, 1.034, 1.073 |
| model | slow | lock_time_us | 12.92 | 12.92 |
| model | slow | bandwidth_mhz | 3.754, 3.753, 3.105 | 3.836, 3.885, 3.189 |
| model | slow | peaking_db | 0.966, 0.966, 1.092 | 0.953, 0.946, 1.073 |
| model | fast | lock_time_us | 12.92 | 12.92 |
| model | fast | bandwidth_mhz | 4.189, 4.449, 5.491 | 4.141, 4.406, 5.402 |
| model | fast | peaking_db | 1.204, 1.160, 1.016 | 1.212, 1.166, 1.027 |
| ramp | typ | slips, lol_flags, peak_phase_ps, dac_steps | 191, 1, 90.69, 47 | 196, 1, 90.51, 46 |
| ramp | slow | slips, lol_flags, peak_phase_ps, dac_steps | 183, 1, 121.27, 52 | 209,228, 1, 122.92, 33 |
| ramp | fast | slips, lol_flags, peak_phase_ps, dac_steps | 175, 1, 124.22, 63 | 203, 1, 124.22, 63 |

At typ and fast the slips rose by 5 and 28. At slow the falling ramp from the vhi edge slipped 209,228 cycles against
166, with no amp step against 8 and 32 DAC steps against 52. Its amp and DAC gains at 55 C had moved by -55 % and
+4.4 %. The bandwidth, peaking and lock time of the model bench stayed inside their limits, but a fit that moves the
ramp so far cannot be taken.

The CPU-seconds are listed below (same runs, machine shared by several workers).

| Bench | Corner | Before | After | VCO runs before | VCO runs after |
|---|---|---|---|---|---|
| model | typ | 351 | 284 | 242 | 173 |
| model | slow | 387 | 278 | 280 | 169 |
| model | fast | 431 | 274 | 294 | 159 |
| ramp | typ | 466 | 415 | 314 | 261 |
| ramp | slow | 532 | 395 | 343 | 243 |
| ramp | fast | 545 | 423 | 358 | 259 |

The saving is bounded by the samples. The model bench's VCO runs are still 159 to 173 CPU-seconds, of which the scans
take 58 to 66 and the loaded run 76 to 83. Taking the amp step and the DAC step into the loaded run would keep both
gains on the real readers and add samples at a second amplitude, at about 15 CPU-seconds a step.

With the amplitude calibration on the re-biased core, the ramp bench at typ took 872 CPU-seconds, 830 of them in
ngspice (628 before the amp points were given 6 ns to settle). The fitted ampdet takes about 90, the six calibration
runs about 140 and each of the three lock runs with its amp steps 105 to 135 (ramp bench at typ, schematic, ngspice on
PATH). Under signoff's 10-minute limit the bench did not finish on the shared machine, so its figures come from the
same bench run by signoff with a 40-minute limit in a scratch configuration.
