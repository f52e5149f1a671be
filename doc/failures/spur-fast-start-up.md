# spur: VCO does not start from its operating point at fast

At the fast corner the operating point leaves the VCO drain supply vdc at 0.137 V with the core in triode. The 60 mV tank kick rang the tank to 0.6 V, which then died away to 15 mV within 10 ns and grew again only after 25 ns (fit run at fast, schematic). The frequencies of the fit levels read from 6.38 to 6.52 GHz and the gain fit failed. The first run now presets vdc at 0.26 V, near its oscillating value, and every cycle whose frequency the bench uses must swing at least 0.3 V peak differential, or the bench fails.
