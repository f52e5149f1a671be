# model: plant as SystemVerilog classes

The first plant held each model as a class (parameter set, VCO, filter, sampler, helper, divider). In
Verilator 5.046 a 22 ms run at 20 sub-steps a reference period took 17 CPU-seconds after tuning (tb/plant_run.sv
in lock, one parameter file), against the 20 CPU-seconds that a ramp of four runs cannot afford, because every
access through a class handle copies the handle and counts its references. Icarus 13 compiled the classes but
wrote every element of a class member array on a write to one, crashed on string arrays and nested member
writes, and read `\r` in a string literal as `r`. The models are now modules called by hierarchical function
calls, the parameter set is a module with flat arrays, and whitespace is matched by character code. The same
22 ms run takes 6.2 CPU-seconds with three files interpolated over a 0 to 110 C ramp, and Icarus gives the same
figures as Verilator.
