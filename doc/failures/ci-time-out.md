# CI: the sign-off run outlasted CI's 120 minutes

## Failure

CI stopped the sign-off run of the tracking-slice VCO (commit e04aa23) at its limit of 120 minutes, before any
verdict. A clean clone of the same commit run by .ci/run on a machine of the same kind (8 cores) showed why. The
unit tests and the preset check took under 2 minutes, and the benches then ran 8 at a time in the order of the
specification's rows: vco, model, ramp and spur first, then the loop. The three loop runs started 24 to 25 minutes
in, and each took over 85 CPU-minutes: at typ 993 CPU-seconds of start runs, 548 of model fits, 2448 of settling
run (565 ns) and 1570 of transistor run (140 ns). The loop at fast ran its settling run for 740 ns, from 28 to 78
minutes after its start, and was still in its transistor run at 116 minutes. The planted faults run after all the
benches, and the pump-mirror fault reruns the model bench at all three corners.

## Cause

Every bench costs about twice the CPU that the architecture's budget table was drawn from. CI's settling deck of
the typ corner ran 93,455 steps at T/25 in 2121 CPU-seconds at a load of 2 to 6 (ngspice on PATH), where the same
kind of deck took 1069 CPU-seconds for 104,417 steps in the run recorded in doc/failures/loop-cpu-budget.md, and the
model bench's VCO lock-code run took 614 to 647 CPU-seconds with the tracking-slice VCO, the earlier VCO, the
earlier sampler or the earlier detector alike (four runs side by side, schematic), so no circuit change made the
rise. At a load of 8 each run is a further 1.5 to 1.7 times slower than alone (the typ settling deck: 2.56
CPU-seconds a ns alone, 4.3 in CI). Over 90 % of each step is the PSP model's evaluation. The settled DAC-step bench
and the far bench, added since the last CI run that passed, add about 120 CPU-minutes at this speed.

## Fix

Figures stay as they were; only the order of the runs and the settling run's step change.

- The fits of a bench that do not depend on each other run side by side on the cores that the machine's load
  leaves idle: after the DAC fit, the detector, filter, window, bias and helper fits, and with them the model and
  ramp benches' scan runs; the DAC-step bench runs its detector fit beside its scans. Where the machine is full, as
  in the first half of a sign-off run, they run one after another. A first version ran them side by side always;
  in CI it slowed the benches of the first wave, the VCO bench took 30 minutes instead of 25, and the loop started
  later. Each child's own CPU is read when it is reaped, so the CPU figures stay per run.
- The ramp bench calibrates 0, 55 and 110 C before any lock run, so at slow and fast, where a temperature has no
  amp code in the detector's window, it stops after its calibrations (8.3 and 13.4 CPU-minutes in CI against 16.8
  and 29.5 before).
- The loop bench's settling run takes steps of T/16 instead of T/25. On CI's settling deck at typ the phase error
  of every reference cycle stayed within 0.084 ps of the T/25 run, vctrl within 0.05 mV, the settling time at 370
  ns and the span at 0.950 ps against 0.957, for 1571 CPU-seconds against 2121 (both decks run to 575.5 ns side by
  side, ngspice on PATH). T/20 stayed within 0.034 ps for 1757. At slow an earlier settling deck at T/15 moved its
  settling time from 425 to 265 ns (doc/failures/loop-cpu-budget.md), because a window of the tail lay on the lock
  test's 2 ps; the slow run now settles in 225 ns and runs to the 500 ns floor, so its length does not follow the
  settling time there.

The model, ramp and DAC-step benches at typ printed the same figures to the last digit as CI's run of e04aa23
(signoff sim at typ, schematic); the model bench took 14.4 minutes of wall time beside two other benches.

## Result

CI's run of .ci/run on a clean clone (commit bb6639b, 8 cores, ngspice on PATH, schematic) ended with SIGNOFF OPEN,
both planted faults caught and every miss listed, in 111.7 minutes of wall time: 1 for the unit tests and the preset
check, 98 for the benches and 13 for the faults. The loop's three corners started 22 to 26 minutes in and locked at
all three (spans 1.59, 1.95 and 1.31 ps; settling times 370, 225 and 475 ns); the loop at fast ended 99 minutes in.
The bench runs took 663 CPU-minutes in all (benches/cpu_report.py), against 240 in the architecture's budget.

## Still open

The run keeps under CI's 120 minutes by 8 minutes only, against the architecture's 60 and the specification's aim of
30. The loop at fast is the chain that sets it: 25 minutes of start runs and model fits, 30.5 of settling run and
17.5 of transistor run and comparison, started once five benches of the first rows have ended. Two overlaps would
keep every figure: the first amp-code reading of each calibration beside the detector fit, and the model
comparison beside the transistor run, about 3 minutes together at fast. The larger cuts need the circuits to cost
less a step: sspd (215 transistors with its kit cells), dzcp (155) and pfd (78) take most of the settling run's
steps, and the whole deck's step costs about 11 CPU-seconds a ns beside seven other runs.
