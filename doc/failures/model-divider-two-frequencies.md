# model: divider delay from two drive frequencies

The divider fit first read the feedback edge against the tank at 6.4 GHz and at a second frequency, to find the
whole VCO periods of delay. With 6.0 GHz the candidates missed by 4.1 ps and 6.4 ps, too close to choose, and with
4.0 GHz it chose 2.24 ns where the stages add to 0.36 ns (fit decks at typ, schematic), because the chain's delay
moves with the slope of its drive. The whole periods now come from the sum of the stage delays read at the div2 and
div8 ports at 6.4 GHz alone, and at other temperatures from the delay at 55 C.
