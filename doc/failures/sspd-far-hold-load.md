# sspd: far threshold spread after the hold-phase load

With the hold-phase stand-in load in place (3 um switch, 7.6 um capacitor) the follower swing during the hold fell from 0.344 to 0.312 V at typ, below the 0.320 V of the track phase, and the valley detector that sets the far step read less. The threshold copy's coupling capacitors were widened from 4.45 to 5.1 um, which put typ at +22.96 and -22.20 ps. Over the seven corners the thresholds then read +20.12 ps at slow_cold and -26.26 ps at fast_hot (sampler testbench, schematic, ngspice on PATH), a spread of 6.1 ps against the 6 ps between 20 and 26, so fast_hot misses by 0.26 ps. The earlier circuit read 20.3 to 24.4 ps. A heavier stand-in (8.5 um) was tried to keep the hold swing below the track swing at every corner, and gave +19.98 ps at slow_cold and -26.23 ps at fast_hot, no better. The cause of the wider spread at fast_hot is not found yet.
