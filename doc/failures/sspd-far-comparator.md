# sspd: far threshold off the resistor ratio

The first ratio comparator compared the main pair with a half-scale replica on fixed taps through two StrongARM latches, and several effects pulled its trip point away from thp - thn (sampler testbench, schematic, typ). The 96 um tails put about 50 fF on the pair sources, so the main pair settled with a 0.7 ns time constant while the replica on fixed taps was already settled, and the latches tripped at 15 ps against the 23 ps the taps set. The replica inputs now rest at vcm while the sampler tracks and step to the taps with the hold, so both pairs settle alike. The step drew charge from the taps and lowered the threshold by about 20 % for a nanosecond, which 380 fF of tap decoupling removed. The latch outputs drove a NAND set-reset latch directly, whose input load depends on its state, so a decision leaned toward the previous cycle's and far disagreed with the summing nodes by up to 14 mV (about 6 ps). Inverters now load both outputs alike ahead of a NOR latch. Finally the cascoded summing copies sat at 0.16 V and tripped at 86 % of the tap difference, which a separate cascode bias (0.3 V higher) brought back to 98 %. The thresholds then read +21.1 and -21.6 ps with far in agreement on every walk cycle.
