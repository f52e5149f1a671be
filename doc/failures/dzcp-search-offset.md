# dzcp: charge sharing offset in search mode

With both pumps firing during every reset pulse, the net charge at zero skew was +33 fC at vctrl 0.6 V, +73 fC at 0.25 V and -16 fC at 0.95 V (typical), a static offset of -71 ps at mid-range. The up-pump drains (mirrors and switch source, about 100 fF) swing from vdd down to vctrl each time the switch closes, while the down-pump drains (about 30 fF) swing from vss up to vctrl, so the up side shares more charge into vctrl. Padding of 52 fF and 17 fF (cap_cmim) on the two down-pump drains balances the two sides at 0.6 V, where the offset is now -3 ps. The offset still moves with vctrl, to -129 ps at 0.25 V and +109 ps at 0.95 V, because the two swings change in opposite directions.
