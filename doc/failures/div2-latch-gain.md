# div2: latch loop gain and clock steering

With 6 µm hold pairs and 400 Ω loads the latch loop gain was below one, and a preset state decayed to the metastable point within 0.3 ns (differential output from 400 mV to under 1 mV at 6.4 GHz, typical corner). The hold pairs were widened to 12 µm and the loads raised to 500 Ω. At the slow corner the second stage then swung only 0.84 to 0.95 V, because its clock gates saw ±0.14 V and the clock devices, with no common tail, did not steer the current fully, and the divider miscounted at every input frequency. The coupling capacitors were raised to 100 fF, the clock devices narrowed to 7 µm (a larger share of the input reaches the gates at the same input load) and the loads raised to 650 Ω, which gives a 0.54 V single-ended swing at the slow corner and division from 1.2 to 8.8 GHz there.
