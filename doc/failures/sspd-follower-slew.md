# sspd: follower slewed at slow_cold

With the follower sinks at 20 times ibp the held slope fell to 4.17 mV/ps at slow_cold against 4.93 at typ (-15.5 %), and Kd R to 0.82 of typical (sampler testbench, schematic). An AC analysis of the same front end had predicted only -4 %, so the loss was large-signal. The constant-gm bias gives the sinks 213 uA at slow and 0 C against 319 uA at typ, while driving about 46 fF through 0.15 V at 6.4 GHz needs nearly 280 uA at the peak of the falling slope. The sinks now run at 40 times ibp (about 640 uA at typ), and the held slope at slow_cold came within 4.2 % of typical. The followers then take about 1.5 mW of the 2.2 mW at typ.
