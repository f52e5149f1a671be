# div2: stacked tail without headroom

The first div2 used a tail device mirrored from the ibn diode under each clock pair, with the data and hold pairs stacked above it and 400 Ω loads. At the operating point the tail drain sat at 85 mV, so the tail was in triode and each latch drew 0.58 mA instead of the 1 mA set by its 10:1 mirror. The NMOS threshold of about 0.5 V plus body effect leaves no room for three stacked devices and the load drop at 1.14 V. The tail device was removed: the clock devices now have their sources at vss and their gates biased from the ibn diode through rppd, so they act as the mirrored tails.
