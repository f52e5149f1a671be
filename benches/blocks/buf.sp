buf block testbench
* ----------------------------------------------------------------------------
* buf.sp    Output buffer swing, duty cycle and power
* ----------------------------------------------------------------------------
.include corner.spice
.include circuits/buf.sp
.options method=trap

.param tamp=0.3

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd     vdd   0  {vdd}
vddb    vddb  0  {vdd}
ibias   vddb  ibn  dc 100u

* ----------------------------------------------------------------------------
* Tank stand-in through 50 ohm
* ----------------------------------------------------------------------------
vsp     srcp  0  sin(0.6 {tamp} 6.4e9 0 0 0) ac 0.5
vsn     srcn  0  sin(0.6 {tamp} 6.4e9 0 0 180) ac 0.5 180
rsp     srcp  tkp  50
rsn     srcn  tkn  50
ctkp    tkp   0  20f
ctkn    tkn   0  20f

* ----------------------------------------------------------------------------
* Buffer, 300 um of wire and the next stage
* ----------------------------------------------------------------------------
xdut    vdd  0  tkp  tkn  outp  outn  ibn  buf
cwp1    outp  0  30f
rwp     outp  loadp  30
cwp2    loadp 0  30f
cloadp  loadp 0  60f
cwn1    outn  0  30f
rwn     outn  loadn  30
cwn2    loadn 0  30f
cloadn  loadn 0  60f

.control
set num_threads=1
tran 0.3125p 8n
meas tran idut avg i(vdd) from=4n to=8n
let supply = v(vdd)
let power_mw = supply[0]*(100e-6 - idut)*1e3
let load = v(loadp) - v(loadn)
meas tran peakhigh max load from=4n to=8n
meas tran peaklow min load from=4n to=8n
let swing_mv = (peakhigh - peaklow)/2*1e3
meas tran tup when v(loadp)=v(loadn) rise=30
meas tran tdown when v(loadp)=v(loadn) fall=30
meas tran tnext when v(loadp)=v(loadn) rise=40
let duty_pct = (tdown - tup)/((tnext - tup)/10)*100
if duty_pct < 0
  let duty_pct = duty_pct + 100
end
echo "power_mw = $&power_mw"
echo "swing_mv = $&swing_mv"
echo "duty_pct = $&duty_pct"

ac lin 1 6.4e9 6.4e9
let iin = (v(srcp) - v(tkp))/50
let cin_ff = imag(iin/v(tkp))/(2*pi*6.4e9)*1e15 - 20
echo "cin_ff = $&cin_ff"
.endc
.end
