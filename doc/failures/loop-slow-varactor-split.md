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

The model comparison failed for a reason of its own. The start was placed 40 ps from the sampling instant read
at trk's mid-swing, but the loop locks 20 to 40 ps before that instant (final errors -26.2, -20.2 and -38.8 ps
from it at typ, fast and slow in the same CI run), so at slow the start lay 78.9 ps from lock, just past half a VCO
period (78.1 ps). The comparison folds each response into one VCO period about its final value, so the model was
started on the other side of the sampler's characteristic, where it slips and its helper fires. The bench now
fits the sampler at the loop's code before it places the start, and aims the start 40 ps from the sampling pump's
balance (sampling instant plus the pump curve's zero). A model run at the same code was tried first as the lock
point and read 7.3 ps at typ against -14.1 in the transistor loop, so the pump's balance (-12.8 ps) is used. At
slow the balance lies 19.6 ps from the sampling instant, against the 39 ps that the loop shows, so the start came
to 55.2 ps from lock rather than 40, well inside half a period.

With the split run of the loop bench (settling run with the fitted oscillator and divider, then the transistor
deck from its end state), slow now locks (loop bench at slow, schematic, ngspice on PATH). The settling run started
55.2 ps and 115.6 ppm from lock, settled in 425 ns and ran to 647.5 ns. The transistor run, 20 reference cycles
from the settling run's end, read a span of 1.963 ps and 26.5 ppm over its last 16 cycles with act and far clear,
at 21.7 mW. The model agreed within 13.7 % of the start error. The span is close to its 2 ps bound because the
loop's slow tail (R times C1 is 380 ns) still moves the phase by about 0.1 ps a cycle at the handover.
