# sspd: pump pair in triode at the slow corner

With 2 um PMOS diode loads the pair drains sat at 0.40 V at slow while the held common mode was near 0.8 V, so the pair ran in triode and the steady pump current fell to about half of its typ value.
The loads are now 6 um (l=0.5u) with 1.8 um copies, which keeps the drains near 0.6 V at slow while settling within about 0.3 ns of the hold edge.
