# vco: re-biased core with a current code, kept out of the product for now

The core was re-biased so that it stays out of triode at the gate peaks, and its drain supply was split into 17 fixed
current units and binary slices of 8, 4, 2 and 1 on amp3..amp0. On the core testbench (stand-in loads of 99 fF a
side, band 16, vctrl 0.6 V, schematic) the amplitude is 0.6 V within 8 % at code 8 at typ (0.586 V, 4.45 mA), 13 at
slow (0.599 V, 5.58 mA) and 2 at fast (0.615 V, 4.01 mA), and the gate peak stays about 0.1 V below a threshold above
the drain. With the bank below and a 1.495 nH tank coil, settled runs with the VCO bench's loads read 6.697, 6.664
and 6.772 GHz at code 0 and 2vdd/3 and 6.075, 6.000 and 6.175 GHz at code 31 and vdd/3 at typ, slow and fast, which
holds both range rows with more than 65 MHz of margin, and the code step at slow is 24.3 to 26.3 MHz (codes 0 to 4).

It is not in circuits/vco.sp yet. The loop, spur, VCO and fit benches still hold the amp code at 8, which on this
core gives 0.436 V at slow and 0.854 V at fast, a wider spread than the present core's 0.57 to 0.73 V. The
benches must first pick the code by measuring the amplitude at their corner, as amplitude calibration does. The
remaining misses of this design are in the notes on the amp code span, the bank step growth and the feedback ratio.

The tank, reference, code and bias sections, which replace the present tank, core bias and supply sections, are
listed below.

```
* ---------------------------------------------------------------- tank
* The tank coil is centre-tapped. The tap vg carries the core gate bias.
xltp    tkp   vg    vss   coil   l=0.7475n
xltn    vg    tkn   vss   coil   l=0.7475n

* ---------------------------------------------------------------- core current reference
* The unit is 1.67 times the constant-gm current of vbn, about 0.17 mA at typ.
xmb     pb    vbn   vss   vss    sg13_lv_nmos w=3.35u  l=0.13u ng=1   ad=1.14p   as=1.14p   pd=5.35u   ps=5.35u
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
```

The bank capacitors and switches, whose gate and bias resistors are unchanged, are listed below.

```
xb0p    tkp   x0p   cap_cmim     w=2.52u l=2.52u
xb0n    tkn   x0n   cap_cmim     w=2.52u l=2.52u
xs0     x0p   band0 x0n   vss    sg13_lv_nmos w=5.9u  l=0.13u ng=1   ad=2.01p  as=2.01p  pd=12.48u ps=12.48u
xb1p    tkp   x1p   cap_cmim     w=3.36u l=3.36u
xb1n    tkn   x1n   cap_cmim     w=3.36u l=3.36u
xs1     x1p   band1 x1n   vss    sg13_lv_nmos w=11.8u l=0.13u ng=2   ad=2.01p  as=4.01p  pd=12.48u ps=24.96u
xb2p    tkp   x2p   cap_cmim     w=4.61u l=4.61u
xb2n    tkn   x2n   cap_cmim     w=4.61u l=4.61u
xs2     x2p   band2 x2n   vss    sg13_lv_nmos w=23.6u l=0.13u ng=4   ad=4.01p  as=4.01p  pd=24.96u ps=24.96u
xb3p    tkp   x3p   cap_cmim     w=6.48u l=6.48u
xb3n    tkn   x3n   cap_cmim     w=6.48u l=6.48u
xs3     x3p   band3 x3n   vss    sg13_lv_nmos w=47.2u l=0.13u ng=8   ad=8.02p  as=8.02p  pd=49.9u  ps=49.9u
xb4p    tkp   x4p   cap_cmim     w=9.27u l=9.27u
xb4n    tkn   x4n   cap_cmim     w=9.27u l=9.27u
xs4     x4p   band4 x4n   vss    sg13_lv_nmos w=100.3u l=0.13u ng=17 ad=17.1p  as=17.1p  pd=106.5u ps=106.5u
```
