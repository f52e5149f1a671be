* ----------------------------------------------------------------------------
* loop_behavioural.sp    Sampling loop with behavioural stand-ins
* ----------------------------------------------------------------------------
* Development deck, outside sign-off. Every block here is an ideal stand-in
* (B-sources, an ideal switch, ideal R and C), used only to close the sampling
* loop before the transistor blocks replace them. The helper loop is left out
* because it stays silent inside its tracking dead zone.

.include corner.spice
.param kvco=125e6 v0=0.6 amp=0.45 gm=150u tp=0.5n

* ---------------------------------------------------------------- reference
vref   ref 0 pulse(0 {vdd} 3n 30p 30p 2.47n 5n)
vtrack track 0 pulse({vdd} 0 3.02n 10p 10p 4.9n 5n)
vgate  gate  0 pulse(0 1 3.05n 10p 10p {tp} 5n)

* ---------------------------------------------------------------- VCO, excess phase in cycles
bphase 0 phase i=kvco*(v(vctrl)-v0)
cphase phase 0 1
btkp   tkp 0 v=0.6+amp*sin(2*pi*(6.4e9*time+v(phase)))
btkn   tkn 0 v=0.6-amp*sin(2*pi*(6.4e9*time+v(phase)))

* ---------------------------------------------------------------- sampler and pump
bdiff  diff 0 v=v(tkp)-v(tkn)
ssamp  diff hold track 0 sampler
.model sampler sw vt={vdd/2} vh=0 ron=200 roff=1e12
chold  hold 0 50f
bpump  0 vctrl i=-gm*v(hold)*v(gate)

* ---------------------------------------------------------------- loop filter
rlpf   vctrl c1top 4.2k
c1     c1top 0 90p
c2     vctrl 0 4p

* Excess phase of -0.52 cycle puts the VCO crossing 35 ps behind the first
* reference edge at 3.015 ns.
.ic v(phase)=-0.52 v(vctrl)={v0} v(c1top)={v0}
.options method=trap

.control
set num_threads=1
set filetype=binary
tran 3.125p 500n 0 3.125p
write behavioural.raw v(tkp) v(tkn) v(ref) v(vctrl)
.endc
.end
