# spur: loop run not settled on the re-biased core

With the re-biased core merged, the spur bench at typ calibrated the amp code to 10 at band 16 and mid-window, found
band 9 in its search run, calibrated again to code 8 there and repeated the search at code 8. The fit and loop runs
then ran at band 9 and code 8, the same code that the bench held before, and the loop run stopped with the spur
moving 1.22 dB across a measurement window against the bench's 1 dB (spur bench at typ, schematic, ngspice on PATH).
Starting the search run from the operating point instead of the earlier core's drain preset of 0.26 V (the
re-biased core sits near 0.47 V) left it at 1.21 dB.

The loop run gave the first duty step 2 reference cycles and each later step 1 before its 3-cycle window. After the
hold opened, vctrl still moved by about 0.05 mV a nanosecond (2.3 mV over 50 ns at typ), so the two halves of a
window read different ripple. With 4 cycles before the first window and 2 between steps the spur held within 0.89,
0.17 and 0.10 dB across a window at typ, slow and fast, and ref_spur read -73.9, -62.5 and -68.7 dBc (signoff sim
spur, schematic, ngspice on PATH, re-biased core, with the spur bench's own 1 dB test unchanged). The bench now
takes 10.7 to 11.2 CPU-minutes a corner, 3.0 to 3.7 of them in the detector fit and the amp calibration.
