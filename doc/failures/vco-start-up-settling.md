# vco: bench measured the oscillator during start-up

The VCO bench kicked the tank with 0.51 V and 0.39 V and read the frequency 1 to 6.5 ns later. The core gate bias vg is 0.57 V at the typical corner, and the tank common mode follows it through the 21 kΩ gate resistors with a time constant near 40 ns. The kick also carried about twice the steady tank energy. Over the first 200 ns the tank common mode rose from 0.41 V to 0.57 V, vdc fell from 0.73 V to 0.26 V and the peak differential amplitude fell from 1.3 V to 0.64 V, while the frequency at code 13 moved by about 30 MHz (6.365 GHz at 1 ns, 6.334 GHz at 190 ns). The amplitude of 1.4 V once reported at the fast corner was this overshoot, and the settled value there is 0.57 to 0.85 V. The bench now centres the kick on vg from an operating point, sizes it as the expected amplitude over coil_q, and presets vdc from a settling table of five codes run for 12 ns each, interpolated over the other codes. The window frequency still lies 1.7 to 6.6 MHz above the frequency after 190 ns (typical and slow corners, codes 0, 13 and 31), most likely because the varactor gate nodes vp and vn start low (40 mV at 1 ns in a trace with the larger kick) and recover through their 21 kΩ bias resistors over about 10 ns.
