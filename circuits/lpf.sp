* ----------------------------------------------------------------------------
* lpf.sp    Loop filter with gated preset divider
* ----------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt lpf vdd vss vctrl pre

* ---------------------------------------------------------------- filter
xrz    vctrl  c1top  vss    rppd      w=1u    l=16.08u  b=0
xc1    c1top  vss           cap_cmim  w=245u  l=245u
xc2    vctrl  vss           cap_cmim  w=51.6u l=51.6u

* ---------------------------------------------------------------- preset divider
* The divider and switches total about 150 ohm, so 94 pF settles with a
* time constant near 15 ns and a railed C1 is well within 5 mV after 0.2 us.
* The foot switch is the only path to vss, so the divider is dark while pre is low.
xinv   preb   pre    vdd    vss    sg13g2_inv_2
xrtop  vdd    pset   vss    rppd      w=10u   l=6.1u    b=0
xrbot  pset   foot   vss    rppd      w=10u   l=5.7u    b=0
xmfoot foot   pre    vss    vss    sg13_lv_nmos  w=40u  l=0.13u  ng=8  ad=6.8p  as=8.2p  pd=45u   ps=54u

* ---------------------------------------------------------------- preset switches
* The PMOS wells are tied to pset, not vdd, to remove the body effect at
* mid-supply, where the switches are weakest at ss and 0 C. pset sits at vdd
* while pre is low, so the wells are then biased as usual.
xmnv   vctrl  pre    pset   vss    sg13_lv_nmos  w=4u   l=0.13u  ng=1  ad=1.4p  as=1.4p  pd=8.7u  ps=8.7u
xmpv   vctrl  preb   pset   pset   sg13_lv_pmos  w=8u   l=0.13u  ng=2  ad=1.4p  as=2.7p  pd=9.4u  ps=18.7u
xmnc   c1top  pre    pset   vss    sg13_lv_nmos  w=24u  l=0.13u  ng=6  ad=4.1p  as=5.4p  pd=29u   ps=38u
xmpc   c1top  preb   pset   pset   sg13_lv_pmos  w=48u  l=0.13u  ng=12 ad=8.2p  as=9.5p  pd=56u   ps=65u

.ends lpf
