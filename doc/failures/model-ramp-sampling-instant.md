# model: sampling instant on another VCO period at another temperature

The sampler fits at 0, 55 and 110 C each chose the sampling instant by itself, and found 200, 45 and 204 ps,
one VCO period apart. The plant interpolated between them, its lock point moved by a period over the ramp,
and the phase error fell by 5 ps every millisecond until it slipped (ramp bench at typ, model). At 0 and 110 C
the instant is now sought within half a VCO period of the one at 55 C.
