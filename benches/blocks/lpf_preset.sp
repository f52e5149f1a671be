lpf preset settling from both rails
* ----------------------------------------------------------------------------
* lpf_preset.sp    Loop filter preset residual after 0.2 us
* ----------------------------------------------------------------------------
.include corner.spice
.include circuits/lpf.sp

vdd    vdd    0      {vdd}
vpre   prein  0      pulse(0 {vdd} 0 30p 30p 10u 20u)
xdrv   pre    prein  vdd    0      sg13g2_buf_1

* ---------------------------------------------------------------- filters from 0 V and from vdd
xlow   vdd    0      vlow   pre    lpf
xhigh  vdd    0      vhigh  pre    lpf
.ic v(vlow)=0 v(xlow.c1top)=0 v(vhigh)={vdd} v(xhigh.c1top)={vdd}

.options method=trap
.control
set num_threads=1
tran 0.5n 1.2u
meas tran low_end   find v(xlow.c1top)  at=0.2u
meas tran high_end  find v(xhigh.c1top) at=0.2u
meas tran settled   find v(xlow.c1top)  at=1.2u
meas tran vctrl_end find v(vlow)        at=0.2u
meas tran supply    avg  i(vdd)         from=0.5u to=1.2u
let c1_residual_mv_low  = abs(low_end - settled)*1e3
let c1_residual_mv_high = abs(high_end - settled)*1e3
let vctrl_residual_mv   = abs(vctrl_end - settled)*1e3
let preset_v            = settled
let preset_current_ma   = -supply*1e3
echo "c1_residual_mv_low = $&c1_residual_mv_low"
echo "c1_residual_mv_high = $&c1_residual_mv_high"
echo "vctrl_residual_mv = $&vctrl_residual_mv"
echo "preset_v = $&preset_v"
echo "preset_current_ma = $&preset_current_ma"
.endc
.end
