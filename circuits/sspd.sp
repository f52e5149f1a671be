* ----------------------------------------------------------------------------
* sspd.sp    Sub-sampling phase detector and sampling pump
* ----------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt sspd vdd vss ref tkp tkn en vctrl far ibp

* ---------------------------------------------------------------- reference buffer and pulser
* The pump runs while ref is high, so Tp/Tref is the reference duty cycle
* (0.5), which holds over corners where a gate or RC delay would not.
xitrack track  ref    vdd    vss    sg13g2_inv_4
xihold  hold   track  vdd    vss    sg13g2_inv_16
xipon   ponb   hold   en     vdd    vss    sg13g2_nand2_1
xipump  pon    ponb   vdd    vss    sg13g2_inv_1

* ---------------------------------------------------------------- tank coupling and isolation followers
xccp    tkp    gp            cap_cmim  w=6.3u  l=6.3u
xccn    tkn    gn            cap_cmim  w=6.3u  l=6.3u
xrgp    vdd    gp     vss    rppd      w=0.5u  l=19u    b=0
xrgn    vdd    gn     vss    rppd      w=0.5u  l=19u    b=0
xmfp    vdd    gp     fp     vss    sg13_lv_nmos  w=16u  l=0.13u  ng=4  ad=2.72p as=4.08p pd=17.4u ps=26.0u
xmfn    vdd    gn     fn     vss    sg13_lv_nmos  w=16u  l=0.13u  ng=4  ad=2.72p as=4.08p pd=17.4u ps=26.0u
xrfp    fp     vss    vss    rppd      w=2u    l=11u    b=0
xrfn    fn     vss    vss    rppd      w=2u    l=11u    b=0

* ---------------------------------------------------------------- sampler common mode
* The follower output sits too low for the NMOS pair and its tail, so the
* sampler is coupled again and re-biased at 0.65 vdd, where a PMOS switch alone
* tracks 6.4 GHz at the slow corner.
xrcm1   vdd    vcm    vss    rppd      w=0.5u  l=33.6u   b=0
xrcm2   vcm    vss    vss    rppd      w=0.5u  l=62.4u   b=0
xccm    vcm    vss           cap_cmim  w=11.5u l=11.5u
xcfp    fp     sp            cap_cmim  w=8.9u  l=8.9u
xcfn    fn     sn            cap_cmim  w=8.9u  l=8.9u
xrsp    sp     vcm    vss    rppd      w=0.5u  l=38.5u  b=0
xrsn    sn     vcm    vss    rppd      w=0.5u  l=38.5u  b=0

* ---------------------------------------------------------------- sampling switches, held on the pair gates
xmtpp   sp     hold   hp     vdd    sg13_lv_pmos  w=16u  l=0.13u  ng=4  ad=2.72p as=4.08p pd=17.4u ps=26.0u
xmtpn   sn     hold   hn     vdd    sg13_lv_pmos  w=16u  l=0.13u  ng=4  ad=2.72p as=4.08p pd=17.4u ps=26.0u

* Half-size dummies on the held side take back the channel charge, which
* otherwise adds a signal-dependent gain that grows from slow to fast.
xmdpp   hp     track  hp     vdd    sg13_lv_pmos  w=8u   l=0.13u  ng=2  ad=1.36p as=2.72p pd=8.68u ps=17.4u
xmdpn   hn     track  hn     vdd    sg13_lv_pmos  w=8u   l=0.13u  ng=2  ad=1.36p as=2.72p pd=8.68u ps=17.4u

* ---------------------------------------------------------------- bias from ibp
xmbp    ibp    ibp    vdd    vdd    sg13_lv_pmos  w=3.9u l=0.5u   ng=1  ad=1.33p as=1.33p pd=8.48u ps=8.48u
xmbm    vbn    ibp    vdd    vdd    sg13_lv_pmos  w=3.9u l=0.5u   ng=1  ad=1.33p as=1.33p pd=8.48u ps=8.48u
xmbn    vbn    vbn    vss    vss    sg13_lv_nmos  w=2u   l=0.5u   ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ---------------------------------------------------------------- transconductor
* Side a reads hn, so a lagging tank (hp below hn) sources current.
xmpa    da     hn     tail   vss    sg13_lv_nmos  w=1.5u l=0.5u   ng=1  ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmpb    db     hp     tail   vss    sg13_lv_nmos  w=1.5u l=0.5u   ng=1  ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmpt    tail   vbn    vss    vss    sg13_lv_nmos  w=3u   l=0.5u   ng=1  ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmla    da     da     vdd    vdd    sg13_lv_pmos  w=6u   l=0.5u   ng=2  ad=1.02p as=2.04p pd=6.68u ps=13.4u
xmlb    db     db     vdd    vdd    sg13_lv_pmos  w=6u   l=0.5u   ng=2  ad=1.02p as=2.04p pd=6.68u ps=13.4u

* ---------------------------------------------------------------- pump output, a third of the pair current
xmoa    oa     da     vdd    vdd    sg13_lv_pmos  w=1.8u l=0.5u   ng=1  ad=0.61p as=0.61p pd=4.28u ps=4.28u
xmob    nm     db     vdd    vdd    sg13_lv_pmos  w=1.8u l=0.5u   ng=1  ad=0.61p as=0.61p pd=4.28u ps=4.28u
xmnm    nm     nm     vss    vss    sg13_lv_nmos  w=0.5u l=0.5u   ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmno    ob     nm     vss    vss    sg13_lv_nmos  w=0.5u l=0.5u   ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmsa    vctrl  ponb   oa     vdd    sg13_lv_pmos  w=1u   l=0.13u  ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsb    vctrl  pon    ob     vss    sg13_lv_nmos  w=0.5u l=0.13u  ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---------------------------------------------------------------- large-error comparator
* The resistor between the sources sets the threshold and carries no current
* at balance. A sampled sine grows only 15 % from 60 to 90 degrees, so the
* threshold sits near 45 degrees to keep overdrive at a quarter period, and
* the outputs copy four times the side currents for speed.
xmca    ea     hn     sa     vss    sg13_lv_nmos  w=4u   l=0.13u  ng=2  ad=0.68p as=1.36p pd=4.68u ps=9.36u
xmcb    eb     hp     sb     vss    sg13_lv_nmos  w=4u   l=0.13u  ng=2  ad=0.68p as=1.36p pd=4.68u ps=9.36u
xrcs    sa     sb     vss    rppd      w=0.5u  l=48u    b=0
xmcta   sa     vbn    vss    vss    sg13_lv_nmos  w=1u   l=0.5u   ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmctb   sb     vbn    vss    vss    sg13_lv_nmos  w=1u   l=0.5u   ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmcla   ea     ea     vdd    vdd    sg13_lv_pmos  w=2u   l=0.5u   ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmclb   eb     eb     vdd    vdd    sg13_lv_pmos  w=2u   l=0.5u   ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmcma   xa     ea     vdd    vdd    sg13_lv_pmos  w=8u   l=0.5u   ng=2  ad=1.36p as=2.72p pd=8.68u ps=17.4u
xmcmb   xb     eb     vdd    vdd    sg13_lv_pmos  w=8u   l=0.5u   ng=2  ad=1.36p as=2.72p pd=8.68u ps=17.4u
xmcra   xa     vbn    vss    vss    sg13_lv_nmos  w=3.9u l=0.5u   ng=1  ad=1.33p as=1.33p pd=8.48u ps=8.48u
xmcrb   xb     vbn    vss    vss    sg13_lv_nmos  w=3.9u l=0.5u   ng=1  ad=1.33p as=1.33p pd=8.48u ps=8.48u
xifar   farx   xa     xb     vdd    vss    sg13g2_or2_1
xlfar   far    farb   track  farx   en     vdd    vss    sg13g2_dfrbp_1

* ---------------------------------------------------------------- wire loads
cwgp    gp     vss    3f
cwgn    gn     vss    3f
cwfp    fp     vss    4f
cwfn    fn     vss    4f
cwsp    sp     vss    2f
cwsn    sn     vss    2f
cwhp    hp     vss    2f
cwhn    hn     vss    2f

.ends sspd
