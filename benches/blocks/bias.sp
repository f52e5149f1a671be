bias testbench: output currents, compliance, constant gm, start-up, supply current
* ----------------------------------------------------------------------------
* bias.sp    Bias reference testbench
* ----------------------------------------------------------------------------
.include corner.spice
.include circuits/bias.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=trap

* ---------------------------------------------------------------- supply and power down
vdd   vdd  0  {vdd}
vmeas vdd  vdda 0
vpd   pdin 0  dc 0 pwl(0 {vdd} 1u {vdd} 1.03u 0 6u 0 6.03u {vdd} 8u {vdd} 8.03u 0)
xbpd  pd   pdin vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------- device under test with receiving diodes
xbias vdda 0 pd vbn ibp_ss ibp_dz ibn_div ibn_buf bias
vadiv ibn_div ndiv 0
xdiva ndiv ndiv 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdivb ndiv ndiv 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
vabuf ibn_buf nbuf 0
xbuf  nbuf nbuf 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
vass  nss ibp_ss 0
xss   nss nss vdd vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
vadz  ndz ibp_dz 0
xdz   ndz ndz vdd vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* Oscillator core stand-in mirroring vbn at its source
vavco nvco vcod 0
vvco  vcod 0 0.6
xvco  nvco vbn 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ---------------------------------------------------------------- second copy for output compliance
* Outputs forced over the range they see: sourced 0.4 to 0.7 V, sunk vdd-0.7 to vdd-0.4 V
vsw   sw   0  0.55
vpd0  pd0  0  0
xbc   vdd  0 pd0 vbnc ssc dzc divc bufc bias
edivc divc 0 sw 0 1
ebufc bufc 0 sw 0 1
essc  ssc  0 vdd sw 1
edzc  dzc  0 vdd sw 1

* ---------------------------------------------------------------- core resistor copy
vr    nr   0  0.1
xrr   nr   0  0 rppd w=1u l=17u

.control
set num_threads=1

* ---------------------------------------------------------------- operating point
op
let i_div_ua = 1e6 * i(vadiv)
let i_buf_ua = 1e6 * i(vabuf)
let i_ss_ua  = 1e6 * i(vass)
let i_dz_ua  = 1e6 * i(vadz)
let i_vco_ua = -1e6 * i(vavco)
let v_bn     = v(vbn)
let v_div    = v(ndiv)
let v_ss     = v(nss)
let r_core   = 0.1 / (-i(vr))
let gm_core  = @n.xbias.xmc1.nsg13_lv_nmos[gm]
let i_core_ua = 1e6 * @n.xbias.xmc1.nsg13_lv_nmos[ids]
let gm_r     = gm_core * r_core
let idd_ua   = 1e6 * i(vmeas)
let p_uw     = idd_ua * v(vdd)
echo "i_div_ua = $&i_div_ua"
echo "i_buf_ua = $&i_buf_ua"
echo "i_ss_ua = $&i_ss_ua"
echo "i_dz_ua = $&i_dz_ua"
echo "i_vco_ua = $&i_vco_ua"
echo "i_core_ua = $&i_core_ua"
echo "vbn = $&v_bn"
echo "v_div = $&v_div"
echo "v_ss = $&v_ss"
echo "r_core = $&r_core"
echo "gm_core_us = $&gm_core"
echo "gm_r = $&gm_r"
let vds1 = v(xbias.vgn)
let vds2 = v(xbias.dc2)-v(xbias.vrs)
let vbp = v(xbias.vbp)
echo "vds1 = $&vds1"
echo "vds2 = $&vds2"
echo "vbp = $&vbp"
echo "idd_ua = $&idd_ua"
echo "p_uw = $&p_uw"

* ---------------------------------------------------------------- output compliance
dc vsw 0.4 0.7 0.01
let div_c = abs(i(edivc))
let buf_c = abs(i(ebufc))
let ss_c  = abs(i(essc))
let dz_c  = abs(i(edzc))
let div_dev_pct = 100 * (vecmax(div_c) - vecmin(div_c)) / mean(div_c)
let buf_dev_pct = 100 * (vecmax(buf_c) - vecmin(buf_c)) / mean(buf_c)
let ss_dev_pct  = 100 * (vecmax(ss_c) - vecmin(ss_c)) / mean(ss_c)
let dz_dev_pct  = 100 * (vecmax(dz_c) - vecmin(dz_c)) / mean(dz_c)
echo "div_span_pct = $&div_dev_pct"
echo "buf_span_pct = $&buf_dev_pct"
echo "ss_span_pct = $&ss_dev_pct"
echo "dz_span_pct = $&dz_dev_pct"

* ---------------------------------------------------------------- start-up and power down
tran 1n 10u
meas tran idiv_on  avg i(vadiv) from=5u to=5.9u
meas tran idiv_off avg i(vadiv) from=7.5u to=7.9u
meas tran idd_off  avg i(vmeas) from=7.5u to=7.9u
meas tran idiv_re  avg i(vadiv) from=9.5u to=9.9u
let th1 = 0.9 * idiv_on
meas tran tup1 when i(vadiv)=$&th1 rise=1 from=1u
meas tran tup2 when i(vadiv)=$&th1 rise=1 from=8u
let start_ns   = 1e9 * (tup1 - 1.015e-6)
let restart_ns = 1e9 * (tup2 - 8.015e-6)
let off_div_ua = 1e6 * idiv_off
let off_idd_ua = 1e6 * idd_off
let restart_ratio = idiv_re / idiv_on
echo "start_ns = $&start_ns"
echo "restart_ns = $&restart_ns"
echo "restart_ratio = $&restart_ratio"
echo "off_div_ua = $&off_div_ua"
echo "off_idd_ua = $&off_idd_ua"
.endc
.end
