* ----------------------------------------------------------------------------
* vco.sp    Series-tuned differential Colpitts VCO with trap tails
* ----------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt vco vdd vss tkp tkn vctrl vtrk band4 band3 band2 band1 band0 amp3 amp2 amp1 amp0 vbn

* ---------------------------------------------------------------- tank
* The tank coil is centre-tapped. The tap vg carries the core gate bias.
xltp    tkp   vg    vss   coil   l=0.730n
xltn    vg    tkn   vss   coil   l=0.730n

* ---------------------------------------------------------------- core current reference
* The unit is 1.73 times the constant-gm current of vbn, about 0.18 mA at typ.
xmb     pb    vbn   vss   vss    sg13_lv_nmos w=3.47u  l=0.13u ng=1   ad=1.18p   as=1.18p   pd=5.47u   ps=5.47u
xsr     sr    vss   vdd   vdd    sg13_lv_pmos w=16u    l=0.13u ng=4   ad=2.72p   as=2.72p   pd=19.2u   ps=19.2u
xpd     pb    pb    sr    vdd    sg13_lv_pmos w=16u    l=0.26u ng=4   ad=2.72p   as=2.72p   pd=19.2u   ps=19.2u
cwsr    sr    vss   2f

* ---------------------------------------------------------------- core current code
* 17 fixed units and amp3..amp0 weighted 8, 4, 2, 1. Each source has a series
* switch like the reference's own (xsr), so the copy ratio holds.
xia3    a3n   amp3  vdd   vss    sg13g2_inv_1
xia2    a2n   amp2  vdd   vss    sg13g2_inv_1
xia1    a1n   amp1  vdd   vss    sg13g2_inv_1
xia0    a0n   amp0  vdd   vss    sg13g2_inv_1

xpf     vdc   pb    sf    vdd    sg13_lv_pmos w=272u   l=0.26u ng=68  ad=46.24p  as=46.24p  pd=326.4u  ps=326.4u
xsf     sf    vss   vdd   vdd    sg13_lv_pmos w=272u   l=0.13u ng=68  ad=46.24p  as=46.24p  pd=326.4u  ps=326.4u
xp3     vdc   pb    s3    vdd    sg13_lv_pmos w=128u   l=0.26u ng=32  ad=21.76p  as=21.76p  pd=153.6u  ps=153.6u
xs3     s3    a3n   vdd   vdd    sg13_lv_pmos w=128u   l=0.13u ng=32  ad=21.76p  as=21.76p  pd=153.6u  ps=153.6u
xp2     vdc   pb    s2    vdd    sg13_lv_pmos w=64u    l=0.26u ng=16  ad=10.88p  as=10.88p  pd=76.8u   ps=76.8u
xs2     s2    a2n   vdd   vdd    sg13_lv_pmos w=64u    l=0.13u ng=16  ad=10.88p  as=10.88p  pd=76.8u   ps=76.8u
xp1     vdc   pb    s1    vdd    sg13_lv_pmos w=32u    l=0.26u ng=8   ad=5.44p   as=5.44p   pd=38.4u   ps=38.4u
xs1     s1    a1n   vdd   vdd    sg13_lv_pmos w=32u    l=0.13u ng=8   ad=5.44p   as=5.44p   pd=38.4u   ps=38.4u
xp0     vdc   pb    s0    vdd    sg13_lv_pmos w=16u    l=0.26u ng=4   ad=2.72p   as=2.72p   pd=19.2u   ps=19.2u
xs0     s0    a0n   vdd   vdd    sg13_lv_pmos w=16u    l=0.13u ng=4   ad=2.72p   as=2.72p   pd=19.2u   ps=19.2u
cwsf    sf    vss   2f
cws3    s3    vss   2f
cws2    s2    vss   2f
cws1    s1    vss   2f
cws0    s0    vss   2f

* ---------------------------------------------------------------- drain supply and gate bias
* The tap is tied to the drains, so the pair is diode-connected at dc and its
* mean current is the code's. With the gates centred on the drain level the
* core stays in saturation until a gate swings one Vt (about 0.4 V) above it.
* A drain supply below the gate level put the core in triode at every peak.
xrtap   vdc   vg    vss   rppd   w=2u    l=1u    b=0
xcdc    vdc   vss   cap_cmim     w=36u   l=36u
cwdc    vdc   vss   10f
cwvg    vg    vss   5f

* ---------------------------------------------------------------- core
* The Colpitts core gives at most gm/4 of negative conductance, so the pair
* is wide and runs at low current density (about 5 uA per um).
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
* The string also gives 0.7 vdd (vbt) for the lower tracking slice.
xrb1    vdd   vb    vss   rppd   w=0.5u  l=9.6u  b=0
xrb2    vb    vbt   vss   rppd   w=0.5u  l=19.22u b=0
xrb2b   vbt   vbl   vss   rppd   w=0.5u  l=14.38u b=0
xrb3    vbl   vss   vss   rppd   w=0.5u  l=52.9u b=0
xcvb    vb    vss   cap_cmim     w=12u   l=12u
xcvbt   vbt   vss   cap_cmim     w=12u   l=12u
xcvbl   vbl   vss   cap_cmim     w=12u   l=12u

* middle slice
* The fixed MIM keeps the gate node's load, and with it the slice's swing,
* that a tracking varactor on this node used to give.
xccp    tkp   vp    cap_cmim     w=9.33u l=9.33u
xccn    tkn   vn    cap_cmim     w=9.33u l=9.33u
xrvp    vb    vp    vss   rppd   w=0.5u  l=40u   b=0
xrvn    vb    vn    vss   rppd   w=0.5u  l=40u   b=0
xvlp    vctrl vp    vctrl vss    sg13_lv_nmos w=3.2u  l=0.5u  ng=1   rfmode=1 ad=1.09p  as=1.09p  pd=7.08u ps=7.08u
xvln    vctrl vn    vctrl vss    sg13_lv_nmos w=3.2u  l=0.5u  ng=1   rfmode=1 ad=1.09p  as=1.09p  pd=7.08u ps=7.08u
xcfp    vp    vss   cap_cmim     w=2.5u  l=2.5u
xcfn    vn    vss   cap_cmim     w=2.5u  l=2.5u
cwvp    vp    vss   3f
cwvn    vn    vss   3f

* tracking slices
* Two slices with gates at vdd and 0.7 vdd put their capacitance steps in the
* upper and lower halves of the DAC scale, so the step per code stays flat.
* Their own small coupling capacitors keep each slice's share of the range.
xcthp   tkp   vthp  cap_cmim     w=4.85u l=4.85u
xcthn   tkn   vthn  cap_cmim     w=4.85u l=4.85u
xrthp   vdd   vthp  vss   rppd   w=0.5u  l=40u   b=0
xrthn   vdd   vthn  vss   rppd   w=0.5u  l=40u   b=0
xvthp   vtrk  vthp  vtrk  vss    sg13_lv_nmos w=4.17u l=0.3u  ng=1   rfmode=1 ad=1.42p  as=1.42p  pd=9.02u ps=9.02u
xvthn   vtrk  vthn  vtrk  vss    sg13_lv_nmos w=4.17u l=0.3u  ng=1   rfmode=1 ad=1.42p  as=1.42p  pd=9.02u ps=9.02u
cwvthp  vthp  vss   3f
cwvthn  vthn  vss   3f

xctlp   tkp   vtlp  cap_cmim     w=4.6u  l=4.6u
xctln   tkn   vtln  cap_cmim     w=4.6u  l=4.6u
xrtlp   vbt   vtlp  vss   rppd   w=0.5u  l=40u   b=0
xrtln   vbt   vtln  vss   rppd   w=0.5u  l=40u   b=0
xvtlp   vtrk  vtlp  vtrk  vss    sg13_lv_nmos w=4.17u l=0.3u  ng=1   rfmode=1 ad=1.42p  as=1.42p  pd=9.02u ps=9.02u
xvtln   vtrk  vtln  vtrk  vss    sg13_lv_nmos w=4.17u l=0.3u  ng=1   rfmode=1 ad=1.42p  as=1.42p  pd=9.02u ps=9.02u
cwvtlp  vtlp  vss   3f
cwvtln  vtln  vss   3f

* low slice
* The short channel lowers the slice's series resistance, whose loss held
* the slow corner's amplitude at the lowest codes and vctrl below 0.3 V.
xcclp   tkp   vlp   cap_cmim     w=9.71u l=9.71u
xccln   tkn   vln   cap_cmim     w=9.71u l=9.71u
xrvlp   vbl   vlp   vss   rppd   w=0.5u  l=40u   b=0
xrvln   vbl   vln   vss   rppd   w=0.5u  l=40u   b=0
xvllp   vctrl vlp   vctrl vss    sg13_lv_nmos w=7.33u l=0.3u  ng=2   rfmode=1 ad=1.25p  as=1.25p  pd=8.69u ps=8.69u
xvlln   vctrl vln   vctrl vss    sg13_lv_nmos w=7.33u l=0.3u  ng=2   rfmode=1 ad=1.25p  as=1.25p  pd=8.69u ps=8.69u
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
* The unit capacitors are trimmed from binary so that the steps at slow, where
* they are largest, stay near the LSB step.
xi4     b4n   band4 vdd   vss    sg13g2_inv_1
xi3     b3n   band3 vdd   vss    sg13g2_inv_1
xi2     b2n   band2 vdd   vss    sg13g2_inv_1
xi1     b1n   band1 vdd   vss    sg13g2_inv_1
xi0     b0n   band0 vdd   vss    sg13g2_inv_1

xb0p    tkp   x0p   cap_cmim     w=2.52u l=2.52u
xb0n    tkn   x0n   cap_cmim     w=2.52u l=2.52u
xs0     x0p   band0 x0n   vss    sg13_lv_nmos w=5.9u  l=0.13u ng=1   ad=2.01p  as=2.01p  pd=12.48u ps=12.48u
xrx0p   b0n   x0p   vss   rppd   w=0.5u  l=40u   b=0
xrx0n   b0n   x0n   vss   rppd   w=0.5u  l=40u   b=0
cwx0p   x0p   vss   2f
cwx0n   x0n   vss   2f

xb1p    tkp   x1p   cap_cmim     w=3.36u l=3.36u
xb1n    tkn   x1n   cap_cmim     w=3.36u l=3.36u
xs1     x1p   band1 x1n   vss    sg13_lv_nmos w=11.8u l=0.13u ng=2   ad=2.01p  as=4.01p  pd=12.48u ps=24.96u
xrx1p   b1n   x1p   vss   rppd   w=0.5u  l=40u   b=0
xrx1n   b1n   x1n   vss   rppd   w=0.5u  l=40u   b=0
cwx1p   x1p   vss   2f
cwx1n   x1n   vss   2f

xb2p    tkp   x2p   cap_cmim     w=4.61u l=4.61u
xb2n    tkn   x2n   cap_cmim     w=4.61u l=4.61u
xs2     x2p   band2 x2n   vss    sg13_lv_nmos w=23.6u l=0.13u ng=4   ad=4.01p  as=4.01p  pd=24.96u ps=24.96u
xrx2p   b2n   x2p   vss   rppd   w=0.5u  l=40u   b=0
xrx2n   b2n   x2n   vss   rppd   w=0.5u  l=40u   b=0
cwx2p   x2p   vss   2f
cwx2n   x2n   vss   2f

xb3p    tkp   x3p   cap_cmim     w=6.48u l=6.48u
xb3n    tkn   x3n   cap_cmim     w=6.48u l=6.48u
xs3     x3p   band3 x3n   vss    sg13_lv_nmos w=47.2u l=0.13u ng=8   ad=8.02p  as=8.02p  pd=49.9u  ps=49.9u
xrx3p   b3n   x3p   vss   rppd   w=0.5u  l=40u   b=0
xrx3n   b3n   x3n   vss   rppd   w=0.5u  l=40u   b=0
cwx3p   x3p   vss   2f
cwx3n   x3n   vss   2f

xb4p    tkp   x4p   cap_cmim     w=9.27u l=9.27u
xb4n    tkn   x4n   cap_cmim     w=9.27u l=9.27u
xs4     x4p   band4 x4n   vss    sg13_lv_nmos w=100.3u l=0.13u ng=17 ad=17.1p  as=17.1p  pd=106.5u ps=106.5u
xrx4p   b4n   x4p   vss   rppd   w=0.5u  l=40u   b=0
xrx4n   b4n   x4n   vss   rppd   w=0.5u  l=40u   b=0
cwx4p   x4p   vss   2f
cwx4n   x4n   vss   2f

.ends vco
