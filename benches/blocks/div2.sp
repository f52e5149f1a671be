div2 block testbench
* ----------------------------------------------------------------------------
* div2.sp    Divider range and power with its real load
* ----------------------------------------------------------------------------
.include corner.spice
.include circuits/div2.sp
.include circuits/div8.sp
.options method=trap

.param fin=6.4e9
.param tcm=0.6
.param tamp=0.3

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd1    vdd1  0  {vdd}
vdd2    vdd2  0  {vdd}
vdd3    vdd3  0  {vdd}
ibias   vdd3  ibn  dc 200u

* ----------------------------------------------------------------------------
* Tank stand-in through 50 ohm
* ----------------------------------------------------------------------------
vsp     srcp  0  sin({tcm} {tamp} {fin} 0 0 0) ac 0.5
vsn     srcn  0  sin({tcm} {tamp} {fin} 0 0 180) ac 0.5 180
rsp     srcp  tkp  50
rsn     srcn  tkn  50
ctkp    tkp   0  20f
ctkn    tkn   0  20f

* ----------------------------------------------------------------------------
* Divider under test with the rest of the chain as load
* ----------------------------------------------------------------------------
xdut    vdd1  0  tkp  tkn  d1p  d1n  ibn  div2
xnext   vdd2  0  d1p  d1n  d2p  d2n  ibn  div2
xdiv8   vdd3  0  d2p  d2n  fbk  div8
cfbk    fbk   0  20f
cwdp    d1p   0  10f
cwdn    d1n   0  10f

* ----------------------------------------------------------------------------
* Chain state at count 0
* ----------------------------------------------------------------------------
* A symmetric latch started from its operating point sits at the metastable
* point for ever in a noiseless run, so every divider starts from a state.
.param high={vdd} low={vdd-0.4}
.ic v(d1p)={low}  v(d1n)={high} v(xdut.mp)={low}  v(xdut.mn)={high}
.ic v(d2p)={low}  v(d2n)={high} v(xnext.mp)={low} v(xnext.mn)={high}
.ic v(xnext.clkp)=0.54 v(xnext.clkn)=0.84
.ic v(xdiv8.q1)={vdd} v(xdiv8.lat1)=0 v(xdiv8.pre1)=0
.ic v(xdiv8.q2)={vdd} v(xdiv8.lat2)=0 v(xdiv8.pre2)=0
.ic v(xdiv8.q3)={vdd} v(xdiv8.lat3)=0 v(xdiv8.pre3)=0

.control
set num_threads=1

* range over a 0.4 GHz grid at the smallest tank amplitude
let fstart = 0.8e9
let fstep = 0.4e9
let npoint = 41
let fok = vector(npoint)*0
let index = 0
while index < npoint
  let fnow = fstart + index*fstep
  alterparam fin = $&fnow
  alterparam tamp = 0.3
  reset
  let tstep = 1/(fnow*50)
  let tstop = 48/fnow
  tran $&tstep $&tstop
  let npts = length(time)
  let late = time[1,npts-1] gt 8/fnow
  let first = v(d1p) gt v(d1n)
  let second = v(d2p) gt v(d2n)
  let riseone = mean(((first[1,npts-1] - first[0,npts-2]) gt 0.5)*late)*(npts-1)
  let risetwo = mean(((second[1,npts-1] - second[0,npts-2]) gt 0.5)*late)*(npts-1)
  if abs(riseone - 20) < 1.5 & abs(risetwo - 10) < 1.5
    let fok[index] = 1
  end
  destroy all
  let index = index + 1
end

* widest passing span around 6.4 GHz
let centre = 14
let low = centre
while low > 0
  if fok[low - 1] < 0.5
    break
  end
  let low = low - 1
end
let high = centre
while high < npoint - 1
  if fok[high + 1] < 0.5
    break
  end
  let high = high + 1
end
if fok[centre] < 0.5
  let low = -1
  let high = -1
end
let fmin_ghz = (fstart + low*fstep)/1e9
let fmax_ghz = (fstart + high*fstep)/1e9

* power at 6.4 GHz and nominal amplitude
alterparam fin = 6.4e9
alterparam tamp = 0.45
reset
tran 0.3125p 10n
meas tran idut avg i(vdd1) from=5n to=10n
let supply = v(vdd1)
let power_mw = supply[0]*(100e-6 - idut)*1e3
meas tran inext avg i(vdd2) from=5n to=10n
let next_power_mw = supply[0]*(100e-6 - inext)*1e3
meas tran idivider avg i(vdd3) from=5n to=10n
let div8_power_mw = supply[0]*(-200e-6 - idivider)*1e3
meas tran outhigh max v(d1p) from=5n to=10n
meas tran outlow min v(d1p) from=5n to=10n
let swing_mv = (outhigh - outlow)*1e3

echo "fmin_ghz = $&fmin_ghz"
echo "fmax_ghz = $&fmax_ghz"
echo "power_mw = $&power_mw"
echo "next_power_mw = $&next_power_mw"
echo "div8_power_mw = $&div8_power_mw"
echo "swing_mv = $&swing_mv"

* input load at 6.4 GHz, less the 20 fF of tank wire
ac lin 1 6.4e9 6.4e9
let iin = (v(srcp) - v(tkp))/50
let cin_ff = imag(iin/v(tkp))/(2*pi*6.4e9)*1e15 - 20

echo "cin_ff = $&cin_ff"
.endc
.end
