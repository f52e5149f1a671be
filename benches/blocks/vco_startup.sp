vco startup: growth from a 1 mV kick at the low-frequency codes
* ----------------------------------------------------------------------------
* vco_startup.sp    VCO start-up growth rate with its loads
* ----------------------------------------------------------------------------

.include corner.spice
.include circuits/coil.sp
.include circuits/vco.sp
.include circuits/sspd.sp
.include circuits/buf.sp
.include circuits/div2.sp
.include circuits/bias.sp

.options method=trap

* ---------------------------------------------------------------- supplies and control
vsup    vdd     0       {vdd}
vvco    vddvco  0       {vdd}
vctl    vctrl   0       0.6
vtk     vtrk    0       {vdd/2}

* ---------------------------------------------------------------- codes through 200 ohm
vb4     a4      0       0
vb3     a3      0       0
vb2     a2      0       0
vb1     a1      0       0
vb0     a0      0       0
rb4     a4      band4   200
rb3     a3      band3   200
rb2     a2      band2   200
rb1     a1      band1   200
rb0     a0      band0   200
ra3     vdd     amp3    200
ra2     0       amp2    200
ra1     0       amp1    200
ra0     0       amp0    200
rref    ref     0       200
ren     ssen    0       200
rpd     pd      0       200

* ---------------------------------------------------------------- oscillator and its readers
xvco    vddvco  0  tkp  tkn  vctrl  vtrk  band4 band3 band2 band1 band0  amp3 amp2 amp1 amp0  vbn   vco
xsspd   vdd     0  ref  tkp  tkn    ssen  vctrl far  ibp_ss                    sspd
xbuf    vdd     0  tkp  tkn  outp   outn  ibn_buf                              buf
xdiv2a  vdd     0  tkp  tkn  div2p  div2n ibn_div                              div2
xbias   vdd     0  pd   vbn  ibp_ss ibp_dz ibn_div ibn_buf                     bias
xd2dio  ibn_div ibn_div 0    0  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
vdz     vdd     ibp_dz  0
cwtp    tkp     0       24f
cwtn    tkn     0       24f
cld2p   div2p   0       40f
cld2n   div2n   0       40f
clop    outp    0       120f
clon    outn    0       120f

* ---------------------------------------------------------------- kick
* 17 uA through the tank coil at the operating point rings the tank from
* about 1 mV when it is released.
ikick   tkp     tkn     pwl(0 17u 20p 0)

.control
set num_threads=1
op
let level = v(vdd)
set vdd_v = "$&level"
save v(tkp) v(tkn)

* ---------------------------------------------------------------- codes 24 to 31
* The growth rate is read between the first crossings of 2 mV and 10 mV peak
* differential, well inside the exponential part of the start. A code that
* does not reach 10 mV within the run fails its measure and the testbench.
foreach band 24 25 26 27 28 29 30 31
  let code = $band
  let level = $vdd_v * floor(code/16)
  alter vb4 dc = $&level
  let level = $vdd_v * (floor(code/8) - 2*floor(code/16))
  alter vb3 dc = $&level
  let level = $vdd_v * (floor(code/4) - 2*floor(code/8))
  alter vb2 dc = $&level
  let level = $vdd_v * (floor(code/2) - 2*floor(code/4))
  alter vb1 dc = $&level
  let level = $vdd_v * (code - 2*floor(code/2))
  alter vb0 dc = $&level
  tran 1p 16n 0 3.125p
  let vd = v(tkp) - v(tkn)
  meas tran kick max vd from=0.1n to=0.5n
  meas tran small when vd=2m rise=1
  meas tran large when vd=10m rise=1
  let growth = ln(5)/((large - small)*1e9)
  let kick_mv = kick*1e3
  let start_ns = large*1e9
  echo "kick_mv_c$band = $&kick_mv"
  echo "growth_per_ns_c$band = $&growth"
  echo "time_to_10mv_ns_c$band = $&start_ns"
end
.endc
.end
