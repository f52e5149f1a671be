# spur: VCO settling run over the CPU budget

The first spur deck (VCO, sspd, buf, first div2, bias and DAC, vctrl held) was to start, like the loop bench, from a 250 ns VCO start-up that presets the drain supply vdc and the gate bias vg. At typ that run took 253 CPU-seconds for 80,622 steps (319 steps a second in the ngspice on PATH, schematic), more than the whole 4-minute budget of the bench. The same run at a T/10 step took 161 CPU-seconds for 28,301 steps, because the solver needed more iterations and cut the step itself. The bench now has no settling run. A one-cycle search run gives the fit run its start state, the fit run gives the loop run its start state, and the loop run measures the frequency again before it releases vctrl.
