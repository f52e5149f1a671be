# pfd: reset pulse longer than planned

The first reset path was an sg13g2_a21oi_1 (up and dn, or rst) followed by one sg13g2_dlygate4sd1_1, sized for a minimum up and dn pulse of 120 to 200 ps. The bench measured 490 ps at typical. Removing the delay cell left 290, 390 and 550 ps (fast, typical, slow), because the reset of sg13g2_dfrbp_1 reaches Q through the master latch, the slave transmission gate and two inverters while the clock is still high. The flip-flop alone therefore sets a pulse well above the planned range, and the reset path is now the a21oi gate alone. The helper's tracking delay line is sized against this pulse, and the long pulse causes no dead zone in search.
