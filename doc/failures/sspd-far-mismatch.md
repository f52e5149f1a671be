# sspd: far under mismatch

far was read without mismatch until the far bench (benches/far.sp) ran sspd with the top level's bias block over
ten fixed mismatch seeds at typ. Each sample finds the pump's zero-charge point, sits on it for one cycle, then
steps out on each side by 12 ps until far sets and bisects the last step to 1.5 ps. The first version of the bench
tested far only at a quarter period from the lock point; that reads a side as never set when the sampler's offset
moves the held error's peak away from the lock point, so the bench now steps out to 48 ps.

## Cause

The held error is a sine of the phase error, and far's threshold sits at 0.8 of its peak (23 ps of 39), where the
sine has flattened. Between the threshold and the peak the summing nodes l1 to l4 moved by about 10 mV (nominal run
of the bench with the nodes saved). By hand calculation from the kit's mismatch parameters, each 0.5/0.5 µm copy
offsets them by about 7 mV, each threshold diode by 8 to 12 mV and each latch's 1.5/0.13 µm input pair by about 12
mV. Runs with the kit's mismatch switched off (mm_ok = 0) in all but one group of devices, seeds 1 to 4, gave the
lag and lead edges below (first form of the bench with six bisection steps, run outside signoff with the kit's
mismatch sections and the same seeds, schematic, ngspice on PATH; 23.96 and 22.43 ps without mismatch).

| Group with mismatch | Seed 1 | Seed 2 | Seed 3 | Seed 4 |
|---|---|---|---|---|
| summing copies xmc1b to xmc4r | never, 7.27 | 14.83, never | never, 18.41 | 27.10, 22.34 |
| latches | 28.74, never | never, 13.88 | 23.72, 17.78 | 26.49, 5.25 |
| threshold copy, its diodes, bleeds and valley detector | never, never | never, never | 23.74, 22.64 | 26.47, 24.19 |
| transconductor (pair, tails, diodes, bleeds) | never, 19.83 | 23.09, never | 20.99, never | 25.32, 20.45 |
| pump copies and mirror | 22.83, 24.17 | 20.42, 25.97 | 24.21, 22.79 | 24.06, 24.16 |
| summing loads and cascodes | 23.86, 23.14 | 23.98, 21.79 | 21.89, 21.44 | 24.03, 23.57 |

The transconductor's group shows a second cause, and alone moved the zero-charge point by −6.5 to +4.4 ps (the
pump's group by −4.2 to +3.1 ps). far read the diode currents that also drive the pump, so an offset there moved
the lock point and far's window together in current, but not in phase: the lock point moved along the steep middle
of the sine and the threshold near its flat top. A pump offset worth about 5 ps of phase then leaves one side never
set. With every device of far's own free of mismatch, seeds 1 to 10 still left far never set on one side on two
samples (zero-charge points 10.1 ps and 5.1 ps off) and put two edges at 31.1 and 30.5 ps.

## Attempts

Each attempt below was run on the first form of the far bench outside signoff (ten seeds unless stated) and on the
sampler testbench (benches/blocks/sspd.sp), schematic, ngspice on PATH. Kd is given against the circuit before the
change, 5.709, 4.970 and 6.638 µA/rad at typ, slow and fast.

| Attempt | far (ps) | Kd at typ, slow, fast | Outcome |
|---|---|---|---|
| NMOS pairs (4/0.5 µm halves) reading the transconductor's and the threshold copy's sources, 30 kΩ loads, old latches | 17.8 and 17.6 nominal, edges 5.9 to 31.4 | not run | the window centres on zero held error and no sample left a side unset, but the threshold sat 5 ps low |
| as above with 20 kΩ loads, no MIM on l1 to l4, 3/0.5 µm latch inputs, 6.1 µm coupling capacitors | 23.35 and 23.04 nominal, edges 13.0 to 37.6 (nine seeds), none set at the lock point | +12 %, +7 %, +13 % | the pair gates on ta and tb add charge through the pump window; fast's bandwidth (5.96 MHz at a window edge) would leave its row |
| the old circuit with only those pair gates added on ta and tb | | +7.5 % at typ | the gates alone carry most of the rise |
| the old circuit with the copies' gates taken off the diode nodes | | +0.5 % at typ | |
| halves of 6/0.34 and 8/0.25 µm | | +14 % and +17 % at typ | wider gates add more |
| xrdeg 79.7 µm | | +3.0 %, −1.9 %, +4.4 % | |
| xrdeg 85.3 µm, second delay cell before the latch clock, 6.4 µm capacitors | 25.3 and 25.2 at typ, 30.6 and 31.7 at fast_hot | −0.8 %, −6.4 %, +0.5 % | the later decision narrowed the corner spread; Kd·R at slow fell to 0.92 of typ |
| halves of 2/0.5 µm, xrdeg 77.5 µm, 5.36 µm capacitors | see below | −0.9 %, −4.0 %, −0.2 % | kept |

## Fix

far now compares voltages instead of mirrored currents. One NMOS pair of 2/0.5 µm halves reads the transconductor's
sources ta and tb, which follow the held error, and a matched pair reads the threshold copy's sources sa and sb.
Each device is split into two halves, one for each decision, and the halves sum on the rppd loads l1 to l4 without
MIM. The latches have 3/0.5 µm inputs and 2/0.26 µm cross-coupled pairs and decide two delay cells after the pump
window opens. xrdeg is 77.5 µm long, 12 % longer than before, because the pair gates raise Kd, and the threshold
copy's coupling capacitors are 5.36 µm. The summing copies, their cascodes and the cascode bias are gone.

The sampler testbench (schematic, ngspice on PATH) then reads the figures below, with the circuit before the change
in parentheses.

| Corner | Kd (µA/rad) | Kd·R against typ | far threshold, lag and lead (ps) | Power (mW) |
|---|---|---|---|---|
| typ | 5.656 (5.709) | 1 | 22.63, −21.83 (22.96, −22.20) | 2.24 (2.23) |
| slow | 4.772 (4.970) | 0.941 (0.970) | 20.58, −23.76 (20.38, −23.07) | 2.31 (2.30) |
| fast | 6.626 (6.638) | 1.053 (1.045) | 24.50, −20.11 (24.55, −20.71) | 2.70 (2.68) |
| slow_cold | 4.600 (4.698) | 0.890 (0.900) | 20.26, −21.76 (20.12, −21.28) | 1.51 (1.49) |
| fast_hot | 5.835 (5.968) | 0.944 (0.957) | 25.10, −25.74 (25.54, −26.26) | 3.41 (3.41) |
| slow_bcs | 5.501 (5.694) | 0.874 (0.896) | 21.66, −24.49 (22.37, −24.80) | 1.97 (1.96) |
| fast_wcs | 5.231 (5.265) | 1.031 (1.028) | 23.22, −22.32 (23.11, −22.42) | 2.64 (2.63) |

The far bench in its present form gave the figures below before and after the change (signoff sim far, schematic,
ngspice on PATH), where 48 ps means that far stayed clear out to the bench's reach.

| Sample | Before: at lock, lag, lead (ps) | After: at lock, lag, lead (ps) |
|---|---|---|
| 1 | 0, 14.20, 18.80 | 0, 28.90, 11.60 |
| 2 | 1, 0, 0.19 | 0, 21.30, 26.70 |
| 3 | 0, 48, 27.79 | 0, 17.50, 36.50 |
| 4 | 0, 21.56, 12.94 | 0, 21.56, 15.94 |
| 5 | 0, 8.03, 11.47 | 0, 29.94, 48 |
| 6 | 0, 36.05, 48 | 0, 30.36, 34.14 |
| 7 | 0, 20.27, 48 | 0, 21.72, 20.28 |
| 8 | 0, 14.04, 48 | 0, 14.46, 36.54 |
| 9 | 0, 18.39, 22.11 | 0, 14.58, 34.92 |
| 10 | 0, 30.59, 48 | 0, 24.59, 30.91 |
| no mismatch | 0, 23.05, 23.34 (first form) | 0, 23.10, 21.90 |

After the change far is clear at the lock point on every sample and sets on both sides within the reach on nine of
ten, against set at the lock point on sample 2 and never set on one side on samples 3, 6, 7, 8 and 10 before. Only
samples 2 and 7 keep both edges inside 16 to 30 ps, so the rows far_lag and far_lead stay listed. The sum of the
two edges, which the lock point does not move, ranges from 37.5 to 64.5 ps on nine samples against 45.0 ps without
mismatch, so far's own pairs and latches still move each edge by several ps. Larger pairs would load ta and tb
further and need a longer xrdeg, which moved Kd·R at slow outside its share in the attempts above. The difference
of the two edges follows the distance between the zero-charge point and the held error's zero, about 10 ps on
samples 3, 8 and 9. The pump copies, diodes and bleeds set that distance, so it is the sampling path's static
offset rather than far's.

The spur bench at typ reads −75.10 dBc and the model bench at typ 11.72 µs of lock time, 4.17 to 4.77 MHz of
bandwidth and at most 1.04 dB of peaking with the new circuit (signoff sim, schematic, ngspice on PATH).
