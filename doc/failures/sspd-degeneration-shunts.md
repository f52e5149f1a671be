# sspd: output resistances shunted the degeneration

Several versions of the degenerated pair missed the resistor ratio. With the held common mode at 0.3 vdd the 1 um tails sat in triode at slow, and Gm R read 0.332 against 0.216 at typ (sampler testbench, schematic). With the common mode at 0.18 vdd the bleeds at 1 um length had 26 uS of output conductance against 0.1 mS in the diode they fed and took a fifth of the signal current, and the 12 um by 0.13 um pair had 64 to 109 uS of output conductance against 9 kohm of half degeneration. A DC sweep of that transconductor gave Gm R of 0.312 to 0.332 over the seven corners (-4.9 % to +1.2 %). The bleeds are now cascoded, the tails are 2 um long, and the pair is 24 um by 0.26 um with pump copies at twice the diode current, so the degeneration is larger than the residual terms. The same sweep then gave 0.423 to 0.439 (-2.2 % to +1.4 %).
