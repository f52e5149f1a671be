* ----------------------------------------------------------------------------
* osc_fit.sp    Fitted oscillator and divider for loop settling runs
* ----------------------------------------------------------------------------
* Takes the place of vco, buf, div2, div2 and div8 in the top level. The
* parameters come from the loop bench's own VCO and open-loop runs at the
* corner: frequency f0 at vctrl v0 and gain kvco, tank common mode and
* amplitude, tank phase at t = 0 and the feedback edge's place in the count.

.subckt osc_fit vss tkp tkn vctrl fbk outp outn
+ f0=6.4e9 v0=0.6 kvco=1e8 cm=0.6 amp=0.3 phase0=0 count=0 high=1.2

* ---------------------------------------------------------------- phase integrator
* Only the phase beyond f0 * time is integrated, in cycles on 1 nF, so the
* node stays below a few cycles and reltol does not loosen the phase as the
* total count grows into the thousands.
bexcess vss excess i = 1e-9 * kvco * (v(vctrl) - v0)
cexcess excess vss 1n
rexcess excess vss 1e12

* ---------------------------------------------------------------- tank
* Ideal sources, so the sampler's kickback does not reach the phase
btkp    tkp vss v = cm + amp * sin(2 * pi * (f0 * time + v(excess) + phase0))
btkn    tkn vss v = cm - amp * sin(2 * pi * (f0 * time + v(excess) + phase0))

* ---------------------------------------------------------------- divide by 32
* Rises where the count, less the fitted count and divider delay, passes a
* multiple of 32. The tanh gives an edge of about 40 ps.
bfbk    fbk vss v = high * (0.5 + 0.5 * tanh(50 * sin(2 * pi * (f0 * time + v(excess) + phase0 - count) / 32)))

* ---------------------------------------------------------------- output buffer
* Not modelled; the pins keep a dc path for the bench's loads
rop     outp vss 1meg
ron     outn vss 1meg
.ends osc_fit
