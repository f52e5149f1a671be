# loop: start frequency read at the wrong divider count

The bench aimed the settled open-loop frequency 150 ppm from 6.4 GHz, on the side opposite to the VCO's settling
drift, and read it from the open-loop run at divider count 1. At fast the runs at counts 0 and 1 read 167 and
62 ppm at vctrl only 0.8 mV apart (loop bench at fast, schematic). Their frequencies differed by about 0.7 MHz
from the first nanoseconds on, before the reference started, so the divider's preset state moves the tank's
early frequency by about 100 ppm. A secant through those two runs took a gain of 870 MHz/V and left the start
at 78 ppm, under the 100 ppm the lock test needs. The runs at counts 0 and 1 now only choose the count and
bring vctrl near, and the start frequency is read from an open-loop run at the loop's own count, with one more
run after a gain correction where that reading lies over 30 ppm from the aim.
