# model: far threshold that no sample reached

At slow the far comparator set on none of the pump samples, and the sampler fit stopped with a threshold of
0.667 V of held swing against a 0.610 V amplitude (ramp bench at slow, model). A threshold that no sample
reaches means far never sets, which the plant is now given as half a VCO period.
