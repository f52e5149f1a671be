vco core with stand-in loads
* ----------------------------------------------------------------------------
* vco_core.sp    VCO alone with stand-in tank loads
* ----------------------------------------------------------------------------

.include corner.spice
.include circuits/coil.sp
.include circuits/vco.sp
.options method=trap

* ---------------------------------------------------------------- operating point
.param bcode=16 vc=0.6
.param b4={floor(bcode/16)}     b3={floor(bcode/8)-2*floor(bcode/16)}  b2={floor(bcode/4)-2*floor(bcode/8)}
.param b1={floor(bcode/2)-2*floor(bcode/4)}  b0={bcode-2*floor(bcode/2)}

* ---------------------------------------------------------------- supplies and bias
vsup    vdd     0       {vdd}
vvco    vddvco  0       {vdd}
ibn     vdd     vbn     100u
xdiode  vbn     vbn     0    0  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ---------------------------------------------------------------- control and tracking
vctl    ctl     0       {vc}
rctl    ctl     vctrl   1k
cctl    vctrl   0       4p
vtrk    vtrk    0       {vdd/2}

* ---------------------------------------------------------------- band bits
vb4     a4      0       {vdd*b4}
vb3     a3      0       {vdd*b3}
vb2     a2      0       {vdd*b2}
vb1     a1      0       {vdd*b1}
vb0     a0      0       {vdd*b0}
xbb4    band4   a4      vdd  0  sg13g2_buf_1
xbb3    band3   a3      vdd  0  sg13g2_buf_1
xbb2    band2   a2      vdd  0  sg13g2_buf_1
xbb1    band1   a1      vdd  0  sg13g2_buf_1
xbb0    band0   a0      vdd  0  sg13g2_buf_1
xba3    amp3    vdd     vdd  0  sg13g2_buf_1
xba2    amp2    0       vdd  0  sg13g2_buf_1
xba1    amp1    0       vdd  0  sg13g2_buf_1
xba0    amp0    0       vdd  0  sg13g2_buf_1

* ---------------------------------------------------------------- oscillator
xvco    vddvco  0  tkp  tkn  vctrl  vtrk  band4 band3 band2 band1 band0  amp3 amp2 amp1 amp0  vbn   vco

* Three readers of about 25 fF each plus the tank route
cldp    tkp     0       99f
cldn    tkn     0       99f

.ic v(tkp)=0.51 v(tkn)=0.39

.control
set num_threads=1

* ---------------------------------------------------------------- mid code, window ends and centre
foreach vc 0.40 0.60 0.80
  alterparam bcode = 16
  alterparam vc = $vc
  reset
  tran 3.1p 6.5n 0 3.1p
  let vd = v(tkp) - v(tkn)
  meas tran ta when vd=0 rise=6
  meas tran tb when vd=0 rise=36
  meas tran amp max vd from=4.5n to=6.5n
  meas tran idd avg i(vvco) from=4.5n to=6.5n
  let f = 30/(tb - ta)
  let ia = -idd
  set f_$vc = "$&f"
  set amp_$vc = "$&amp"
  set idd_$vc = "$&ia"
end

* ---------------------------------------------------------------- bank ends
alterparam bcode = 0
alterparam vc = 0.95
reset
tran 3.1p 6.5n 0 3.1p
let vd = v(tkp) - v(tkn)
meas tran ta when vd=0 rise=6
meas tran tb when vd=0 rise=36
let fhigh = 30/(tb - ta)
set fhigh = "$&fhigh"

alterparam bcode = 31
alterparam vc = 0.25
reset
tran 3.1p 6.5n 0 3.1p
let vd = v(tkp) - v(tkn)
meas tran ta when vd=0 rise=6
meas tran tb when vd=0 rise=36
let flow = 30/(tb - ta)
set flow = "$&flow"

* ---------------------------------------------------------------- figures
let f_mid_ghz = $f_0.60/1e9
let f_high_ghz = $fhigh/1e9
let f_low_ghz = $flow/1e9
let kvco_mhz_per_v = ($f_0.80 - $f_0.40)/0.4/1e6
let amp_v = $amp_0.60
let idd_ma = $idd_0.60*1e3
echo "f_mid_ghz = $&f_mid_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "f_low_ghz = $&f_low_ghz"
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "amp_v = $&amp_v"
echo "idd_ma = $&idd_ma"
.endc
.end
