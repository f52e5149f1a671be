# sspd: held error carried into the next sample

With the hold capacitor coupled to the follower through a MIM and its common mode set by 20 kohm to vcm, a third of each held error was still on the hold node at the next sampling edge. At typ the held value for the same tank timing read -38 mV after a run of small errors and -5 mV after a run of large lag errors (sampler testbench, schematic), and the held slope of 5.56 mV/ps from a monotonic walk was inflated by the carry-over. The 20 kohm against about 85 fF gave 1.7 ns, close to the 2 ns track phase. The bias resistor is now 3 kohm (0.25 ns), which clears the held charge within the track phase and moves the 6.4 GHz gain by under 1 %. The held slope then read 4.93 mV/ps.
