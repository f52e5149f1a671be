# sspd: pump and dump switches left the copy drain floating

The pump and dump switches of each copy are driven by ponb and pon, one inverter apart, so at one edge of every window both are open for about 15 ps. At typ the sinking copy's drain fell from 0.46 V to 0.16 V in that gap and the sourcing mirror crept by 12 % over the following nanosecond (sampler testbench development copy, schematic). Two repairs were tried and dropped. An early and a late copy of the window, with the pump closing first and the dump opening last, shorted vctrl to vdmp at every edge and stretched Tp to 0.528 of the period at typ (0.544 at slow_cold); the charge through the short moved with vdmp and Kd at vctrl 0.4 V read 4.40 against 6.19 uA/rad. Transmission gates of 2 and 6 um still left the node within 0.3 V of the rail near mid-supply and added 50 to 90 uA spikes of channel charge. The single switches were kept, and the offset and gain errors of the gap are carried in the corner figures.
