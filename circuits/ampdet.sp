* ----------------------------------------------------------------------------
* ampdet.sp    Tank amplitude detector with a bandgap window
* ----------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt ampdet vdd vss tkp tkn en ahi alo

* ---------------------------------------------------------------- enable
* en gates the comparators and the outputs only. The reference, the peak
* holders and the servo run whenever vdd is up, because the 20 um mirrors on
* pb need microseconds to form their channels after a power-down.

* ---------------------------------------------------------------- bandgap core
* The core current is VBE/R2 + dVBE/R1. The window below is that current
* times a resistor string, so every threshold is a resistor ratio.
xp1     d1    pb    vdd   vdd    sg13_lv_pmos w=40u   l=20u   ng=4 ad=6.8p   as=10.2p  pd=41.4u  ps=62.1u
xp2     d2    pb    vdd   vdd    sg13_lv_pmos w=40u   l=20u   ng=4 ad=6.8p   as=10.2p  pd=41.4u  ps=62.1u
xc1     na    vc    d1    vdd    sg13_lv_pmos w=40u   l=1u    ng=4 ad=6.8p   as=10.2p  pd=41.4u  ps=62.1u
xc2     nb    vc    d2    vdd    sg13_lv_pmos w=40u   l=1u    ng=4 ad=6.8p   as=10.2p  pd=41.4u  ps=62.1u
xq1     vss   vss   na           pnpMPA       a=16p   p=16u
xq2     vss   vss   qb           pnpMPA       a=16p   p=16u   m=24
xr1     nb    qb    vss          rppd         w=0.5u  l=162u  b=0
xr2a    na    vss   vss          rppd         w=0.5u  l=1014u b=0
xr2b    nb    vss   vss          rppd         w=0.5u  l=1014u b=0

* core amplifier
xa1t    a1t   pn    vss   vss    sg13_lv_nmos w=8u    l=4u    ng=2 ad=1.36p  as=2.72p  pd=8.68u  ps=17.4u
xa1p    a1d   nb    a1t   vss    sg13_lv_nmos w=20u   l=10u   ng=2 ad=3.4p   as=6.8p   pd=20.7u  ps=41.4u
xa1n    pb    na    a1t   vss    sg13_lv_nmos w=20u   l=10u   ng=2 ad=3.4p   as=6.8p   pd=20.7u  ps=41.4u
xa1d    a1d   a1d   vdd   vdd    sg13_lv_pmos w=40u   l=20u   ng=4 ad=6.8p   as=10.2p  pd=41.4u  ps=62.1u
xa1m    pb    a1d   vdd   vdd    sg13_lv_pmos w=40u   l=20u   ng=4 ad=6.8p   as=10.2p  pd=41.4u  ps=62.1u

* drain regulation: holds the core drains at the string top, so that the
* string copy sees the same drain voltage as the core
xb2t    b2t   pn    vss   vss    sg13_lv_nmos w=1u    l=4u    ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xb2p    b2d   xn    b2t   vss    sg13_lv_nmos w=1u    l=1u    ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xb2n    b2o   d1    b2t   vss    sg13_lv_nmos w=1u    l=1u    ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xb2d    b2d   b2d   vdd   vdd    sg13_lv_pmos w=2u    l=2u    ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xb2m    b2o   b2d   vdd   vdd    sg13_lv_pmos w=2u    l=2u    ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xb2f    vdd   b2o   vc    vss    sg13_lv_nmos w=2u    l=1u    ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xb2k    vc    pn    vss   vss    sg13_lv_nmos w=1u    l=4u    ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xcb2    b2o   vss   cap_cmim     w=26u   l=26u

* start-up: pulls pb down while the core node is low
xsu1    st    vss   vdd   vdd    sg13_lv_pmos w=0.15u l=20u   ad=0.05p  as=0.05p  pd=0.98u  ps=0.98u
xsu2    st    na    vss   vss    sg13_lv_nmos w=2u    l=1u    ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xsu3    pb    st    vss   vss    sg13_lv_nmos w=0.5u  l=1u    ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u

* ---------------------------------------------------------------- bias
xp4     pn    pb    vdd   vdd    sg13_lv_pmos w=40u   l=20u   ng=4 ad=6.8p   as=10.2p  pd=41.4u  ps=62.1u
xnb     pn    pn    vss   vss    sg13_lv_nmos w=4u    l=4u    ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
xp5     pns   pb    vdd   vdd    sg13_lv_pmos w=6u    l=20u   ad=2.04p  as=2.04p  pd=12.68u ps=12.68u
xnbs    pns   pns   vss   vss    sg13_lv_nmos w=2u    l=4u    ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

* ---------------------------------------------------------------- peak detectors
* Positive peaks charge hn, negative peaks discharge hp. The followers run
* in weak inversion at about 0.4 uA.
xdn1    vdd   tkp   hn    vss    sg13_lv_nmos w=2u    l=0.13u ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xdn2    vdd   tkn   hn    vss    sg13_lv_nmos w=2u    l=0.13u ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xdp1    vss   tkp   hp    hp     sg13_lv_pmos w=2u    l=0.13u ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xdp2    vss   tkn   hp    hp     sg13_lv_pmos w=2u    l=0.13u ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xkn     hn    pns   vss   vss    sg13_lv_nmos w=2u    l=4u    ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xkp     hp    pb    vdd   vdd    sg13_lv_pmos w=6u    l=20u   ad=2.04p  as=2.04p  pd=12.68u ps=12.68u
cwtkp   tkp   vss   2f
cwtkn   tkn   vss   2f
cwhn    hn    vss   2f
cwhp    hp    vss   2f

* ---------------------------------------------------------------- replicas
* Each replica runs at twice the follower current, which cancels the peak
* detector's drop over temperature. The servo holds rn at hn, so the NMOS
* replica sees the follower's own source and body voltage.
xrn     vdd   xn    rn    vss    sg13_lv_nmos w=2u    l=0.13u ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xrph    vss   ghi   rph   rph    sg13_lv_pmos w=2u    l=0.13u ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xrpl    vss   glo   rpl   rpl    sg13_lv_pmos w=2u    l=0.13u ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xkrn    rn    pns   vss   vss    sg13_lv_nmos w=2u    l=4u    m=2 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xkrph   rph   pb    vdd   vdd    sg13_lv_pmos w=6u    l=20u   m=2 ad=2.04p  as=2.04p  pd=12.68u ps=12.68u
xkrpl   rpl   pb    vdd   vdd    sg13_lv_pmos w=6u    l=20u   m=2 ad=2.04p  as=2.04p  pd=12.68u ps=12.68u

* ---------------------------------------------------------------- window string
xp3     xn    pb    vdd   vdd    sg13_lv_pmos w=40u   l=20u   ng=4 m=4 ad=6.8p   as=10.2p  pd=41.4u  ps=62.1u
xrsa    xn    glo   vss          rppd         w=0.5u  l=114.3u b=0
xrsb    glo   ghi   vss          rppd         w=0.5u  l=8.2u  b=0
xcsa    xn    glo   cap_cmim     w=26u   l=26u
xcsb    glo   ghi   cap_cmim     w=26u   l=26u
xnsk    ghi   so    vss   vss    sg13_lv_nmos w=4u    l=0.5u  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u

* servo amplifier
xs4t    s4t   pb    vdd   vdd    sg13_lv_pmos w=30u   l=20u   ng=3 ad=6.8p   as=6.8p   pd=41.4u  ps=41.4u
xs4p    s4d   rn    s4t   s4t    sg13_lv_pmos w=8u    l=0.5u  ad=2.72p  as=2.72p  pd=16.68u ps=16.68u
xs4n    so    hn    s4t   s4t    sg13_lv_pmos w=8u    l=0.5u  ad=2.72p  as=2.72p  pd=16.68u ps=16.68u
xs4d    s4d   s4d   vss   vss    sg13_lv_nmos w=0.4u  l=0.5u  ad=0.14p  as=0.14p  pd=1.48u  ps=1.48u
xs4m    so    s4d   vss   vss    sg13_lv_nmos w=0.4u  l=0.5u  ad=0.14p  as=0.14p  pd=1.48u  ps=1.48u
xccs    so    ghi   cap_cmim     w=10u   l=10u

* ---------------------------------------------------------------- comparators
* tails and output sinks switched by en
xh1t    h1t   pn    h1s   vss    sg13_lv_nmos w=8u    l=4u    ng=2 ad=1.36p  as=2.72p  pd=8.68u  ps=17.4u
xh1en   h1s   en    vss   vss    sg13_lv_nmos w=2u    l=0.13u ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xh1p    h1d   hp    h1t   vss    sg13_lv_nmos w=2u    l=0.25u ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xh1n    h1o   rph   h1t   vss    sg13_lv_nmos w=2u    l=0.25u ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xh1d    h1d   h1d   vdd   vdd    sg13_lv_pmos w=1u    l=0.25u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xh1m    h1o   h1d   vdd   vdd    sg13_lv_pmos w=1u    l=0.25u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xh2p    ahr   h1o   vdd   vdd    sg13_lv_pmos w=2u    l=0.25u ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xh2n    ahr   pn    h2s   vss    sg13_lv_nmos w=8u    l=4u    ng=2 ad=1.36p  as=2.72p  pd=8.68u  ps=17.4u
xh2en   h2s   en    vss   vss    sg13_lv_nmos w=2u    l=0.13u ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

xl1t    l1t   pn    l1s   vss    sg13_lv_nmos w=8u    l=4u    ng=2 ad=1.36p  as=2.72p  pd=8.68u  ps=17.4u
xl1en   l1s   en    vss   vss    sg13_lv_nmos w=2u    l=0.13u ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xl1p    l1d   rpl   l1t   vss    sg13_lv_nmos w=2u    l=0.25u ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xl1n    l1o   hp    l1t   vss    sg13_lv_nmos w=2u    l=0.25u ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xl1d    l1d   l1d   vdd   vdd    sg13_lv_pmos w=1u    l=0.25u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xl1m    l1o   l1d   vdd   vdd    sg13_lv_pmos w=1u    l=0.25u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xl2p    alr   l1o   vdd   vdd    sg13_lv_pmos w=2u    l=0.25u ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xl2n    alr   pn    l2s   vss    sg13_lv_nmos w=8u    l=4u    ng=2 ad=1.36p  as=2.72p  pd=8.68u  ps=17.4u
xl2en   l2s   en    vss   vss    sg13_lv_nmos w=2u    l=0.13u ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

* ---------------------------------------------------------------- outputs
xgh     ahi   ahr   en    vdd   vss    sg13g2_and2_1
xgl     alo   alr   en    vdd   vss    sg13g2_and2_1
.ends ampdet
