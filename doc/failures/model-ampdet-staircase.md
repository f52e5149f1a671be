# model: amplitude detector fit

The amplitude detector is not built in this tree, so the benches write its design trip amplitudes. The fit for
it was tried on a draft of the block: a staircase of tank amplitudes held 30 ns a level at 40 steps a cycle found
the trips at 0.65 and 0.67 V but cost 75 CPU-seconds at typ, and with 12 ns a level at 25 steps a cycle (18
CPU-seconds) alo never cleared up to 0.69 V, because the detector's hold node settles over tens of nanoseconds
(fit deck at typ, schematic of the draft). The 30 ns staircase is kept, and its cost must come out of the model
and ramp budgets once the block lands.

With the block built, the fit runs the circuit of its testbench (benches/blocks/ampdet.sp) on the corner's header
and netlist: 0.2 mV/ns ramps through each threshold in both directions to 680 ns. At typ it gave ahi at 0.6246 V
and alo at 0.5768 V with 7.4 and 2.8 mV of hysteresis, in 128 CPU-seconds (fit deck at typ outside signoff,
schematic). That cost comes out of the model and ramp budgets.

The fit now turns each ramp 20 ns after its output trips, in one paused run, and reads ahi 0.15 mV lower and alo
2.5 mV higher at typ in 59,077 steps against 87,207, 96 CPU-seconds against 129 with both decks run side by side
(fit deck at typ, schematic). The thresholds still drift by about 5 mV over the first 400 ns of a run, so each
reading carries a few millivolts of its own timing. The figures are in the note on the model and ramp benches
over their CPU budget.
