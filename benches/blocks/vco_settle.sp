vco settle: drift of the VCO bench presets over 200 ns
* ----------------------------------------------------------------------------
* vco_settle.sp    Frequency drift after the VCO bench presets
* ----------------------------------------------------------------------------

.include corner.spice
.include circuits/coil.sp
.include circuits/vco.sp
.include circuits/sspd.sp
.include circuits/buf.sp
.include circuits/div2.sp
.include circuits/dac.sp
.include circuits/bias.sp

.options method=trap

* ---------------------------------------------------------------- operating point
.param bcode=16 vc=0.6 dcode=32
.param b4={floor(bcode/16)}     b3={floor(bcode/8)-2*floor(bcode/16)}  b2={floor(bcode/4)-2*floor(bcode/8)}
.param b1={floor(bcode/2)-2*floor(bcode/4)}  b0={bcode-2*floor(bcode/2)}
.param d5={floor(dcode/32)}      d4={floor(dcode/16)-2*floor(dcode/32)}   d3={floor(dcode/8)-2*floor(dcode/16)}
.param d2={floor(dcode/4)-2*floor(dcode/8)}   d1={floor(dcode/2)-2*floor(dcode/4)}    d0={dcode-2*floor(dcode/2)}

* ---------------------------------------------------------------- supplies
vsup    vdd     0       {vdd}
vvco    vddvco  0       {vdd}

* ---------------------------------------------------------------- control voltage
* The loop filter holds vctrl in the loop; its C2 stands in for it here.
vctl    ctl     0       {vc}
rctl    ctl     vctrl   1k
cctl    vctrl   0       4p

* ---------------------------------------------------------------- logic inputs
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

vd5     e5      0       {vdd*d5}
vd4     e4      0       {vdd*d4}
vd3     e3      0       {vdd*d3}
vd2     e2      0       {vdd*d2}
vd1     e1      0       {vdd*d1}
vd0     e0      0       {vdd*d0}
xbd5    d5      e5      vdd  0  sg13g2_buf_1
xbd4    d4      e4      vdd  0  sg13g2_buf_1
xbd3    d3      e3      vdd  0  sg13g2_buf_1
xbd2    d2      e2      vdd  0  sg13g2_buf_1
xbd1    d1      e1      vdd  0  sg13g2_buf_1
xbd0    d0      e0      vdd  0  sg13g2_buf_1

vlow    zero    0       0
xbref   ref     zero    vdd  0  sg13g2_buf_1
xben    ssen    zero    vdd  0  sg13g2_buf_1
xbpd    pd      zero    vdd  0  sg13g2_buf_1

* ---------------------------------------------------------------- oscillator and its readers
xvco    vddvco  0  tkp  tkn  vctrl  vtrk  band4 band3 band2 band1 band0  amp3 amp2 amp1 amp0  vbn   vco
xsspd   vdd     0  ref  tkp  tkn    ssen  vctrl far  ibp_ss                    sspd
xbuf    vdd     0  tkp  tkn  outp   outn  ibn_buf                              buf
xdiv2a  vdd     0  tkp  tkn  div2p  div2n ibn_div                              div2
xdac    vdd     0  d5 d4 d3 d2 d1 d0  vtrk  vlo  vhi                          dac
xbias   vdd     0  pd   vbn  ibp_ss ibp_dz ibn_div ibn_buf                     bias

* ---------------------------------------------------------------- loads and wire
* The second divider stage is replaced by its input: the mirror diode that
* takes its half of ibn_div and the coupling load, to keep the run short.
* The helper pump is not placed, so its bias branch returns to vdd.
xd2dio  ibn_div ibn_div 0    0  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
vdz     vdd     ibp_dz  0
cwtp    tkp     0       24f
cwtn    tkn     0       24f
cld2p   div2p   0       40f
cld2n   div2n   0       40f
* Buffer load: next stage 60 fF and 300 um of route
clop    outp    0       120f
clon    outn    0       120f

* ---------------------------------------------------------------- start-up presets
* The tank common mode and the drain supply vdc settle over about 50 ns
* from a cold start, so each point starts near its own steady state. The kick
* is centred on the core gate bias, and its coil current rings the tank up to
* the expected amplitude, which is about the kick times coil_q.
.param tcm=0.45 kamp=0.6 vdcp=0.26
.ic v(tkp)={tcm+kamp/(2*coil_q)} v(tkn)={tcm-kamp/(2*coil_q)} v(xvco.vdc)={vdcp}

.control
set num_threads=1

* ---------------------------------------------------------------- gate bias
op
let vgate = v(xvco.vg)
alterparam tcm = $&vgate
destroy all

* ---------------------------------------------------------------- settling table
foreach code 16 8 0 24 31
  alterparam bcode = $code
  alterparam vc = 0.60
  alterparam dcode = 32
  reset
  tran 1p 12n 0 3.1p
  let vd = v(tkp) - v(tkn)
  meas tran vsettle avg v(xvco.vdc) from=10n to=12n
  meas tran asettle max vd from=10n to=12n
  set vdc_$code = "$&vsettle"
  set amp_$code = "$&asettle"
  alterparam vdcp = $&vsettle
  alterparam kamp = $&asettle
  destroy all
end

* ---------------------------------------------------------------- drift
* Each point starts as in the VCO bench, code 13 from interpolated presets,
* and runs on to 200 ns. The drift is
* the bench's window frequency less the frequency from 190 ns.
foreach code 0 13 31
  alterparam bcode = $code
  alterparam vc = 0.60
  alterparam dcode = 32
  if $code = 0
    alterparam vdcp = $vdc_0
    alterparam kamp = $amp_0
  end
  if $code = 13
    let vpreset = $vdc_8 + 0.625*($vdc_16 - $vdc_8)
    let apreset = $amp_8 + 0.625*($amp_16 - $amp_8)
    alterparam vdcp = $&vpreset
    alterparam kamp = $&apreset
  end
  if $code = 31
    alterparam vdcp = $vdc_31
    alterparam kamp = $amp_31
  end
  reset
  tran 1p 200n 0 3.1p
  let vd = v(tkp) - v(tkn)
  meas tran ta when vd=0 rise=4
  meas tran tb when vd=0 rise=34
  meas tran tc when vd=0 rise=1 td=190n
  meas tran te when vd=0 rise=31 td=190n
  meas tran vend avg v(xvco.vdc) from=190n to=200n
  meas tran aend max vd from=190n to=200n
  let fwindow = 30/(tb - ta)
  let fend = 30/(te - tc)
  let drift_mhz = (fwindow - fend)/1e6
  let f_ghz = fend/1e9
  echo "f_ghz_c$code = $&f_ghz"
  echo "drift_mhz_c$code = $&drift_mhz"
  echo "vdc_v_c$code = $&vend"
  echo "amp_v_c$code = $&aend"
  destroy all
end
.endc
.end
