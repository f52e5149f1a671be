# model: amplitude calibration read over the start-up

The first cut of the amplitude calibration read each code's tank amplitude as the mean cycle peak over the whole
first window of a one-point VCO run, 4 to 9 ns after the kick. On the re-biased core the tank is still growing
through the first nanosecond of that window, so the reading came out low by 2.2 % at band 16 and code 8 (0.532 V
against 0.544 V over the last 2.5 ns) and by 1.2 % at code 10 (0.600 V against 0.608 V), which is up to half a code
(loop bench at typ, calibration runs of the fit deck, schematic, ngspice on PATH). The calibration now reads the last
half of the window. Over the lock run that follows, the amplitude at the calibrated code then moves by 0.05 % (model
bench at typ, schematic).

On the present core the amplitude does the opposite. It reads 0.734 V in the calibration run and settles to 0.676 V
over the lock run (model bench at typ on main's VCO, schematic), because its drain supply settles over about 50 ns.
The codes there do not move the amplitude, so the calibration takes code 8 in either case.
