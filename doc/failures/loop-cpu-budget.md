# loop: whole transistor loop over its CPU budget

The loop bench is budgeted 24 CPU-minutes a corner (architecture, section 5). With the preset runs cut to about
3.7 CPU-minutes and the model comparison at 1.5, the bench took 37.5, 49.0 and 36.0 CPU-minutes at typ, slow
and fast in the ngspice on PATH (loop bench, schematic). The 500 ns transient alone took 1931 CPU-seconds at typ,
about 82 steps a second. Slow settled in 470 ns, so its run went on to 715 ns and cost 2623 CPU-seconds.

The whole deck runs at 70 to 84 steps a second here against the 140 measured before the sampler's redesign. On
an 8 ns run of the same deck on this machine, the redesigned sampler (100 devices and kit cells against 37) gave
69.5 steps a second and the earlier one 90.6, so the sampler adds about 30 % to every whole-deck step. At 50 steps
a VCO cycle and at least 500 ns, the whole loop cannot meet 24 CPU-minutes at this speed, and at slow it passes
the 30 CPU-minutes beyond which the architecture asks for the split run (behavioural settling with the fitted
oscillator and dividers, then ten reference cycles on transistors from lock).

With the amplitude detector placed and enabled, the bench at typ took 47.9 CPU-minutes (loop bench at typ, ngspice
on PATH, schematic): 4.4 in the start runs (four VCO runs and two open-loop runs), 41.5 in the 490 ns transient
(219,883 steps in all) and 2.0 in the model comparison. The machine ran at a load of 10 to 11 on 8 cores during
that run, and an open-loop run of the same deck took 55 CPU-seconds at a lighter load against 60 to 65 under it,
so part of the rise is contention. The start runs hold to about 4 CPU-minutes; the transient alone is over the
24 CPU-minute budget, and no cut of the start runs brings the bench within it.
At slow the same bench took 58.1 CPU-minutes under the same load: 5.9 in the start runs (three open-loop runs),
50.2 in a transient that settled in 405 ns and so ran to 618 ns, and 1.9 in the model comparison.

The loop bench now splits the loop as the architecture allows beyond 30 CPU-minutes: a settling run with a fitted
oscillator and divider (model/osc_fit.sp) in place of vco, buf, ampdet and the dividers, then the whole transistor
deck from the settling run's end state for 20 reference cycles and more, in steps of 4 up to 36, while the lock test
fails. The settling deck runs at about 97 steps a CPU-second against 69 for the whole deck, because sspd alone costs
about half of every step that is left (a 10 ns run of the settling deck took 32.6 CPU-seconds with sspd and 16.1
without). The split run therefore misses the budget too. The figures of the loop bench (schematic, ngspice on PATH,
on a machine shared with other benches) are listed below in CPU-seconds.

| Corner | Start runs | Settling run | Transistor run | Model fit and comparison | Total |
|---|---|---|---|---|---|
| typ | 247 | 2253 (632.5 ns) | 870 (36 cycles, 180 ns) | 124 | 3495 (58.2 minutes) |
| slow | 238 | 2197 (647.5 ns) | 549 (20 cycles, 100 ns) | 110 | 3096 (51.6 minutes) |

At typ the transistor run needed 36 cycles, because the fitted oscillator runs about 0.2 MHz from the transistor
VCO at the same vctrl once the sampler is enabled (the open-loop runs that fit it hold ss_en low). The settling run
therefore settles 1.9 mV of C1 away from the transistor loop's own point, and the transistor run drifted by up to
0.19 ps a cycle after the handover (span 2.11 ps over 16 cycles at 32 cycles, 1.68 ps at 36). A fit of the
oscillator's frequency with the sampler enabled would bring the transistor run back to 20 cycles, about 540
CPU-seconds. The settling run alone, 500 ns and more at T/50, still needs about 2200 CPU-seconds at this speed.

At fast the settling run read settled at 500 ns (loop bench at fast, schematic, ngspice on PATH): start error
47.1 ps, settling time 400 ns, span 1.28 ps and 17.0 ppm over the last 16 cycles, after about 1400 CPU-seconds for
161,192 steps. The run was stopped on its way to 620 ns, so fast has no transistor run, lock figure or CPU total yet.

The settling run's maximum step was then taken coarser than T/50, because its tank is the fitted oscillator's ideal
source. Each row below reruns CI's settling deck of the typ corner (ngspice on PATH, fitted oscillator with the
schematic sampler, loop and filter) with the bench's own stopping rule, on a machine at a load of about 2 to 4,
against CI's T/50 run of the same deck. The deviation is the largest difference of the per-cycle phase error from
the T/50 run's, and model_error_pct is the model against each run from the same start.

| Step | Steps | CPU-seconds | Settling time (ns) | Run (ns) | Span (ps) | Period error (ppm) | Deviation (ps) | model_error_pct |
|---|---|---|---|---|---|---|---|---|
| T/50 (CI's run on main) | 207,303 | 2132 | 415 | 632.5 | 0.855 | 11.40 | | 7.67 |
| T/25 | 104,417 | 1069 | 415 | 632.5 | 0.853 | 11.29 | 0.03 | 7.64 |
| T/15 | 62,526 | 723 | 410 | 625 | 0.878 | 11.35 | 0.08 | 7.61 |
| T/12 | 50,918 | 601 | 415 | 632.5 | 0.845 | 11.89 | 0.65 | 7.65 |
| T/10 | 42,317 | 525 | 410 | 625 | 0.886 | 10.84 | 0.37 | 7.68 |

The deviation does not fall steadily with the step (T/12 lies further from T/50 than T/10), so a step is taken only
where it has been compared. At slow, CI's settling deck at T/15 deviated by up to 0.29 ps from its T/50 run, and
that was enough to move the measured settling time from 425 ns to 265 ns. In the T/50 run the 16-cycle windows of
the tail that start at cycles 60 to 76 span 1.91 to 2.01 ps, so the last window at 2 ps or more (cycle 69) lies on
the lock test's own limit, and at T/15 the largest of them reached 1.996 ps. The settling time at slow is therefore
ill-conditioned, and any small change of the run can move it by 150 ns. The bench therefore runs the settling run
at T/25, where the typ figures moved by 0.04 ps and 0.03 of model_error_pct, and the transistor run keeps T/50.

The fitted oscillator's offset from the transistor VCO is not the sampler's doing. CI's typ open-loop deck with
ss_en high read 6401.13, 6401.27 and 6401.19 MHz over three reference periods once the pump's move of vctrl was
taken out along the fitted gain, against 6401.18 MHz with ss_en low, so a fit with the sampler enabled changes f0
by less than 0.1 MHz. The offset is the whole deck's own slow settling. Against the fitted line at the same mean
vctrl, CI's typ transistor run started 0.33 MHz fast, crossed the line after 12 cycles and lay 0.12 MHz slow after
35, and a 100 ns open-loop run of the whole deck from the same presets (ss_en low) went from 0.36 MHz fast to 0.03
MHz slow over 19 cycles while vdc fell from 257.0 to 254.9 mV and vtrk from 599.3 to 598.6 mV, both still moving.
The VCO runs fit one settling of 7.5 ns over their 20 to 40 ns, so the fitted frequency misses this slower part,
and the transistor run has to follow it from the handover. A start of the transistor run's VCO nodes, and of vtrk
(behind the DAC's 41 ns filter), at their oscillating values in the whole deck would be the fix; it was not tried.

A smaller start would shorten the settling run only where 1.5 times its settling time falls under 500 ns. The
fitted model of CI's typ corner (Verilator, compare parameters of that run) settled in 295 ns from the bench's
start (154 ppm, 40.5 ps from its final error), 220 ns from 154 ppm and 20.3 ps, and 175 ns from 110 ppm and 29.1
ps, while the transistor settling run took 415 ns from the start for which the model gave 295 ns. A start near the
architecture's minimum start of 100 ppm and 20 ps might therefore bring typ to the 500 ns floor, saving about a
fifth of the settling run, but the start has landed 2 to 15 ps beyond START_OFFSET at the three corners, a spread
that an offset near 20 ps would have to absorb, so it was not tried on the transistor deck.

With the settling run at T/25 the loop bench took 38.8, 33.3 and 37.6 CPU-minutes at typ, slow and fast (loop
bench, schematic, ngspice-45 on PATH, typ and slow run side by side at a load of about 4, fast afterwards beside
other benches). All three locked. The settling run's phase errors stayed within 0.08 ps of CI's T/50 run at slow
and within 0.23 ps at fast, with settling times of 420 ns against 425 and 395 ns against 400. The figures and the
CPU-seconds of each part are listed below.

| Corner | Start error (ps) | Start error (ppm) | Settling time (ns) | Settling run | Transistor run | Transistor span (ps) | model_error_pct | Start runs | Settling run CPU | Transistor run CPU | Model fit and comparison | Total |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 41.98 | 153.9 | 415 | 632.5 ns | 36 cycles, 180 ns | 1.68 | 7.64 | 222 | 996 | 980 | 126 | 2325 (38.8 minutes) |
| slow | 55.41 | 115.6 | 420 | 640 ns | 24 cycles, 120 ns | 1.48 | 13.44 | 222 | 960 | 690 | 126 | 1999 (33.3 minutes) |
| fast | 45.41 | 149.5 | 395 | 602.5 ns | 20 cycles, 100 ns | 1.38 | 5.07 | 360 | 1130 | 635 | 131 | 2256 (37.6 minutes) |

The transistor run now costs as much as the settling run at typ. At slow it spanned 2.06 ps over the 16 cycles
ending at its 20th (CI's run had 1.96 ps there), so it went on to 24, and typ again needed 36; both follow the
whole deck's VCO settling described above. Were the transistor run to start its VCO settled and lock in 20 cycles
(about 550 CPU-seconds), with the start runs and comparison near 350, a corner would still need about 1900
CPU-seconds (32 minutes) with this settling run, or about 1690 (28 minutes) with the settling run at the 500 ns
floor and T/25 (about 790 CPU-seconds), both over the 24 CPU-minutes while the sampler stays on transistors in the
settling run.
