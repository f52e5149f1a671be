# sspd: diodes starved at an eighth of the tail current

To raise the loop gain of the degenerated pair, xrdeg was doubled to 138 um, the diodes were halved and the bleeds were widened to take seven eighths of the tail current, so the pump copies stood at four times the diode and the ideal Gm was unchanged. The sampler testbench at typ (schematic) then gave Gm R of 0.120 against 0.373 and Kd of 1.82 uA/rad, and the far comparator never crossed in the walk. The bleed mirror and the tail mirror come from different references (vbk and ibp), so an eighth of the tail is within their mismatch over the corners, and one diode of each pair ran out of current on every error of its sign. The bleeds were returned to three quarters, and the degeneration gain was raised instead with a longer xrdeg and narrower diodes at the same standing current.
