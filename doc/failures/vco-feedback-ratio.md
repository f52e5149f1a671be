# vco: larger C1 to cut amplitude-to-frequency conversion

The re-biased core moves the frequency by about 56 MHz per volt of tank amplitude at typ (mid vctrl), mostly through
the core's gate-source capacitance, which sits in parallel with C1 and is larger than it. To make that capacitance a
smaller share of the feedback network, C1 was raised from a 14.14 µm to a 20 µm square with C2 cut from 21.6 µm to
18.26 µm, and then to 24 µm and 16 µm. At 20 µm amp code 4 no longer reached a steady amplitude within 15 ns at typ
(0.18 V and still falling), and the frequency still moved 29 MHz between codes 4 and 12 (about 50 MHz/V). At 24 µm
the core did not start at codes 4 and 12. Both runs used the core testbench with stand-in loads (typ, schematic).
C1 and C2 are left at 14.14 µm and 21.6 µm.
