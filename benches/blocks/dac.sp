dac testbench: code sweep, steps, thresholds, settling and supply current
* ----------------------------------------------------------------------------
* dac.sp    String DAC transfer and settling testbench
* ----------------------------------------------------------------------------
.include corner.spice
.include circuits/dac.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=trap

* ---------------------------------------------------------------- supply
vdd   vdd  0  {vdd}
vmeas vdd  vdda 0

* ---------------------------------------------------------------- code to bits
* The code source is swept in dc and stepped in transient, and each bit is
* rebuilt from it before a kit buffer.
vcode code 0 dc 0 pwl(0 31 1u 31 1.01u 32 3u 32 3.01u 0 5u 0 5.01u 63)
bd5 n5 0 v = {vdd} * (floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bd4 n4 0 v = {vdd} * (floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bd3 n3 0 v = {vdd} * (floor((v(code)+0.5)/8)  - 2*floor((v(code)+0.5)/16))
bd2 n2 0 v = {vdd} * (floor((v(code)+0.5)/4)  - 2*floor((v(code)+0.5)/8))
bd1 n1 0 v = {vdd} * (floor((v(code)+0.5)/2)  - 2*floor((v(code)+0.5)/4))
bd0 n0 0 v = {vdd} * (floor(v(code)+0.5)      - 2*floor((v(code)+0.5)/2))
xb5 d5 n5 vdd 0 sg13g2_buf_1
xb4 d4 n4 vdd 0 sg13g2_buf_1
xb3 d3 n3 vdd 0 sg13g2_buf_1
xb2 d2 n2 vdd 0 sg13g2_buf_1
xb1 d1 n1 vdd 0 sg13g2_buf_1
xb0 d0 n0 vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------- device under test
xdac vdda 0 d5 d4 d3 d2 d1 d0 vtrk vlo vhi dac

* ---------------------------------------------------------------- loads
* Tracking varactor pair and the two comparator gates
xva  tank vtrk tank 0 sg13_lv_nmos w=10u l=1.5u ad=3.4p as=3.4p pd=20.7u ps=20.7u
xvb  tank vtrk tank 0 sg13_lv_nmos w=10u l=1.5u ad=3.4p as=3.4p pd=20.7u ps=20.7u
vtank tank 0 0.6
xgl  0 vlo 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xgh  0 vhi 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

.control
set num_threads=1

* ---------------------------------------------------------------- transfer
dc vcode 0 63 1
let vsup   = v(vdd)[0]
let lsb_mv = 1000 * vsup / 96
let vt     = v(vtrk)
let step   = 1000 * (vt[1,63] - vt[0,62])
let step_max_mv = vecmax(step)
let step_min_mv = vecmin(step)
let dnl_max_lsb = step_max_mv / lsb_mv - 1
let dnl_min_lsb = step_min_mv / lsb_mv - 1
let vtrk_0  = vt[0]
let vtrk_1  = vt[1]
let vtrk_7  = vt[7]
let vtrk_8  = vt[8]
let vtrk_15 = vt[15]
let vtrk_16 = vt[16]
let vtrk_31 = vt[31]
let vtrk_32 = vt[32]
let vtrk_33 = vt[33]
let vtrk_47 = vt[47]
let vtrk_48 = vt[48]
let vtrk_62 = vt[62]
let vtrk_63 = vt[63]
let inl = 1000 * (vt - vsup * (16 + v(code)) / 96) / lsb_mv
let inl_max_lsb = vecmax(abs(inl))
let vlo_v  = v(vlo)[32]
let vhi_v  = v(vhi)[32]
let vlo_err_mv = 1000 * (vlo_v - vsup / 3)
let vhi_err_mv = 1000 * (vhi_v - 2 * vsup / 3)
let idd_ua = 1e6 * vecmax(i(vmeas))
let band   = vsup / 960
set band = $&band
echo "vtrk_0 = $&vtrk_0"
echo "vtrk_1 = $&vtrk_1"
echo "vtrk_7 = $&vtrk_7"
echo "vtrk_8 = $&vtrk_8"
echo "vtrk_15 = $&vtrk_15"
echo "vtrk_16 = $&vtrk_16"
echo "vtrk_31 = $&vtrk_31"
echo "vtrk_32 = $&vtrk_32"
echo "vtrk_33 = $&vtrk_33"
echo "vtrk_47 = $&vtrk_47"
echo "vtrk_48 = $&vtrk_48"
echo "vtrk_62 = $&vtrk_62"
echo "vtrk_63 = $&vtrk_63"
echo "lsb_mv = $&lsb_mv"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "dnl_min_lsb = $&dnl_min_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "vlo = $&vlo_v"
echo "vhi = $&vhi_v"
echo "vlo_err_mv = $&vlo_err_mv"
echo "vhi_err_mv = $&vhi_err_mv"
echo "idd_ua = $&idd_ua"

* ---------------------------------------------------------------- settling
tran 2n 7u
meas tran v32  find v(vtrk) at=2.99u
meas tran v0   find v(vtrk) at=4.99u
meas tran v63  find v(vtrk) at=6.99u
meas tran v31  find v(vtrk) at=0.99u
meas tran vmax max v(vtrk) from=1u to=3u
meas tran vmin min v(vtrk) from=1u to=3u
let glitch_mv = 1000 * max(vmax - v32, v31 - vmin)
echo "glitch_mv = $&glitch_mv"
let lo32 = v32 - $band
let hi0  = v0 + $band
let lo63 = v63 - $band
meas tran t32 when v(vtrk)=$&lo32 rise=1 from=1u
meas tran t0  when v(vtrk)=$&hi0  fall=1 from=3u
meas tran t63 when v(vtrk)=$&lo63 rise=1 from=5u
let settle_lsb_ns  = 1e9 * (t32 - 1e-6)
let settle_down_ns = 1e9 * (t0 - 3e-6)
let settle_full_ns = 1e9 * (t63 - 5e-6)
echo "settle_lsb_ns = $&settle_lsb_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "settle_full_ns = $&settle_full_ns"
.endc
.end
