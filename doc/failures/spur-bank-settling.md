# spur: band code switched inside the fit run

A search that stepped the band code inside one run (16, then 8, then 24, each read after 1 ns) gave 6.345 GHz at code 16 and 6.311 GHz at code 24 at typ (development run, schematic), where about 6.2 GHz was expected. A bank switch that turns on discharges its bias nodes through 21 kOhm, so the frequency takes several nanoseconds to settle. With one code switch and two cycles of settling in the fit run, the VCO still drifted by 1.0 to 1.3 MHz a reference cycle, the cycle after the switch swung 0.84 V with vdc at 0.34 V, and a parabola through three vctrl levels read Kvco as 210 MHz/V. A short search run at code 16 now predicts the code, the fit run starts at that code, and the fit measures one level, a step below and above the lock estimate and the first level again, so that a linear drift is removed before the parabola is fitted. The drift at typ is then 0.05 to 0.2 MHz a cycle and Kvco 168 to 174 MHz/V.
