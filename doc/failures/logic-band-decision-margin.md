# logic: band decision read inside the window 17 mV above it

With the Kvco of the generator corrected, one band decision at Kvco 110 MHz/V failed the testbench's first
judgement, which allowed either reading only within 10 mV of a window edge: with 6.4 GHz mid-window at code 15,
the first trial at code 16 read inside the window at vctrl 0.800 V while that code settles at 0.817 V, and the
search stopped at code 16 (positions_kvco110_15, position 0, make logic-bench). The helper had not settled after
the 1.8 us trial. It starts each trial with a random divider phase, up to a reference period from the reference
edge, and the first pulses drive vctrl well past its settled value (0.94 V 0.3 us into the same trial in
tb/plant_run.sv), so it is still 6 to 17 mV short at the decision, with a search dead zone of 5, 30 or 60 ps
alike. The judgement now allows the 20 mV of helper residual that the window coverage of adjacent codes is sized
for, and the bench reports the largest residual seen within 50 mV of the window: 16.5 mV at Kvco 110 MHz/V,
6.2 mV or less in the other variants. A search that stops at such a code still locks, and drift tracking then
brings vctrl back inside the window. Resetting the divider with the PFD, or a longer settle, would remove the
residual; neither is in this version.
