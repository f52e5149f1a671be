# buf: pre-amplifier tail in triode

The first buffer biased its pre-amplifier inputs at two thirds of vdd with 6 µm input devices, so the pre-amplifier tail drain sat at 0.10 V (0.08 V at the slow corner). The pre-amplifier then gave 0.27 V of swing and the output reached only 230 mV peak differential at the load at the slow corner. The input bias was raised to 0.8 vdd, the input devices widened to 12 µm and the output pair to 40 µm at 5 mA, which gives 408 mV at the slow corner with 19 fF of input load.
