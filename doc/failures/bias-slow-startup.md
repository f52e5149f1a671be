# bias: start-up slowed by the mirror gate capacitance

With every PMOS of the bias at w=16u l=2u the start-up from pd falling to 90 % of the ibn_div current took 0.46 to 1.1 us, which leaves the oscillator little of its 1 us start-up budget. About 24 mirror devices hang on vbp, and the core current of 20 uA settles that node slowly once the start-up device has turned off. The PMOS were cut to w=8u l=1u (same ratio, a quarter of the gate area) and the start-up device and its pull-up were strengthened, so start-up now takes 100 to 180 ns. The output compliance stays within 2 % on the sourced outputs.
