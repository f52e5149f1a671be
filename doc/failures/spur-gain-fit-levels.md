# spur: gain fit on two nearly equal levels

To save a reference cycle, the fit reused the cycle that first reads the new code as one of its levels and put the other two a step either side of the lock estimate. At fast (signoff sim of the spur bench, schematic) the first level, 0.679 V, came within 2 mV of the upper step, 0.677 V, and the parabola through the three drift-corrected points gave Kvco = 661 MHz/V. With that gain the loop run moved its hold by 6.3 MHz, the phase error ran from -10 to -33 ps over the three duty steps and spur_dbc read -40.5 dBc, a false miss. The fit now measures the estimate, a step below and above it and the estimate again, and it fails when the gain of its two chords differs by more than a factor of 2.
