# spur: loop run not settled on the re-biased core

With the re-biased core merged, the spur bench at typ calibrated the amp code to 10 at band 16 and mid-window, found
band 9 in its search run, calibrated again to code 8 there and repeated the search at code 8. The fit and loop runs
then ran at band 9 and code 8, the same code that the bench held before, and the loop run stopped with the spur
moving 1.22 dB across a measurement window against the bench's 1 dB (spur bench at typ, schematic, ngspice on PATH).
The calibration did not move the code here, so the unsettled spur comes from the re-biased core in the bench's loop
run, whose hold and settling cycles were sized on the present core. It has not been traced yet.
