# model: varactor curve fitted as a step

With five distinct vctrl points (0.25, 0.4, 0.6, 0.8 and 0.95 V) the tanh-and-line curve of the VCO fit
shrank its width to the smallest on its grid, 50 mV, and put a step between 0.4 and 0.6 V. Kvco read 369 MHz/V
at the lock point and 55 MHz/V at both window edges, and the bandwidth 8.8 MHz at the lock point (model bench at
typ, model). The width is now kept at 0.15 V or more, since the tank swings each varactor over a few hundred
millivolts, and the curve takes 0.5 V as well, with 0.7 V held out. The same data then gives 213 MHz/V at 0.6 V,
as the measured chord from 0.5 to 0.6 V does.
