# VCO: one DAC step over 1 MHz at fast once the tracking varactor has settled

Drift tracking must move the VCO by at most 1 MHz a DAC code. The VCO bench read its DAC steps 0.3 ns after each
step, over six VCO cycles, while the tracking pair's gate node vp was still settling through its 40 µm rppd bias
resistor, so it read only part of each step (0.894 MHz at most at fast, band 0). The settled DAC-step bench
(benches/dac_step.py) holds each DAC level 5 ns before a 5 ns window and reads each step as A, B, A at the lock code,
the calibrated amp code and the lock point. On the single tracking pair it read 1.115 MHz from code 34 to 35 at fast,
1.029 from 38 to 39 and 0.973 from 42 to 43 (lock code 15, amp code 2, vctrl 0.683 V; `signoff sim
signoff/coatrap.toml dacstep --corner fast`, schematic, ngspice on PATH).

## Cause

The tracking pair shared vp, gate at 0.9 vdd, with the middle loop slice. Its capacitance falls as vtrk rises past
vp less a threshold, so the whole tracking range sat in one step of the varactor curve, across codes 30 to 46 at
fast, and the small swing of the fast corner's low amp code keeps that step steep. A development staircase of the
VCO alone at fast (band 16, amp code 2, vctrl 0.83 V, fixed 70 fF and 8 kΩ loads in place of the readers, levels
held 5 ns) read 1.05 MHz a code over codes 36 to 40 and 31 MHz over codes 8 to 60.

## Attempts

Both attempts split the tracking varactor in two slices on their own gate nodes, biased at vdd and at a new 0.7 vdd
tap of the loop varactors' bias string, each coupled to the tank through its own MIM (4.85 and 4.6 µm) with 0.3 µm
channels. The middle loop slice's node vp kept a 2.5 µm MIM in place of the removed pair, the coil went from 0.7475
to 0.730 nH to hold the range, and the core's unit current from 1.67 to 1.73 times the constant-gm current. The
figures come from the same development staircase at fast.

| Slice width (µm) | Largest step over four codes, a code (MHz) | Range over codes 8 to 60 (MHz) | Taken |
|---|---|---|---|
| 2.5 | 0.56 | 24.8 | no: 20 % less tracking range than the single pair |
| 4.17 | 0.76 | 32.0 | yes |

With 4.17 µm slices the VCO bench at slow stopped on its amplitude floor: code 31 at 0.25 V read 0.289 V at amp code
14 (`signoff sim signoff/coatrap.toml vco --corner slow`, schematic). The low loop slice went from 4.4/0.5 µm to
7.33/0.3 µm (two fingers, the same gate area), and every row of the VCO bench then held at slow.

## Fix

The two 4.17/0.3 µm slices put their capacitance steps in the lower and upper halves of the DAC scale. The settled
DAC-step bench's figures on the present circuit, the VCO bench's and the ramp bench's are given in the datasheet,
section 6.6. The VCO bench now holds each DAC level 5 ns and reads single steps from codes 18, 22, 34, 42 and 48.
