# spur: drift removal took part of the 200 MHz component

The first spur measurement removed a least-squares line from vctrl and from the tank phase and then took the Fourier component at 200 MHz over six reference cycles. Over a few cycles a line is not orthogonal to the sine, so the line took part of it. On known waveforms in the unit tests this read 0.3 % low on a 30 mV ripple and 1.7 % low on a tank phase modulation of 0.01 rad. The line and the sine are now fitted together by least squares, which reads both within 0.05 %.
