# model: tracking dead zone past the helper fit's offsets

At slow the helper's tracking dead zone is more than 1.1 ns, so of the offsets of 1.1 and 1.7 ns only one lay
beyond it on the up side and the fit stopped (model bench at slow, model). The tracking offsets now reach 2.2 ns,
run by sign with a zero between, so no two feedback edges come within a pulse of each other. The dead zone
itself exceeds the plan's 1 ns at slow and is reported with the other fitted values.
