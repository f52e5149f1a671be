# loop: beat from VCO amplitude settling

With vdc and vg preset, the loop still slipped steadily at typ, ending 927 ppm fast with vctrl swinging ±12 mV
about its preset (model/pll.py loop, schematic). The tank amplitude kept settling from 1.08 V to 0.65 V over about
150 ns, and the frequency rose by about 6 MHz. Following that drift needs about 25 µA into C1, while the sampling
pump saturates near 6 µA, so the loop beat instead of tracking. The bench now measures the drift in a VCO start-up
run with the same presets, aims the vctrl preset at the settled frequency (4.8 MHz of drift at typ), and starts
the phase on the side of the lock point that the drift carries it away from. The loop then locked within 250 ns.
The underlying cause, slow settling of the VCO's amplitude, belongs to the VCO.
