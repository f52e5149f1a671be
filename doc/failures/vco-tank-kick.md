# vco: bench tank kick too strong

The VCO bench first started each run with .ic of 0.65 V and 0.25 V on the tank. The tank coil is a dc short, so the initial solution drove about 80 mA through it, and the first cycle swung to 3.4 V peak differential. That swing rectified on the coupled varactor gates and pulled their bias from 1.02 V down to 0.70 V, which then recovered with a 6 ns time constant and moved the measured frequency by 20 to 40 MHz. The kick is now 120 mV (0.51 V and 0.39 V, about the tank common mode), which rings the tank up to roughly its final amplitude.
