# vco: DAC step too large at the settled amplitude

Once the VCO bench measured the settled oscillator, the largest frequency step of one DAC code rose to 1.005 MHz at the typical and fast corners (limit 1 MHz), between DAC codes 24 and 32 at bank code 16. During start-up the tank had swung about 1.1 V peak differential, which smeared the capacitance step of the tracking pair, and at the settled 0.6 V the step is steeper. The tracking varactors were narrowed from 3 µm to 2.5 µm, which gives 0.86 MHz at the typical corner and 0.87 MHz at the fast corner, and cuts the tracking range at code 16 by the same sixth.
