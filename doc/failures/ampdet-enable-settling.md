# ampdet: outputs wrong for microseconds after an enable from off

The amplitude calibration reads ahi and alo 28 clocks (0.28 µs) after it raises the detector's enable and every
30 clocks after that. The detector was powered down with en low, and after an enable it read wrong for far longer.
The enable bench (benches/ampdet_enable.sp, both tanks fed at 6.4 GHz through 100 Ω with 28 fF of route, tank
common mode from the block testbench's gate-bias replica) found 5, 7 and 5 of its 20 readings wrong at typ, slow and
fast, with outputs still wrong at the end of its run 1.5 µs after the enable (signoff sim ampdet_enable,
schematic). At typ the 0.60 V tank read alo at every reading.

## Cause

The reference is a bandgap core whose PMOS mirrors, all on pb, are 20 µm long, about 47 pF of gate. With en low, pb
was pulled to vdd. After the enable the start-up pulled pb down while st stayed high, and the drains of the long
mirrors (d1, xn and the string, so) went as far as 2.7 V below ground as their channels formed, because the
channel charge of a 20 µm device is drawn from its drain while its gate moves. The core started only when pb had
passed its operating point, about 0.12 V low at typ, and the amplifier on pb, with a tail of twice the core current,
slewed it back at about 0.1 V/µs. The window is the core current times a resistor string, and 1 mV on pb moves it
by about 3 %, so the outputs stayed wrong until pb had settled within about 1 mV.

## Attempts

The attempts below were development runs of one detector with its own 0.60 V tank, from an operating point with en
low, on the schematic with steps of a fifth of the tank period, at the tank common mode given.

| Change | Tank common mode (V) | Outputs right from |
|---|---|---|
| None | 0.45 typ, 0.49 slow | only from 3.93 µs to the run's end at 4 µs at typ; still wrong at 4 µs at slow |
| Clamps on d1, d2, xn, glo, ghi and so, a1d tied to pb and vc pulled low while st is high, na tied to nb, amplifier mirror at 20/10 µm | 0.45 typ, 0.49 slow | still wrong at 4 µs at typ (the smaller mirror moved the balance); 3.41 µs at slow |
| As above with the mirror kept, and st released from the bias copy pn through 490 kΩ | 0.45 typ, 0.49 slow | still wrong at 2 µs at typ and slow, pb 0.12 V low at 0.5 µs |
| Start-up pull-down 0.5/12 µm | 0.45 typ | still wrong at 2 µs; pb fell at 0.4 V/µs and the core started after 1.5 µs |
| Ideal sources holding pb and a1d at their operating points for 0.3 µs after the enable | 0.45 typ | still wrong at 1.5 µs |
| As above, with na and nb held too | 0.45 typ | still wrong at 1.5 µs; nb rose above na after release and pb drifted 3 mV |
| Reference biased while off, its currents cut by ideal switches, pb and a1d held by ideal sources until 0.3 µs after the enable | 0.45 typ | right from 0.33 µs to 1.2 µs, then alo as the window reached its steady state at this common mode (below, under Open) |
| The same with transistor switches and a1d and a1m as the replica that holds pb | 0.57 typ | still wrong at 1.5 µs: pb was held 20 mV low, and fell a further 50 mV at the enable as the mirrors' drains left triode |
| Mirrors at 10 µm, widths halved | 0.57 typ | still wrong at 2.5 µs |

Starting the detector earlier in the logic would not have been enough alone: enabled with the start state, the
first reading comes 3.28 µs after the enable, and the detector was still wrong at 4 µs at slow.

## Fix

en now gates only the comparators (their tails and output sinks) and the output gates. The reference, the peak
holders, the replicas, the string and its servo run whenever vdd is up, so the long mirrors never leave their
operating point. The start-up is armed at all times and starts the reference with the supply. The enable bench then
read no wrong output, with the last wrong output 24.5, 36.5 and 25.4 ns after the enable at typ, slow and fast
(signoff sim ampdet_enable, schematic), and 26.5 and 36.8 ns at slow_cold and fast_hot (the same deck through
benches/run_block.sh). The block testbench's trips, response, power and input load moved by at most 0.1 mV, 0.2 ns,
0.4 µW and 0.002 fF at typ, slow and fast. The cost is the detector's draw with en low, 24.2 to 31.0 µA over typ,
slow, fast and both crossings, and the reference needs 5.3 to 7.7 µs from the end of a 1 µs supply ramp to bring pb
within 1 mV of its final value (detector alone, en low, development runs). The model's detector reads wrong for
100 ns after its enable, the bound that the enable bench's settle row holds the circuit to, and the replay of the
calibration in model/ampcal.py does the same. With that bound set to 500 ns the logic bench missed its four
amplitude calibration cases (six failed checks), so logic that read the detector too early would fail there.

## Open

The VCO's own tank common mode, read from the VCO alone at band 16 and vctrl 0.6 V near 0.6 V peak differential,
is 0.45 V at typ, 0.49 V at slow, 0.40 V at fast, 0.53 V at slow_cold and 0.35 V at fast_hot, against 0.57, 0.59,
0.54, 0.60 and 0.52 V from the gate-bias replica that the block testbench, the model's fit and the enable bench
use. Started from its enabled operating point at 0.45 V and typ, the detector settled after about 2 µs to alo at
0.60 V (0.594 V at the tank node) and read neither output at 0.64 V, so its window sits about 3 % high there. The
window also drifts for about 2 µs after the tank amplitude moves, because the string top moves the core's drain
regulation. Neither is addressed here.
