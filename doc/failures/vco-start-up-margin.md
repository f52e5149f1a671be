# vco: start-up margin of the Colpitts core

A core sized by the mirror rule for 4 mA (2 x 32 µm at 2 mA each) with a 2 nH tank and 0.3 pF feedback capacitors showed a net positive tank resistance in small-signal analysis, and its transient decayed. The common-drain Colpitts gives at most gm/4 of negative conductance per side (gm/8 when gm equals w(C1 + C2)), against about 3.5 mS of coil loss per side at Q 11 and another 25 % from the bank switches, varactor bias and loads. The core was widened to 480 µm per side at about 7 µA per um, the gate bias comes from a 4.7 µm replica diode, and the drain current is capped near 7 mA at the typical corner. This still leaves the slow corner short of margin at the low-frequency codes: with the real loads the amplitude at code 31 is only about 0.3 V peak differential and has not settled within the 6 ns bench run, so the slow-corner Kvco figures there are not trustworthy.
