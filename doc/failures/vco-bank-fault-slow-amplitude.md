# vco: planted bank fault stops the VCO bench at slow instead of failing code overlap

The planted fault for code overlap enlarges bank capacitors so that one code step outgrows a code's span. signoff
counts a fault as caught only where an item of the row goes from pass to fail; a corner whose bench gives no value is
an error, not a failed row. Three patches were tried on the re-biased core (VCO bench, schematic, ngspice on PATH):

| Patch | typ | slow | fast |
|---|---|---|---|
| MSB MIMs 10.5 um square (9.27 um built) | overlap 0 % (CI fault run and signoff sim) | bench stopped: hold at code 31, 0.25 V, amp code 15 reads 0.096 V against the 0.3 V floor (CI fault run) | overlap failed (CI fault run) |
| MSB MIMs 10.1 um | overlap 0 % | stopped: 0.178 V at the same hold | overlap 5.8 % |
| bit-3 MIMs 8.1 um (6.48 um built) | not run | stopped: 0.095 V at the same hold | not run |

At slow the calibration at band 16 settles on amp code 15, and with 3 to 5 LSB of extra capacitance the lowest code at
0.25 V no longer reaches the bench's amplitude floor within its hold. The built bank reads above the floor there, but
the margin of the slow corner's lowest code against extra tank capacitance is small, which the next VCO revision
(amp code span, listed) has to take into account. The fault stays out of the configuration until a patch breaks
overlap at every corner without stopping the bench; it is listed.
