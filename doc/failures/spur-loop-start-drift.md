# spur: closed loop started off its lock point

The first closed-loop run started from the end state of a separate fit run, with vctrl and C1 preset to the fitted 6.4 GHz point and the first reference edge at the fitted pump balance. At typ (development run of the spur bench, schematic) the VCO then ran 1.4 to 2.0 MHz above 6.4 GHz, vctrl fell by 20 mV over 160 ns and the phase error walked from 45 ps to 7 ps without settling. The pump carried a net current to slew C1, which alone gave 0.6 to 1.0 mV of vctrl ripple at 200 MHz (ripple term -70 to -74 dBc), while spur_dbc read -43.2 to -43.4 dBc from the tank term. The fit run's VCO was still settling after its code switch, so the preset was about 14 mV off. The loop run now holds vctrl and C1 at the fitted point for one reference cycle, measures the frequency, moves the hold to the 6.4 GHz point, places the first edge at the balance offset from a tank crossing and then opens the hold, all in one paused and resumed ngspice run. The ripple then reads 0.05 to 0.3 mV and the phase error stays within 5 ps of the balance at typ.
