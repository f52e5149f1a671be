vco bench: frequency, amplitude and current over bank code, vctrl and DAC code
* ----------------------------------------------------------------------------
* vco.sp    VCO sweep over bank, vctrl and DAC with its loads
* ----------------------------------------------------------------------------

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

* Every run is given a 1 ps print step, which sets a first step of 10 fs. With
* the 31 fs first step of a 3.1 ps print step, the tracking varactor (rfmode=1)
* failed to converge on its second step at vtrk near 0.214 V at the fast corner.
echo "code vctrl dac f_hz amp_v idd_a" > vco_points.txt

* ---------------------------------------------------------------- gate bias
* The tank settles to the core gate bias, since its bias resistors carry no
* dc current.
op
let vgate = v(xvco.vg)
alterparam tcm = $&vgate
destroy all

* ---------------------------------------------------------------- settling table
* Steady amplitude and vdc at five codes, mid vctrl and DAC, each run
* started from the previous one. Points in between are interpolated.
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

* ---------------------------------------------------------------- point list
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
set hold = ( 0.25 0.40 0.80 0.95 )
set slope = ( 0.30 0.35 0.45 0.60 0.75 0.85 0.90 )
set dacs = ( 0 8 16 24 40 48 56 63 )

* ---------------------------------------------------------------- sweep
foreach code $codes
  if $code < 8
    let weight = $code/8
    let vpreset = $vdc_0 + weight*($vdc_8 - $vdc_0)
    let apreset = $amp_0 + weight*($amp_8 - $amp_0)
  else
    if $code < 16
      let weight = ($code - 8)/8
      let vpreset = $vdc_8 + weight*($vdc_16 - $vdc_8)
      let apreset = $amp_8 + weight*($amp_16 - $amp_8)
    else
      if $code < 24
        let weight = ($code - 16)/8
        let vpreset = $vdc_16 + weight*($vdc_24 - $vdc_16)
        let apreset = $amp_16 + weight*($amp_24 - $amp_16)
      else
        let weight = ($code - 24)/7
        let vpreset = $vdc_24 + weight*($vdc_31 - $vdc_24)
        let apreset = $amp_24 + weight*($amp_31 - $amp_24)
      end
    end
  end
  set vpreset = "$&vpreset"
  set apreset = "$&apreset"
  foreach vc $hold
    alterparam bcode = $code
    alterparam vc = $vc
    alterparam dcode = 32
    alterparam vdcp = $vpreset
    alterparam kamp = $apreset
    reset
    tran 1p 6n 0 3.1p
    let vd = v(tkp) - v(tkn)
    meas tran ta when vd=0 rise=4
    meas tran tb when vd=0 rise=34
    meas tran amp max vd from=4n to=6n
    meas tran idd avg i(vvco) from=4n to=6n
    let f = 30/(tb - ta)
    let ia = -idd
    echo "$code $vc 32 $&f $&amp $&ia" >> vco_points.txt
    destroy all
  end
end

foreach vc $slope
  alterparam bcode = 16
  alterparam vc = $vc
  alterparam dcode = 32
  alterparam vdcp = $vdc_16
  alterparam kamp = $amp_16
  reset
  tran 1p 6n 0 3.1p
  let vd = v(tkp) - v(tkn)
  meas tran ta when vd=0 rise=4
  meas tran tb when vd=0 rise=34
  meas tran amp max vd from=4n to=6n
  meas tran idd avg i(vvco) from=4n to=6n
  let f = 30/(tb - ta)
  let ia = -idd
  echo "16 $vc 32 $&f $&amp $&ia" >> vco_points.txt
  destroy all
end

foreach dac $dacs
  alterparam bcode = 16
  alterparam vc = 0.60
  alterparam dcode = $dac
  alterparam vdcp = $vdc_16
  alterparam kamp = $amp_16
  reset
  tran 1p 6n 0 3.1p
  let vd = v(tkp) - v(tkn)
  meas tran ta when vd=0 rise=4
  meas tran tb when vd=0 rise=34
  meas tran amp max vd from=4n to=6n
  meas tran idd avg i(vvco) from=4n to=6n
  let f = 30/(tb - ta)
  let ia = -idd
  echo "16 0.60 $dac $&f $&amp $&ia" >> vco_points.txt
  destroy all
end
.endc
.end
