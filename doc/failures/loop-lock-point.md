# loop: lock point at the top of the search window

The band search of the loop bench takes the first code whose own line puts 6.4 GHz inside 0.45 to 0.75 V. With the
code step guess cut from 24 to 18 MHz (17 to 18 MHz a code measured at typ and slow), the search took two VCO runs
instead of three, but it stopped at code 10 with vctrl at 0.667 V at typ and at code 6 with 0.708 V at slow (loop
bench start runs, schematic). At slow the whole deck moved only 103 MHz/V there, against about 180 MHz/V near
0.57 V, so the loop would have run at about 0.57 of the loop gain it had one code lower, and settled more slowly;
the slow run at 0.708 V was stopped before its transient. A code whose vctrl lies more than 50 mV from 0.6 V is now
weighed against its neighbour toward the centre, which costs one more VCO run of 26 ns.
