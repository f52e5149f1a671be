# model: ramp bench over its CPU budget

The ramp bench took 203, 194 and 188 CPU-seconds at typ, slow and fast against 180 (ramp bench, model). At typ
the VCO runs took 121 seconds (two scan codes at 55 C, the lock code at 55 C with its curve, DAC and amp points,
and the lock code at 0 and 110 C), the dividers 12, the corner's filter, window, bias and helper 18, the
Verilator build 21, the four 22 ms ramps 28 and the 200 cold starts that place each start 2.6. The VCO deck
with its readers runs at about 0.8 CPU-seconds a nanosecond, half of it in the sampler, and every point needs a
whole reference period after settling. The side temperatures already borrow the 55 C curve, gains and bank, and
the ramps run with 10 sub-steps a reference period, which moved the peak phase error by under 0.01 ps from 20.
