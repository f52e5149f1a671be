# div8: AC-coupled converter too slow at the slow corner

The first converter was a self-biased inverter behind a coupling capacitor, biased by a replica inverter through rppd. The second div2 gives only ±0.1 to ±0.2 V at that node, so the inverter moved its output in 150 to 320 ps at the slow corner, and after a preset it produced a 50 ps clock pulse that the first TSPC stage missed, which lost one count. A cross-coupled PMOS load (DCVSL) was tried next and fought the partly-on NMOS held at the CML low level, with 100 to 300 ps edges. The converter is now a DC-coupled NMOS pair with a PMOS mirror load and an inverter, which follows the div2 outputs in 80 to 150 ps at every corner and needs no preset of its own.
