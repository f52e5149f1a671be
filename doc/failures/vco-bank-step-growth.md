# vco: bank growth against the code step at the slow corner

Once the core stopped entering triode, the tank's fixed capacitance fell and every bank step grew, most of all at
the slow corner (ss devices carry the least gate capacitance). The settled ends were read with the VCO bench's loads
(sspd, buf, div2, dac, bias), 30 ns a point, at the window ends (code 0 at 2vdd/3, code 31 at vdd/3), schematic, and are listed below.

| Bank (capacitance against the first bank) | Coil | Code step at slow, mid vctrl | fast, wcs, 1.14 V, 110 °C, code 0 | slow, bcs, 1.14 V, 0 °C, code 31 |
|---|---|---|---|---|
| 1.00, unchanged | 1.505 nH | not read | 6.528 GHz | 6.227 GHz |
| 1.17, MSB one LSB larger | 1.45 nH | 35.0 MHz (codes 1 to 2) | 6.596 GHz | 6.191 GHz |
| 0.89, b1 and b2 trimmed | 1.505 nH | 23.2 MHz (codes 1 to 2) | 6.550 GHz | 6.285 GHz |
| 0.98, same trims | 1.50 nH | 27.4 MHz (codes 0 to 1) | 6.538 GHz | 6.230 GHz |
| 0.95, same trims (kept) | 1.495 nH | 26.3 MHz (codes 0 to 1) | 6.551 GHz | 6.260 GHz |

The 1.17 bank held both crossings but broke the 27 MHz step at slow, and code 31 at slow then oscillated at only
0.05 V at amp code 13. The MSB of the first bank was worth one LSB too little with the new core (code 15 to 16 moved
2.2 MHz against 18 to 21 MHz for the other steps, core testbench at typ), so it is one LSB larger in every later bank.
In the kept bank both crossings miss their limits (by 9 MHz at the top and 20 MHz at the bottom), and 20 MHz of margin
at each would need about 70 MHz more span than a 27 MHz step at slow allows. The bank is sized for the step, and the
crossings remain open.
