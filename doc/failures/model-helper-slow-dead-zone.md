# model: tracking dead zone past the helper fit's offsets

At slow the helper's tracking dead zone is about 1 ns, so of the offsets of 1.1 and 1.7 ns only one lay beyond it
on the up side and the fit stopped (model bench at slow, model). The tracking offsets now reach 2.2 ns, run by
sign with a zero between, so no two feedback edges come within a pulse of each other. The fit then reads
999 ps at slow, at the plan's upper bound of 1 ns, against 599 ps at typ and 492 ps at fast.
