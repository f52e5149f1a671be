# sspd: hold node switched the follower load seen by the tank

The spur bench at fast (signoff sim, ngspice on PATH, schematic) gave spur_dbc -40.63 dBc against at most -42, with the kickback term at -40.7, -41.2 and -41.9 dBc for 45, 50 and 55 % duty and the ripple term near -81 dBc. A run of the same VCO deck with vctrl held and a 50 % reference read -41.0 dBc and showed the cause. The tank phase rose through the hold and fell through the track phase, 36 mrad peak to peak, with the amplitude 8 mV higher while tracking. With the hold switches held closed the term fell to -85 dBc, and with the VCO bias taken from a separate bias block it did not move. The followers present their own load to the tank through their gate-source capacitance, so the hold node leaving sp at each sample changed the tank load for the hold, about 7 MHz of frequency and a conductance that the VCO turns into phase. The sspd's input current against an ideal tank predicted only -47.5 dBc, since an ideal tank has no amplitude-to-phase conversion, and the trials were run on the VCO deck instead.

A MIM capacitor switched onto sp for the hold, with an 8 um switch, gave -70.4, -66.7, -63.6 and -58.1 dBc at 6.8, 7.3, 7.7 and 8.9 um square (VCO deck, fast, 50 %), and -61.5 dBc in the spur bench at fast with 6.8 um. The sampler testbench at typ then read a held slope of 4.95 against 5.14 mV/ps, Kd 5.47 against 5.71 uA/rad and far at +21.6 and -20.5 ps against +22.6 and -21.6. Moving the short that resets the stand-in from dumb to a gate that opens before the stand-in connects (4.94 mV/ps), connecting it two inverters later (4.89) and a 3 um switch with a 7.6 um capacitor (4.94) did not restore it. With the stand-in switches held open the slope was 5.02 mV/ps, so about half of the loss is the switch's capacitance on sp and the rest comes with its switching. The 3 um switch and 7.6 um capacitor were kept (-61.5 dBc on the VCO deck), xcs was widened from 6.3 to 6.6 um to restore the hold-divider gain, and the threshold copy's coupling capacitors from 4.45 to 5.1 um, because the balanced load also lowered the follower swing during the hold that the valley detector reads.
