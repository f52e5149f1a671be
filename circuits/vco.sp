* ----------------------------------------------------------------------------
* vco.sp    Series-tuned differential Colpitts VCO with trap tails
* ----------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt vco vdd vss tkp tkn vctrl vtrk band4 band3 band2 band1 band0 amp3 amp2 amp1 amp0 vbn

* ---------------------------------------------------------------- tank
xltank  tkp   tkn   vss   coil   l=1.505n
xrgp    vg    tkp   vss   rppd   w=0.5u  l=40u   b=0
xrgn    vg    tkn   vss   rppd   w=0.5u  l=40u   b=0

* ---------------------------------------------------------------- core bias and supply
* The core drains are fed from a PMOS current source, not from vdd. With a
* dc-shorted tail and a fixed gate bias nothing else limits the amplitude,
* which then grows until the core reaches triode near 1.7 V differential.
xmb     pb    vbn   vss   vss    sg13_lv_nmos w=2u    l=0.13u ng=1   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xpd     pb    pb    vdd   vdd    sg13_lv_pmos w=4u    l=0.26u ng=1   ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
xpg     vg    pb    vdd   vdd    sg13_lv_pmos w=4u    l=0.26u ng=1   ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
xng     vg    vg    vss   vss    sg13_lv_nmos w=4.7u  l=0.13u ng=1   ad=1.6p   as=1.6p   pd=10.08u ps=10.08u
xpt     vdc   pb    vdd   vdd    sg13_lv_pmos w=320u  l=0.26u ng=80  ad=54.4p  as=54.4p  pd=374u   ps=374u
xcdc    vdc   vss   cap_cmim     w=36u   l=36u
cwdc    vdc   vss   10f

* ---------------------------------------------------------------- core
* The Colpitts core gives at most gm/4 of negative conductance, so the pair
* is wide and runs at low current density (about 7 uA per um).
xmp     vdc   tkp   sp    vss    sg13_lv_nmos w=480u  l=0.13u ng=240 ad=81.6p  as=81.6p  pd=643u   ps=643u
xmn     vdc   tkn   sn    vss    sg13_lv_nmos w=480u  l=0.13u ng=240 ad=81.6p  as=81.6p  pd=643u   ps=643u
xc1p    tkp   sp    cap_cmim     w=14.14u l=14.14u
xc1n    tkn   sn    cap_cmim     w=14.14u l=14.14u
xc2p    sp    vss   cap_cmim     w=21.60u l=21.60u
xc2n    sn    vss   cap_cmim     w=21.60u l=21.60u
cwsp    sp    vss   5f
cwsn    sn    vss   5f

* ---------------------------------------------------------------- trap tails
* Ct is 279 fF with its perimeter, because both coils' oxide (26.7 fF) and the
* wire bring the trap node to the 310 fF that L1 needs at 6.4 GHz.
xl2p    sp    tp    vss   coil   l=0.67n
xl2n    sn    tn    vss   coil   l=0.67n
xl1p    tp    vss   vss   coil   l=2n
xl1n    tn    vss   vss   coil   l=2n
xctp    tp    vss   cap_cmim     w=13.59u l=13.59u
xctn    tn    vss   cap_cmim     w=13.59u l=13.59u
cwtap   tp    vss   4f
cwtan   tn    vss   4f

* ---------------------------------------------------------------- loop and tracking varactors
* The loop varactor is split in three slices whose gates are biased at
* 0.55 vdd, 0.9 vdd and vdd, so their capacitance steps fall below, inside
* and at the top of the vctrl window and their sum keeps Kvco flat across it.
* No bias above vdd is available, so the top slice gets a small coupling
* capacitor: the smaller gate swing narrows its step and keeps it high.
xrb1    vdd   vb    vss   rppd   w=0.5u  l=9.6u  b=0
xrb2    vb    vbl   vss   rppd   w=0.5u  l=33.6u b=0
xrb3    vbl   vss   vss   rppd   w=0.5u  l=52.9u b=0
xcvb    vb    vss   cap_cmim     w=12u   l=12u
xcvbl   vbl   vss   cap_cmim     w=12u   l=12u

* middle slice, shared with the tracking pair
xccp    tkp   vp    cap_cmim     w=9.33u l=9.33u
xccn    tkn   vn    cap_cmim     w=9.33u l=9.33u
xrvp    vb    vp    vss   rppd   w=0.5u  l=40u   b=0
xrvn    vb    vn    vss   rppd   w=0.5u  l=40u   b=0
xvlp    vctrl vp    vctrl vss    sg13_lv_nmos w=3.2u  l=0.5u  ng=1   rfmode=1 ad=1.09p  as=1.09p  pd=7.08u ps=7.08u
xvln    vctrl vn    vctrl vss    sg13_lv_nmos w=3.2u  l=0.5u  ng=1   rfmode=1 ad=1.09p  as=1.09p  pd=7.08u ps=7.08u
xvtp    vtrk  vp    vtrk  vss    sg13_lv_nmos w=2.5u  l=0.5u  ng=1   rfmode=1 ad=0.85p  as=0.85p  pd=5.68u ps=5.68u
xvtn    vtrk  vn    vtrk  vss    sg13_lv_nmos w=2.5u  l=0.5u  ng=1   rfmode=1 ad=0.85p  as=0.85p  pd=5.68u ps=5.68u
cwvp    vp    vss   3f
cwvn    vn    vss   3f

* low slice
xcclp   tkp   vlp   cap_cmim     w=9.71u l=9.71u
xccln   tkn   vln   cap_cmim     w=9.71u l=9.71u
xrvlp   vbl   vlp   vss   rppd   w=0.5u  l=40u   b=0
xrvln   vbl   vln   vss   rppd   w=0.5u  l=40u   b=0
xvllp   vctrl vlp   vctrl vss    sg13_lv_nmos w=4.4u  l=0.5u  ng=2   rfmode=1 ad=0.75p  as=0.75p  pd=5.76u ps=5.76u
xvlln   vctrl vln   vctrl vss    sg13_lv_nmos w=4.4u  l=0.5u  ng=2   rfmode=1 ad=0.75p  as=0.75p  pd=5.76u ps=5.76u
cwvlp   vlp   vss   3f
cwvln   vln   vss   3f

* top slice
xcchp   tkp   vhp   cap_cmim     w=3.9u  l=3.9u
xcchn   tkn   vhn   cap_cmim     w=3.9u  l=3.9u
xrvhp   vdd   vhp   vss   rppd   w=0.5u  l=40u   b=0
xrvhn   vdd   vhn   vss   rppd   w=0.5u  l=40u   b=0
xvlhp   vctrl vhp   vctrl vss    sg13_lv_nmos w=4u    l=0.5u  ng=2   rfmode=1 ad=0.68p  as=0.68p  pd=5.36u ps=5.36u
xvlhn   vctrl vhn   vctrl vss    sg13_lv_nmos w=4u    l=0.5u  ng=2   rfmode=1 ad=0.68p  as=0.68p  pd=5.36u ps=5.36u
cwvhp   vhp   vss   3f
cwvhn   vhn   vss   3f

cwctl   vctrl vss   20f
cwtrk   vtrk  vss   20f

* ---------------------------------------------------------------- band-weighted loop varactors
* Kvco falls as f cubed toward the low codes. Two small slices biased from
* band4 and band3 add loop varactor with the bank capacitance to hold it.
xc4p    tkp   v4p   cap_cmim     w=3.65u l=3.65u
xc4n    tkn   v4n   cap_cmim     w=3.65u l=3.65u
xr4p    band4 v4p   vss   rppd   w=0.5u  l=40u   b=0
xr4n    band4 v4n   vss   rppd   w=0.5u  l=40u   b=0
xv4p    vctrl v4p   vctrl vss    sg13_lv_nmos w=0.5u  l=0.5u  ng=1   rfmode=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
xv4n    vctrl v4n   vctrl vss    sg13_lv_nmos w=0.5u  l=0.5u  ng=1   rfmode=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
cw4p    v4p   vss   2f
cw4n    v4n   vss   2f

xc3p    tkp   v3p   cap_cmim     w=2.58u l=2.58u
xc3n    tkn   v3n   cap_cmim     w=2.58u l=2.58u
xr3p    band3 v3p   vss   rppd   w=0.5u  l=40u   b=0
xr3n    band3 v3n   vss   rppd   w=0.5u  l=40u   b=0
xv3p    vctrl v3p   vctrl vss    sg13_lv_nmos w=0.25u l=0.5u  ng=1   rfmode=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
xv3n    vctrl v3n   vctrl vss    sg13_lv_nmos w=0.25u l=0.5u  ng=1   rfmode=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
cw3p    v3p   vss   2f
cw3n    v3n   vss   2f

* ---------------------------------------------------------------- capacitor bank
* An off switch has both ends pulled to vdd, so the tank swing never turns it on.
* The unit capacitors are trimmed from binary (10.0, 18.9, 34.7, 66.0, 126 fF)
* so that every carry step of the VCO bench matches the LSB step.
xi4     b4n   band4 vdd   vss    sg13g2_inv_1
xi3     b3n   band3 vdd   vss    sg13g2_inv_1
xi2     b2n   band2 vdd   vss    sg13g2_inv_1
xi1     b1n   band1 vdd   vss    sg13g2_inv_1
xi0     b0n   band0 vdd   vss    sg13g2_inv_1

xb0p    tkp   x0p   cap_cmim     w=2.58u l=2.58u
xb0n    tkn   x0n   cap_cmim     w=2.58u l=2.58u
xs0     x0p   band0 x0n   vss    sg13_lv_nmos w=6u    l=0.13u ng=1   ad=2.04p  as=2.04p  pd=12.68u ps=12.68u
xrx0p   b0n   x0p   vss   rppd   w=0.5u  l=40u   b=0
xrx0n   b0n   x0n   vss   rppd   w=0.5u  l=40u   b=0
cwx0p   x0p   vss   2f
cwx0n   x0n   vss   2f

xb1p    tkp   x1p   cap_cmim     w=3.55u l=3.55u
xb1n    tkn   x1n   cap_cmim     w=3.55u l=3.55u
xs1     x1p   band1 x1n   vss    sg13_lv_nmos w=12u   l=0.13u ng=1   ad=4.08p  as=4.08p  pd=24.68u ps=24.68u
xrx1p   b1n   x1p   vss   rppd   w=0.5u  l=40u   b=0
xrx1n   b1n   x1n   vss   rppd   w=0.5u  l=40u   b=0
cwx1p   x1p   vss   2f
cwx1n   x1n   vss   2f

xb2p    tkp   x2p   cap_cmim     w=4.81u l=4.81u
xb2n    tkn   x2n   cap_cmim     w=4.81u l=4.81u
xs2     x2p   band2 x2n   vss    sg13_lv_nmos w=24u   l=0.13u ng=3   ad=4.08p  as=4.08p  pd=25.02u ps=25.02u
xrx2p   b2n   x2p   vss   rppd   w=0.5u  l=40u   b=0
xrx2n   b2n   x2n   vss   rppd   w=0.5u  l=40u   b=0
cwx2p   x2p   vss   2f
cwx2n   x2n   vss   2f

xb3p    tkp   x3p   cap_cmim     w=6.63u l=6.63u
xb3n    tkn   x3n   cap_cmim     w=6.63u l=6.63u
xs3     x3p   band3 x3n   vss    sg13_lv_nmos w=48u   l=0.13u ng=6   ad=8.16p  as=8.16p  pd=50.04u ps=50.04u
xrx3p   b3n   x3p   vss   rppd   w=0.5u  l=40u   b=0
xrx3n   b3n   x3n   vss   rppd   w=0.5u  l=40u   b=0
cwx3p   x3p   vss   2f
cwx3n   x3n   vss   2f

xb4p    tkp   x4p   cap_cmim     w=9.17u l=9.17u
xb4n    tkn   x4n   cap_cmim     w=9.17u l=9.17u
xs4     x4p   band4 x4n   vss    sg13_lv_nmos w=96u   l=0.13u ng=12  ad=16.32p as=16.32p pd=100.08u ps=100.08u
xrx4p   b4n   x4p   vss   rppd   w=0.5u  l=40u   b=0
xrx4n   b4n   x4n   vss   rppd   w=0.5u  l=40u   b=0
cwx4p   x4p   vss   2f
cwx4n   x4n   vss   2f

.ends vco
