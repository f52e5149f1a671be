vco core with stand-in loads: amplitude, current and frequency per amp code
* ----------------------------------------------------------------------------
* vco_core.sp    VCO alone over its amp code
* ----------------------------------------------------------------------------

.include corner.spice
.include circuits/coil.sp
.include circuits/vco.sp
.include circuits/bias.sp
.options method=trap

* ---------------------------------------------------------------- operating point
.param bcode=16 vc=0.6 acode=8
.param b4={floor(bcode/16)}     b3={floor(bcode/8)-2*floor(bcode/16)}  b2={floor(bcode/4)-2*floor(bcode/8)}
.param b1={floor(bcode/2)-2*floor(bcode/4)}  b0={bcode-2*floor(bcode/2)}
.param a3={floor(acode/8)}      a2={floor(acode/4)-2*floor(acode/8)}
.param a1={floor(acode/2)-2*floor(acode/4)}  a0={acode-2*floor(acode/2)}

* ---------------------------------------------------------------- supplies and bias
vsup    vdd     0       {vdd}
vvco    vddvco  0       {vdd}
vpd     pd      0       0
xbias   vdd     0       pd   vbn  ibp_ss ibp_dz ibn_div ibn_buf  bias
vss     ibp_ss  0       0.6
vdz     ibp_dz  0       0.6
vdiv    ibn_div 0       0.6
vbuf    ibn_buf 0       0.6

* ---------------------------------------------------------------- control and tracking
vctl    ctl     0       {vc}
rctl    ctl     vctrl   1k
cctl    vctrl   0       4p
vtrk    vtrk    0       {vdd/2}

* ---------------------------------------------------------------- band and amp bits
vb4     e4      0       {vdd*b4}
vb3     e3      0       {vdd*b3}
vb2     e2      0       {vdd*b2}
vb1     e1      0       {vdd*b1}
vb0     e0      0       {vdd*b0}
xbb4    band4   e4      vdd  0  sg13g2_buf_1
xbb3    band3   e3      vdd  0  sg13g2_buf_1
xbb2    band2   e2      vdd  0  sg13g2_buf_1
xbb1    band1   e1      vdd  0  sg13g2_buf_1
xbb0    band0   e0      vdd  0  sg13g2_buf_1
va3     q3      0       {vdd*a3}
va2     q2      0       {vdd*a2}
va1     q1      0       {vdd*a1}
va0     q0      0       {vdd*a0}
xba3    amp3    q3      vdd  0  sg13g2_buf_1
xba2    amp2    q2      vdd  0  sg13g2_buf_1
xba1    amp1    q1      vdd  0  sg13g2_buf_1
xba0    amp0    q0      vdd  0  sg13g2_buf_1

* ---------------------------------------------------------------- oscillator
xvco    vddvco  0  tkp  tkn  vctrl  vtrk  band4 band3 band2 band1 band0  amp3 amp2 amp1 amp0  vbn   vco

* Three readers of about 25 fF each plus the tank route
cldp    tkp     0       99f
cldn    tkn     0       99f

.save v(tkp) v(tkn) v(xvco.vdc) vvco#branch
.ic v(tkp)=0.55 v(tkn)=0.35

.control
set num_threads=1

* ---------------------------------------------------------------- amp code sweep
* The tank common mode follows the drain node through the coil tap within a
* few ns, so 15 ns reaches the steady amplitude. The frequency and amplitude are
* read over the last 5 ns. The gate peak above the drain must stay below Vt
* (about 0.4 V) to keep the core out of triode.
set fprev = 0
set step_max = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam acode = $code
  reset
  tran 1p 15n 0 3.1p
  let vd = v(tkp) - v(tkn)
  meas tran ta when vd=0 rise=1 td=9.5n
  meas tran tb when vd=0 rise=31 td=9.5n
  meas tran amp max vd from=10n to=15n
  meas tran idd avg vvco#branch from=10n to=15n
  meas tran vdrain avg v(xvco.vdc) from=10n to=15n
  meas tran gate max v(tkp) from=10n to=15n
  let f = 30/(tb - ta)
  let idd_ma = -idd*1e3
  let f_ghz = f/1e9
  let rise = gate - vdrain
  echo "amp_v_a$code = $&amp"
  echo "idd_ma_a$code = $&idd_ma"
  echo "f_ghz_a$code = $&f_ghz"
  echo "gate_over_drain_v_a$code = $&rise"
  if $code > 0
    let step = abs(f - $fprev)/1e6
    if step > $step_max
      set step_max = "$&step"
    end
  end
  set fprev = "$&f"
  destroy all
end

* ---------------------------------------------------------------- figures
echo "amp_step_mhz = $step_max"
.endc
.end
