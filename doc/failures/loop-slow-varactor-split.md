# loop: slow corner unsettled at 500 ns after the varactor split

Once the loop varactor was split into three slices to flatten Kvco over the window, the loop bench at slow in CI
started at band 3 with vctrl preset to 0.583 V, 78.9 ps and 115 ppm from lock, and read unlocked at 489 ns: the phase
error still spanned 2.21 ps over the last 16 reference cycles and the period error was 29.8 ppm, with act and far
clear (loop bench, slow, schematic, ngspice on PATH). Before the split the same corner settled in 405 ns from 74.5 ps.
The bench stops at 500 ns when the loop has not met the lock test by then, so the run did not go on, and the model
comparison then found no reference shift that keeps the model's helper silent at this start and failed the bench.
The fitted model at slow gives Kvco 105.6 MHz/V and Kd 5.26 µA/rad at the lock point and a bandwidth of 3.11 to 3.75
MHz, so the loop is slower than at typ (4.0 to 4.3 MHz). The fix is open: run an unsettled loop on to the bench's
longest run within the CPU budget, or raise the slow corner's loop gain through the amplitude calibration that the
re-biased core brings.
