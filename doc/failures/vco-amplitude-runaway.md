# vco: amplitude runaway with a dc-shorted tail

The first core had its drains on vdd, its gates biased from vbn and its sources at dc ground through the trap tails. With 40 µm devices it oscillated at 1.75 V peak differential and drew 7.8 mA, while 32 µm devices did not start. Nothing in this arrangement limits the amplitude: the mean core current rises with the swing, and only triode at the gate peaks (above vdd plus Vt) stops it. A resistor feed from vdd to the drains (50 to 80 Ω) gave a defined drain node but the current still followed the amplitude (4.5 to 8.8 mA across the bank). The drains are now fed from a PMOS current source with a 2 pF MIM bypass, which caps the mean current and sets the amplitude through drain sag.
