# sspd: Kd R and the far threshold still move with the corners

The sampler as committed meets the loop-gain share at six of the seven corners but not at slow_bcs, where Kd R reads 0.892 of its typical value (sampler testbench, schematic; 0.927 at slow_cold, 0.929 at fast_hot, 1.020 at fast). About half of the loss is the held slope, which reads 0.927 of typical at slow_bcs and 1.024 at fast_wcs. The two crossings differ mostly in the MIM corner, because the 24 um by 0.26 um pair gate and the switch junctions are a large share of the hold node, so the xcs to hold ratio follows the MIM corner. The other half is Gm R, 0.952 of typical at slow_bcs against 1.034 at fast, which a DC sweep of the same transconductor with 61 um of degeneration held to about 1 %, so it comes from the settling of the mirrors and pump switches inside the window. The far threshold reads 16.6 to 25.5 ps on the lag side and -17.5 to -22.4 ps on the lead side, against 20 to 26 ps. Its taps are a ratio of vdd, which moves 10 % between the 1.14 V and 1.26 V corners while the held amplitude does not, and the comparator trips at 94 % of the tap difference at slow. A smaller pair gate with a larger hold capacitor, and taps referred to the held amplitude rather than to vdd, are the next steps.
