# sspd: hold switch charge and aperture changed the sampled gain over corners

With a transmission gate at mid-supply, an inv_4 driving the hold gates and no hold capacitor beyond the pair gates, the held error at a quarter period was 175 mV at slow and 324 mV at fast, above the 263 mV tracked at fast.
Two effects caused it: the hold edge took 106 ps at slow, so the switch averaged a third of a VCO period, and the channel charge of the 16 um PMOS added a signal-dependent gain that grows with edge speed.
The hold gates are now driven by an inv_16 (60 ps at slow), the sampler runs at 0.65 vdd with a PMOS switch alone, and half-size PMOS dummies clocked by track take back the channel charge.
The held slope now spans 10.8 to 14.0 mV/ps from slow to fast (ratio 1.29, from 1.85).
