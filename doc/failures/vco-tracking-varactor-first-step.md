# vco: tracking varactor stalls the first time steps

The VCO bench stopped at the fast corner on the point with DAC code 0 (vtrk 0.213 V), reporting "Timestep too small" on vtrk at 31 fs, and ngspice voided the whole run. The same stop occurred with an ideal source on vtrk, with no tank kick, with no preset of vdc and with gear integration, while rfmode=0 on the tracking pair, vtrk at 0.210 V or 0.220 V, or any other print step ran normally. The cause is the non-quasi-static model that rfmode=1 selects: in a band of about 4 mV of vtrk near 0.214 V at the fast corner (gate to channel about 0.85 V), its Newton iteration fails on the second time step after the 31 fs first step that a 3.1 ps print step gives. Every run of the bench now uses a 1 ps print step, which gives a 10 fs first step, and keeps the 3.1 ps step limit.
