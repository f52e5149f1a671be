divchain block testbench
* ----------------------------------------------------------------------------
* divchain.sp    Divider chain start from preset states
* ----------------------------------------------------------------------------
.include corner.spice
.include circuits/div2.sp
.include circuits/div8.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=trap

.param fin=6.4e9
.param tcm=0.6
.param tamp=0.4
.param count=0

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd     vdd   0  {vdd}
vdda    vdda  0  {vdd}
ibias   vdda  ibn  dc 200u

* ----------------------------------------------------------------------------
* Tank stand-in through 50 ohm
* ----------------------------------------------------------------------------
* Both sides start at the common mode, so t = 0 is a rising zero crossing.
vsp     srcp  0  sin({tcm} {tamp} {fin} 0 0 0)
vsn     srcn  0  sin({tcm} {tamp} {fin} 0 0 180)
rsp     srcp  tkp  50
rsn     srcn  tkn  50
ctkp    tkp   0  20f
ctkn    tkn   0  20f

* ----------------------------------------------------------------------------
* Chain and feedback load
* ----------------------------------------------------------------------------
xfirst  vdd  0  tkp  tkn  d1p  d1n  ibn  div2
xsecond vdd  0  d1p  d1n  d2p  d2n  ibn  div2
xdiv8   vdd  0  d2p  d2n  fbk  div8
xffup   qup  qupn  fbk  vdd  rstb  vdd  0  sg13g2_dfrbp_1
xffdn   qdn  qdnn  fbk  vdd  rstb  vdd  0  sg13g2_dfrbp_1
vrstb   rstb  0  0
cwire   fbk   0  10f
cwdp    d1p   0  10f
cwdn    d1n   0  10f

* ----------------------------------------------------------------------------
* State nets
* ----------------------------------------------------------------------------
* count = b0 + 2 b1 + 4 b2 + 8 b3 + 16 b4 is the chain state just after the
* rising zero crossing of the tank at t = 0, with the first div2 as b0. It
* steps on every falling crossing, and fbk rises on the step from 31 to 0,
* so the first rising edge of fbk comes 31 - count tank periods plus the
* chain delay after t = 0. Node levels follow the State nets tables of
* div2.sp and div8.sp:
*
*  first div2    Q = b0, M = Q
*  second div2   Q = b1, M = b1 xor b0, clock gates by b0
*  div8          ck1 = not b1, q1 = not b2, q2 = not b3, q3 = not b4

.param b0={count - 2*floor(count/2)}
.param b1={floor(count/2) - 2*floor(count/4)}
.param b2={floor(count/4) - 2*floor(count/8)}
.param b3={floor(count/8) - 2*floor(count/16)}
.param b4={floor(count/16) - 2*floor(count/32)}
.param m2={b0 + b1 - 2*b0*b1}
.param swing=0.4
.param vclock=0.69

.ic v(d1p)={vdd-swing+b0*swing}  v(d1n)={vdd-b0*swing}
.ic v(xfirst.mp)={vdd-swing+b0*swing}  v(xfirst.mn)={vdd-b0*swing}
.ic v(xsecond.clkp)={vclock-0.15+b0*0.3}  v(xsecond.clkn)={vclock+0.15-b0*0.3}
.ic v(d2p)={vdd-swing+b1*swing}  v(d2n)={vdd-b1*swing}
.ic v(xsecond.mp)={vdd-swing+m2*swing}  v(xsecond.mn)={vdd-m2*swing}
.ic v(xdiv8.q1)={vdd-b2*vdd}  v(xdiv8.lat1)={b1*b2*vdd}  v(xdiv8.pre1)={(b1+b2-b1*b2)*vdd}
.ic v(xdiv8.q2)={vdd-b3*vdd}  v(xdiv8.lat2)={b2*b3*vdd}  v(xdiv8.pre2)={(b2+b3-b2*b3)*vdd}
.ic v(xdiv8.q3)={vdd-b4*vdd}  v(xdiv8.lat3)={b3*b4*vdd}  v(xdiv8.pre3)={(b3+b4-b3*b4)*vdd}

.control
set num_threads=1

* first preset
alterparam count = 0
reset
tran 0.3125p 7n
let period = 1/6.4e9
let half = v(vdd)[0]/2
meas tran edgezero when v(fbk)=half rise=1
let delayzero = edgezero - 31*period
set edgezero = "$&edgezero"
set delayzero = "$&delayzero"

* second preset
alterparam count = 21
reset
tran 0.3125p 7n
let half = v(vdd)[0]/2
meas tran edgetwentyone when v(fbk)=half rise=1
let period = 1/6.4e9
let delaytwentyone = edgetwentyone - 10*period

let shift_cycles = ($edgezero - edgetwentyone)/period
let delay_ps = $delayzero*1e12
let delay_spread_ps = abs($delayzero - delaytwentyone)*1e12
echo "shift_cycles = $&shift_cycles"
echo "delay_ps = $&delay_ps"
echo "delay_spread_ps = $&delay_spread_ps"
.endc
.end
