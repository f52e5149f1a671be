# dzcp: mirror gate kick raised the pulse current

The first pump switched the drains of plain mirrors with no decoupling on the mirror gates. Its net charge per cycle in search mode grew by 0.76 fC per ps of skew at typical, which is an effective current of about 760 uA against 400 uA, and the up current reached 950 uA during a pulse. An open switch lets its mirror fall into triode, and the channel charge released when the switch closes kicks the shared gate line, which the 20 uA diode restores only over about 10 ns. With 2.4 pF on each gate line the kick was still 27 mV on the PMOS gate and 40 mV on the NMOS gate (NMOS mirror at l=2u). The gate lines now carry 4 pF each and the NMOS mirror is at l=1u with half the gate area, which brings the slope to 490 uA (up) and 449 uA (down) at typical. The rest of the excess is the kick that remains, and keeping the mirrors in saturation by current steering would remove it at the cost of static current.
