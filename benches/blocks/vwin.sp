vwin testbench: trip points, response time and supply current
* ----------------------------------------------------------------------------
* vwin.sp    Window comparator testbench
* ----------------------------------------------------------------------------
.include corner.spice
.include circuits/vwin.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=trap

* ---------------------------------------------------------------- supply and thresholds
vdd   vdd  0  {vdd}
vmeas vdd  vdda 0
vlo   vlo  0  {vdd/3}
vhi   vhi  0  {2*vdd/3}

* ---------------------------------------------------------------- control voltage
* Slow ramps through both thresholds in both directions, then 30 mV steps
* across each threshold for the response time.
vctl  vctrl 0 dc 0.6 pwl(0 0.6 1u 0.6 31u 0.9 61u 0.6 91u 0.3 121u 0.6
+ 125u {2*vdd/3-0.03} 130u {2*vdd/3-0.03} 130.001u {2*vdd/3+0.03} 135u {2*vdd/3+0.03} 135.001u {2*vdd/3-0.03}
+ 140u {vdd/3+0.03} 145u {vdd/3+0.03} 145.001u {vdd/3-0.03} 150u {vdd/3-0.03} 150.001u {vdd/3+0.03} 155u {vdd/3+0.03}
+ 156u 0.2 160u 0.2 162u 1.0 166u 1.0)

* ---------------------------------------------------------------- device under test and loads
xvwin vdda 0 vctrl vlo vhi hi lo vwin
xsh   hib  hi vdd 0 sg13g2_inv_1
xsl   lob  lo vdd 0 sg13g2_inv_1
cwh   hi   0  20f
cwl   lo   0  20f

.control
set num_threads=1
tran 5n 166u

* ---------------------------------------------------------------- trip points
let vhalf = v(vdd)[0] / 2
set vhalf = $&vhalf
meas tran t_hi_up when v(hi)=$vhalf rise=1 from=1u to=31u
meas tran t_hi_dn when v(hi)=$vhalf fall=1 from=31u to=61u
meas tran t_lo_dn when v(lo)=$vhalf rise=1 from=61u to=91u
meas tran t_lo_up when v(lo)=$vhalf fall=1 from=91u to=121u
meas tran v_hi_up find v(vctrl) when v(hi)=$vhalf rise=1 from=1u to=31u
meas tran v_hi_dn find v(vctrl) when v(hi)=$vhalf fall=1 from=31u to=61u
meas tran v_lo_dn find v(vctrl) when v(lo)=$vhalf rise=1 from=61u to=91u
meas tran v_lo_up find v(vctrl) when v(lo)=$vhalf fall=1 from=91u to=121u
let hi_up_mv = 1000 * (v_hi_up - 2 * 2 * vhalf / 3)
let hi_dn_mv = 1000 * (v_hi_dn - 2 * 2 * vhalf / 3)
let lo_dn_mv = 1000 * (v_lo_dn - 2 * vhalf / 3)
let lo_up_mv = 1000 * (v_lo_up - 2 * vhalf / 3)
echo "hi_rise_offset_mv = $&hi_up_mv"
echo "hi_fall_offset_mv = $&hi_dn_mv"
echo "lo_rise_offset_mv = $&lo_dn_mv"
echo "lo_fall_offset_mv = $&lo_up_mv"

* ---------------------------------------------------------------- response time
meas tran th_r when v(hi)=$vhalf rise=1 from=130u to=135u
meas tran th_f when v(hi)=$vhalf fall=1 from=135u to=140u
meas tran tl_r when v(lo)=$vhalf rise=1 from=145u to=150u
meas tran tl_f when v(lo)=$vhalf fall=1 from=150u to=155u
let hi_rise_ns = 1e9 * (th_r - 130e-6)
let hi_fall_ns = 1e9 * (th_f - 135e-6)
let lo_rise_ns = 1e9 * (tl_r - 145e-6)
let lo_fall_ns = 1e9 * (tl_f - 150e-6)
echo "hi_rise_ns = $&hi_rise_ns"
echo "hi_fall_ns = $&hi_fall_ns"
echo "lo_rise_ns = $&lo_rise_ns"
echo "lo_fall_ns = $&lo_fall_ns"

* ---------------------------------------------------------------- input range ends
meas tran hi_at_0v2 find v(hi) at=159.9u
meas tran lo_at_0v2 find v(lo) at=159.9u
meas tran hi_at_1v0 find v(hi) at=165.9u
meas tran lo_at_1v0 find v(lo) at=165.9u
echo "hi_at_0v2 = $&hi_at_0v2"
echo "lo_at_0v2 = $&lo_at_0v2"
echo "hi_at_1v0 = $&hi_at_1v0"
echo "lo_at_1v0 = $&lo_at_1v0"

* ---------------------------------------------------------------- supply current
meas tran idd avg i(vmeas) from=2u to=120u
let idd_ua = 1e6 * idd
echo "idd_ua = $&idd_ua"
.endc
.end
