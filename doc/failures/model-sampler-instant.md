# model: sampling instant taken from the pump pulse

The sampler fit first placed the sampling instant one VCO period before the start of the pump pulse, which put it at
357 ps after the reference edge. Samples that the scan runs take at 6.08 to 6.62 GHz then landed 0.36 rad off their
true phase, the pump curve's held-out error was 19 % and Kd read 3.9 uA/rad against 5.2 (model bench fits at typ,
schematic). The held value is taken about 45 ps after the edge and the pump starts about 0.3 ns later. The instant
is now fitted itself, as the delay at which samples from every frequency fold onto one pump curve.

Samples whose reference edge came 1.5 ns after a vctrl step read up to 80 % off the curve, because the held node still
remembers the tank before the step. Each point's reference edge is now placed 2.6 ns after its step.
