# spur: VCO settling run over the CPU budget

The first spur deck (VCO, sspd, buf, first div2, bias and DAC, vctrl held) was to start, like the loop bench, from a 250 ns VCO start-up that presets the drain supply vdc and the gate bias vg. At typ that run took 253 CPU-seconds for 80,622 steps (319 steps a second in the ngspice on PATH, schematic), more than the whole 4-minute budget of the bench. The same run at a T/10 step took 161 CPU-seconds for 28,301 steps, because the solver needed more iterations and cut the step itself. The bench now has no settling run. A one-cycle search run gives the fit run its start state, the fit run gives the loop run its start state, and the loop run measures the frequency again before it releases vctrl.

With that plan the bench took 331, 352 and 343 CPU-seconds at typ, slow and fast in CI for 34,933, 39,825 and
34,952 steps (spur bench, schematic, ngspice on PATH), against 240. At typ the transient is the search run (2,175
steps), the fit run (9,036) and the loop run (23,725). Its 18 static logic inputs went through kit buffers, which
carry no signal and cost 16 % of every step: on a 6.7 ns run of the search deck they took 22.1 CPU-seconds against
18.6 with each buffer replaced by its 200 ohm output resistance, and the tank frequency moved by 0.05 MHz. The
static inputs are now driven through 200 ohm, and the synchronizer inputs on far, ahi and alo, which hold still in
lock, are their 2.3 fF input capacitance. Run side by side with the old deck, the new search deck took 17.0
CPU-seconds against 21.0, 19 % less.

The bench figures with the new deck are listed below (signoff sim, schematic, ngspice on PATH, on a machine
shared by several workers at a load of 5 to 8, against CI's run).

| Corner | spur_dbc before | spur_dbc after | Steps after | CPU-seconds before | CPU-seconds after |
|---|---|---|---|---|---|
| typ | -57.776 | -57.792 | 34,933 | 331 | 311 |
| slow | -56.354 | -56.346 | 39,824 | 352 | 345 |
| fast | -57.856 | -57.855 | 34,955 | 343 | 292 |

With 19 % off each step, the bench comes to about 270 to 285 CPU-seconds at CI's load, still over 240. The
remaining cost is the transient itself, 35,000 to 40,000 steps at 50 a VCO cycle.
