# sspd: Kd R still moves with the corners

The far taps were first a resistor ratio of vdd, which moves 10 % between the 1.14 V and 1.26 V corners while the held amplitude does not, and the held slope itself moved by -7 % to +3 %. The thresholds read 16.6 to 25.5 ps on the lag side and -17.5 to -22.4 ps on the lead side (sampler testbench, schematic), so 6 of 14 missed 20 to 26 ps. The taps are now replaced by a valley detector on the follower outputs, read against a reference device at the follower mean, and the detected amplitude is coupled onto the threshold copy through a half-scale copy of the hold divider. A standalone test of the detector with ideal 6.4 GHz drive gave 0.693 to 0.704 of the follower amplitude over the seven corners at 12 uA. In the sampler testbench every threshold then lay between 20.4 and 24.4 ps and between -20.3 and -24.2 ps.

Kd R still reads 0.891 of its typical value at slow_bcs and 0.914 at slow_cold. About 0.93 of it is the held slope and 0.95 is Gm R. An AC analysis of the front end at 6.4 GHz (schematic) showed that the hold divider carries about 65 fF that is not MIM (35 fF of pair gate, 8 fF of dummy and 22 fF of switch, junction and wire) against 90 fF of MIM, so it loses 4 to 5 % at every bcs corner. The slow_cold loss is large-signal, because the AC gain there is 0.994 of typical. Gm R follows the degeneration loop gain (gm times half of xrdeg near 4), which falls at slow devices and at bcs resistors. Attempts to raise it are recorded in the notes on starved diodes and on the temperature drift of the half-width pair.

With the hold-phase stand-in load and the hold divider's series capacitor widened from 6.3 to 6.6 um, Kd R reads 0.900 of typical at slow_cold and 0.896 at slow_bcs (sampler testbench, schematic, ngspice on PATH), against 0.914 and 0.891 before. The wider capacitor restores Kd at typ (5.71 uA/rad) but loads the followers more in the track phase, where they slew at slow_cold.
