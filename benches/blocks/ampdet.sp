ampdet testbench: trip amplitudes, response time, power and input load
* ----------------------------------------------------------------------------
* ampdet.sp    Amplitude detector testbench
* ----------------------------------------------------------------------------
.include corner.spice
.include circuits/bias.sp
.include circuits/ampdet.sp
.options method=trap

* ---------------------------------------------------------------- bipolar corner
* The block runner loads no HBT library, so the PNP corner follows the
* passives, as it does in the signoff corners (coil_q 10 is wcs, 12 is bcs).
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.param sgp_mpa_is  = {coil_q == 10 ? 0.87  : coil_q == 12 ? 1.13  : 1}
.param sgp_mpa_bf  = {coil_q == 10 ? 0.76  : coil_q == 12 ? 1.24  : 1}
.param sgp_mpa_cje = {coil_q == 10 ? 1.045 : coil_q == 12 ? 0.955 : 1}
.param sgp_mpa_cjc = {coil_q == 10 ? 1.02  : coil_q == 12 ? 0.98  : 1}
.param sgp_mpa_re  = {coil_q == 10 ? 1.048 : coil_q == 12 ? 0.952 : 1}
.param sgp_mpa_rb  = {coil_q == 10 ? 1.025 : coil_q == 12 ? 0.975 : 1}
.param sgp_mpa_rc  = {coil_q == 10 ? 1.05  : coil_q == 12 ? 0.95  : 1}

.param f0=6.4g
.csparam fvco={f0}
.csparam vddv={vdd}

* ---------------------------------------------------------------- supplies
vdd     vdd    0      {vdd}
vmeas   vdd    vdda   0
ven     en     0      {vdd}
vpd     pd     0      0

* ---------------------------------------------------------------- tank common mode
* The VCO's own gate-bias branch, fed from the bias block, sets the tank dc
* level at each corner.
xbias   vdd 0 pd vbn ibs ibd ibv ibb                                 bias
vibs    ibs    0      0
vibd    ibd    0      {vdd}
vibv    ibv    0      {vdd}
vibb    ibb    0      {vdd}
xmb     pb     vbn    0      0      sg13_lv_nmos w=2u  l=0.13u ad=0.68p as=0.68p pd=4.68u  ps=4.68u
xpd     pb     pb     vdd    vdd    sg13_lv_pmos w=4u  l=0.26u ad=1.36p as=1.36p pd=8.68u  ps=8.68u
xpg     vg     pb     vdd    vdd    sg13_lv_pmos w=4u  l=0.26u ad=1.36p as=1.36p pd=8.68u  ps=8.68u
xng     vg     vg     0      0      sg13_lv_nmos w=4.7u l=0.13u ad=1.6p as=1.6p  pd=10.08u ps=10.08u

* ---------------------------------------------------------------- amplitude schedule
* Volts peak differential. Settle at 0.60, then ramps at 0.2 mV/ns through
* ahi (up and down) and alo (down and up), each from 14 mV away, then four
* 60 mV steps across the thresholds for the response time.
vamp    amp    0      pwl(0 0.60  100n 0.60  110n 0.610  250n 0.638  390n 0.610
+ 400n 0.590  540n 0.562  680n 0.590  690n 0.60  700n 0.60  700.1n 0.66
+ 740n 0.66  740.1n 0.60  780n 0.60  780.1n 0.54  820n 0.54  820.1n 0.60  860n 0.60)
btp     sp     0      v = v(vg) + 0.5*v(amp)*sin(2*pi*{f0}*time)
btn     sn     0      v = v(vg) - 0.5*v(amp)*sin(2*pi*{f0}*time)
rtp     sp     tkp    50
rtn     sn     tkn    50

* ---------------------------------------------------------------- device under test and loads
xdut    vdda 0 tkp tkn en ahi alo                                    ampdet
xsh     hib    ahi    vdd    0      sg13g2_inv_1
xsl     lob    alo    vdd    0      sg13g2_inv_1
cwh     ahi    0      20f
cwl     alo    0      20f

.control
set num_threads=1
save v(amp) v(ahi) v(alo) v(sp) v(tkp) i(vmeas)
tran 7.8e-12 860n 0 7.8e-12
let vhalf = vddv / 2
set vhalf = $&vhalf

* ---------------------------------------------------------------- trip amplitudes
meas tran ahi_rise_v find v(amp) when v(ahi)=$vhalf rise=1 from=110n to=250n
meas tran ahi_fall_v find v(amp) when v(ahi)=$vhalf fall=1 from=250n to=390n
meas tran alo_rise_v find v(amp) when v(alo)=$vhalf rise=1 from=400n to=540n
meas tran alo_fall_v find v(amp) when v(alo)=$vhalf fall=1 from=540n to=680n
echo "ahi_rise_v = $&ahi_rise_v"
echo "ahi_fall_v = $&ahi_fall_v"
echo "alo_rise_v = $&alo_rise_v"
echo "alo_fall_v = $&alo_fall_v"

* ---------------------------------------------------------------- response time
meas tran t_hr when v(ahi)=$vhalf rise=1 from=700.1n to=740n
meas tran t_hf when v(ahi)=$vhalf fall=1 from=740.1n to=780n
meas tran t_lr when v(alo)=$vhalf rise=1 from=780.1n to=820n
meas tran t_lf when v(alo)=$vhalf fall=1 from=820.1n to=860n
let hr = t_hr - 700.1e-9
let hf = t_hf - 740.1e-9
let lr = t_lr - 780.1e-9
let lf = t_lf - 820.1e-9
let worst = hr
if hf > worst
  let worst = hf
end
if lr > worst
  let worst = lr
end
if lf > worst
  let worst = lf
end
let response_ns = 1e9 * worst
echo "response_ns = $&response_ns"

* ---------------------------------------------------------------- outputs at the settled level
meas tran ahi_mid find v(ahi) at=99n
meas tran alo_mid find v(alo) at=99n
echo "ahi_at_0v60 = $&ahi_mid"
echo "alo_at_0v60 = $&alo_mid"

* ---------------------------------------------------------------- power
meas tran idd avg i(vmeas) from=60n to=100n
let power_uw = 1e6 * idd * vddv
echo "power_uw = $&power_uw"

* ---------------------------------------------------------------- input load
* Fundamental of the tkp pin current over 256 cycles at 0.60 V: the
* quadrature part gives the capacitance, the in-phase part the conductance.
let ipin = (v(sp) - v(tkp)) / 50
let wt = 2 * pi * fvco * time
let iq = ipin * cos(wt)
let ii = ipin * sin(wt)
meas tran qsum integ iq from=60n to=100n
meas tran isum integ ii from=60n to=100n
let input_cap_ff = 1e15 * qsum / (2 * pi * fvco * 0.30 * 20e-9)
let input_conductance_us = 1e6 * isum / (0.30 * 20e-9)
echo "input_cap_ff = $&input_cap_ff"
echo "input_conductance_us = $&input_conductance_us"
.endc
.end
