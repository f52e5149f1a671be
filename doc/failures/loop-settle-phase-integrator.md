# loop: fitted oscillator started from its integrator's leak

The first settling run with the fitted oscillator (model/osc_fit.sp) started 22 ps later in phase than the
transistor tank it was fitted to, and its feedback edge lay one VCO period and 22 ps from the open-loop run's
(loop bench at typ, shortened to 100 ns, fitted oscillator, ngspice on PATH). The operating point had left the
phase integrator at its 1 TΩ leak times the current of a 0.3 µV difference between the vctrl preset, written
with six digits, and the fitted v0, written with nine: some 33,000 cycles. The integer part moved the divided
count and the fraction moved the tank. The settling deck now sets the integrator to zero in its .ic line.

The same shortened run showed how closely the fitted oscillator follows the transistor tank: over the first
90 ns its phase error fell from 49.5 to 7.7 ps against 52.2 to 10.8 ps in the whole transistor loop of CI from
nearly the same start (loop bench at typ, schematic), and vctrl moved alike.
