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
