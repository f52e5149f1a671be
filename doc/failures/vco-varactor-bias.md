# vco: loop varactor bias

With the varactor gates tied to the tank, their dc level is the core gate bias (0.45 to 0.69 V), so the inversion step of the sg13_lv_nmos varactor sat near vctrl = 0.1 to 0.3 V, below the window of 0.40 to 0.80 V. The varactors are now coupled to the tank through MIM capacitors and biased at 0.85 vdd by an rppd divider, which puts the step near vctrl = 0.6 V at the typical corner. The bias resistors were briefly cut to 7 kΩ to speed settling, but their loss cost most of the start-up margin at the slow corner, so they are back at 21 kΩ.
