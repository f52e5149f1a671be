# vco: re-biased core with a current code

The core was re-biased so that it stays out of triode at the gate peaks. Its drains are fed from 17 fixed current
units and binary slices of 8, 4, 2 and 1 on amp3..amp0, and the centre tap of the tank coil ties the gates to the
drain node. It is now in circuits/vco.sp together with the three-slice loop varactor, the trimmed bank and the
1.495 nH tank coil, and the VCO bench calibrates the amp code at its corner before it reads anything.

On the core testbench (stand-in loads of 99 fF a side, band 16, vctrl 0.6 V, schematic) code 8 gives 0.587 V at
4.45 mA at typ with the three-slice varactor. With the real readers the same code gives 0.553 V, so the bench's
calibrated codes sit about one code above the core testbench's: 9 at typ, 14 at slow and 2 at fast. The range rows
hold at every corner with 34 MHz of margin or more (datasheet, section 6.6), so the bank and coil were not changed.

Two misses remain. One amp code moves the frequency by 2.3 to 3.5 MHz at the calibrated code against the plan's
1 MHz, and the 4-bit code does not span the core current needed over 0 to 110 °C at the slow and fast processes.
Both are described in doc/failures/vco-amp-code-span.md.
