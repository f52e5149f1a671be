# div2: second stage loses its state at fast_hot

At fast_hot (ff devices, bcs resistors, 110 C, 1.14 V) the divider chain divided only from 2.4 to 4.8 GHz with a 0.3 V tank amplitude, so the bench reported no span around 6.4 GHz (div2 block testbench, ngspice on PATH, schematic). The first stage divided correctly at 6.4 GHz. Its output swung only 0.385 V single-ended (against 0.467 V at typ), which put ±0.14 V on the clock gates of the second stage. With 650 Ω loads at bcs sheet resistance and the low gm of hot devices, the latch loop gain of the second stage stayed below one while both clock devices conducted, and its master and slave collapsed to the metastable point with 45 mV of clock feedthrough at 3.2 GHz. The clock-device overdrive was 0.25 V at every corner, so the bias current was not the cause, and fast_wcs, which differs only in its resistors, divided from 1.2 to 9.2 GHz.

Widening the hold pairs from 12 µm to 16 µm was tried first. It gave 1.6 to 7.6 GHz at fast_hot and 2.39 mW, and was dropped because the span was narrower than with longer loads. The loads were lengthened from 4.7 µm to 5.6 µm (19 % more resistance, about the spread from bcs to wcs), which gives 1.2 to 8.8 GHz at fast_hot at 2.29 mW with the input capacitance unchanged.
