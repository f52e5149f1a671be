# loop: slip from VCO drain-supply settling

The first whole transistor loop at typ never locked: the phase error ran through ±78 ps every 60 to 90 ns and the
VCO ended 1617 ppm slow (model/pll.py loop, schematic). The open-loop runs that set the vctrl preset lasted 18 ns,
while the VCO's drain supply vdc falls from its operating-point value (0.57 V) to its oscillating value (0.26 V)
with a time constant of about 50 ns, moving the frequency by about 14 MHz. The preset therefore aimed at a frequency
the VCO left within the first 100 ns. The bench now runs a 250 ns VCO start-up first and presets vdc and the core
gate bias vg from its last 20 ns in every deck.
