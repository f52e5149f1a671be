* pfd block testbench
* ----------------------------------------------------------------------------
* pfd.sp    PFD pulse widths versus clock skew and reset
* ----------------------------------------------------------------------------
.include corner.spice
.include circuits/pfd.sp

.param skew=0
.param period=5n
.param edge=30p

* ------------------------------------------------------------------ supply
vsup   vdd  0  {vdd}

* ------------------------------------------------------------------ clocks
vref   refs 0  pulse(0 {vdd} {1n}        {edge} {edge} {period/2-edge} {period})
vfbk   fbks 0  pulse(0 {vdd} {1n+skew}   {edge} {edge} {period/2-edge} {period})
vrst   rsts 0  pwl(0 {vdd} 0.5n {vdd} 0.53n 0 21n 0 21.03n {vdd} 36n {vdd} 36.03n 0)
xbref  ref  refs  vdd 0 sg13g2_buf_2
xbfbk  fbk  fbks  vdd 0 sg13g2_buf_2
xbrst  rst  rsts  vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------ device
xpfd   vdd 0 ref fbk rst up dn pfd

* ------------------------------------------------------------------ load
xlup   lup  up  en vdd 0 sg13g2_and2_1
xldn   ldn  dn  en vdd 0 sg13g2_and2_1
xlen   en  vdd 0 sg13g2_tiehi
cwup   up   0  5f
cwdn   dn   0  5f

.options method=trap
.control
set num_threads=1
foreach s -200 -50 0 50 200
  let skv = $s*1e-12
  alterparam skew = $&skv
  reset
  tran 1p 21n
  let mid = 0.5*v(vdd)[0]
  meas tran up_w trig v(up) val=$&mid td=15.5n rise=1 targ v(up) val=$&mid td=15.5n fall=1
  meas tran dn_w trig v(dn) val=$&mid td=15.5n rise=1 targ v(dn) val=$&mid td=15.5n fall=1
  let up_ps = up_w*1e12
  let dn_ps = dn_w*1e12
  let tag = $s
  if tag < 0
    let tag = -tag
    echo "up_width_m$&tag = $&up_ps"
    echo "dn_width_m$&tag = $&dn_ps"
  else
    echo "up_width_p$&tag = $&up_ps"
    echo "dn_width_p$&tag = $&dn_ps"
  end
end

* reset pulse and clock-to-output delay at zero skew
alterparam skew = 0
reset
tran 1p 46n
let mid = 0.5*v(vdd)[0]
meas tran pulse_w trig v(up) val=$&mid td=15.5n rise=1 targ v(up) val=$&mid td=15.5n fall=1
meas tran ref_to_up trig v(ref) val=$&mid td=15.5n rise=1 targ v(up) val=$&mid td=15.5n rise=1
meas tran rst_up_max max v(up) from=22n to=36.5n
meas tran rst_dn_max max v(dn) from=22n to=36.5n
meas tran post_rst_w trig v(up) val=$&mid td=36.5n rise=1 targ v(up) val=$&mid td=36.5n fall=1
let min_pulse_ps = pulse_w*1e12
let clk_to_up_ps = ref_to_up*1e12
let rst_held_max_v = max(rst_up_max, rst_dn_max)
let pulse_after_rst_ps = post_rst_w*1e12
echo "min_pulse_ps = $&min_pulse_ps"
echo "clk_to_up_ps = $&clk_to_up_ps"
echo "rst_held_max_v = $&rst_held_max_v"
echo "pulse_after_rst_ps = $&pulse_after_rst_ps"
.endc
.end
