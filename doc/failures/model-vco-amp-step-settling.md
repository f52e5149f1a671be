# model: amp steps of the VCO fit read before the amplitude settled

The lock run of the VCO fit steps the amp code four codes either side of the calibrated code and back, and each
point waited 1.25 ns before its 5 ns window, as the other points do. On the re-biased core the amplitude follows a
step of the code with a time constant of about 1.8 ns, set by the 2 pF on the core's drain supply. At 55 °C the
reference point after the upper amp point therefore read 0.629 V against 0.583 V before the steps, an 8 % drift that
the fit then took out of every point and kept as the amplitude at the lock code. The replay of the logic's
calibration on the fitted amplitude table gave code 5 at 55 °C against the calibrated 6, and code 12 at 0 °C against
10 (ramp bench at typ, schematic, ngspice on PATH). That run gave 12 slips, 8 loss-of-lock flags and 84.9 ps peak
phase.

The amp points and the reference point after them now wait 6 ns, which leaves about 1 % of a step in the window, at
about 14 ns of run (some 30 CPU-seconds) a lock run.
