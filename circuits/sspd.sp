* ----------------------------------------------------------------------------
* sspd.sp    Sub-sampling phase detector and sampling pump
* ----------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt sspd vdd vss ref tkp tkn en vctrl far ibp

* ---------------------------------------------------------------- clocks
* The sample is taken on the rising reference edge. The pump window is the
* high phase of the reference delayed by two delay cells, so Tp/Tref stays
* the reference duty while the pair and mirrors settle before the pump
* connects. The hold lasts until the delayed window has closed. The latches
* decide two cells later, once the held error and the threshold step have
* settled at the pairs' sources.
xiref   refb   ref    vdd    vss    sg13g2_inv_2
xibuf   rbuf   refb   vdd    vss    sg13g2_inv_4
xidl1   dl1    rbuf   vdd    vss    sg13g2_dlygate4sd3_1
xidly   dly    dl1    vdd    vss    sg13g2_dlygate4sd3_1
xicmp   cmpd   dly    vdd    vss    sg13g2_dlygate4sd3_1
xicmq   cmp    cmpd   vdd    vss    sg13g2_dlygate4sd3_1
xihnor  holdb  rbuf   dly    vdd    vss    sg13g2_nor2_2
xihold  hold   holdb  vdd    vss    sg13g2_inv_4
xitrk   trk    hold   vdd    vss    sg13g2_inv_16
xidum   dum    trk    vdd    vss    sg13g2_inv_8
xipon   ponb   dly    en     vdd    vss    sg13g2_nand2_2
xipump  pon    ponb   vdd    vss    sg13g2_inv_2

* Hold-phase load: dmx follows dum by two inverters, xrst is high only
* while both hold and dmx are low.
xidx    dmx    dumb   vdd    vss    sg13g2_inv_4
xixr    xrst   hold   dmx    vdd    vss    sg13g2_nor2_1

* ---------------------------------------------------------------- bias from ibp
xmbp    ibp    ibp    vdd    vdd    sg13_lv_pmos  w=32u  l=2u     ng=8  ad=5.44p as=6.8p  pd=34.7u ps=43.4u
xmbn    vbn    ibp    vdd    vdd    sg13_lv_pmos  w=32u  l=2u     ng=8  ad=5.44p as=6.8p  pd=34.7u ps=43.4u
xmbd    vbn    vbn    vss    vss    sg13_lv_nmos  w=1u   l=0.13u  ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmbk    vbk    ibp    vdd    vdd    sg13_lv_pmos  w=32u  l=2u     ng=8  ad=5.44p as=6.8p  pd=34.7u ps=43.4u
xmbe    vbk    vbk    vss    vss    sg13_lv_nmos  w=8u   l=1u     ng=2  ad=1.36p as=2.72p pd=8.68u ps=17.4u
xmbr    gb     ibp    vdd    vdd    sg13_lv_pmos  w=32u  l=2u     ng=8  ad=5.44p as=6.8p  pd=34.7u ps=43.4u

* Bleed cascode gate bias, a cascode Vgs above 0.18 V
xmbc    vcn    ibp    vdd    vdd    sg13_lv_pmos  w=32u  l=2u     ng=8  ad=5.44p as=6.8p  pd=34.7u ps=43.4u
xmbcd   vcn    vcn    vcy    vss    sg13_lv_nmos  w=4.8u l=0.26u  ng=1  ad=1.63p as=1.63p pd=10.3u ps=10.3u
xrcy    vcy    vss    vss    rppd      w=0.5u  l=17.3u  b=0

* Follower gate bias: a 1/40 replica of the follower at the same current
* density sits on vcm, so the follower outputs rest near vcm.
xmrep   gb     gb     vcm    vss    sg13_lv_nmos  w=0.8u l=0.13u  ng=1  ad=0.27p as=0.27p pd=2.28u ps=2.28u
xrct    vdd    vcm    vss    rppd      w=0.5u  l=57.7u  b=0
xrcb    vcm    vss    vss    rppd      w=0.5u  l=7.7u   b=0
xcgb    gb     vss           cap_cmim  w=10u   l=10u
xccm    vcm    vss           cap_cmim  w=10u   l=10u

* ---------------------------------------------------------------- tank coupling and isolation followers
xccp    tkp    gp            cap_cmim  w=8.2u  l=8.2u
xccn    tkn    gn            cap_cmim  w=8.2u  l=8.2u
xrgp    gb     gp     vss    rppd      w=0.5u  l=19u    b=0
xrgn    gb     gn     vss    rppd      w=0.5u  l=19u    b=0
* The sinks run at 40 times ibp. At 20 times the follower slewed on the
* falling half of the tank swing at slow_cold and lost 15 % of held slope.
xmfp    vdd    gp     fp     vss    sg13_lv_nmos  w=32u  l=0.13u  ng=8  ad=5.44p as=6.8p  pd=34.7u ps=43.4u
xmfn    vdd    gn     fn     vss    sg13_lv_nmos  w=32u  l=0.13u  ng=8  ad=5.44p as=6.8p  pd=34.7u ps=43.4u
xmkp    fp     vbn    vss    vss    sg13_lv_nmos  w=40u  l=0.13u  ng=40 ad=6.8p  as=7.14p pd=53.6u ps=56.3u
xmkn    fn     vbn    vss    vss    sg13_lv_nmos  w=40u  l=0.13u  ng=40 ad=6.8p  as=7.14p pd=53.6u ps=56.3u

* ---------------------------------------------------------------- sampling switches and hold capacitors
* The followers drive the hold capacitors through xcs, so they see a light
* series load and the sampled gain is a MIM ratio. Both ends of the switch
* rest at vcm. xrs clears the held charge within the track phase (0.25 ns),
* otherwise a third of each held error carries into the next sample.
xcsp    fp     sp            cap_cmim  w=6.6u  l=6.6u
xcsn    fn     sn            cap_cmim  w=6.6u  l=6.6u
xrsp    sp     vcm    vss    rppd      w=0.5u  l=5.8u   b=0
xrsn    sn     vcm    vss    rppd      w=0.5u  l=5.8u   b=0
xmsp    sp     trk    hp     vss    sg13_lv_nmos  w=8u   l=0.13u  ng=2  ad=1.36p as=2.72p pd=8.68u ps=17.4u
xmsn    sn     trk    hn     vss    sg13_lv_nmos  w=8u   l=0.13u  ng=2  ad=1.36p as=2.72p pd=8.68u ps=17.4u
xchp    hp     vss           cap_cmim  w=4.5u  l=4.5u
xchn    hn     vss           cap_cmim  w=4.5u  l=4.5u

* The half-size dummies turn on one inverter after the switches turn off,
* so the channel charge they take comes from the held node alone.
xmdp    hp     dum    hp     vss    sg13_lv_nmos  w=4u   l=0.13u  ng=1  ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmdn    hn     dum    hn     vss    sg13_lv_nmos  w=4u   l=0.13u  ng=1  ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Hold-phase load. The followers show the tank their own load through their
* gate-source capacitance, so the hold node leaving sp at every sample moved
* the tank frequency by about 7 MHz over the hold, a -41 dBc reference spur.
* xcx stands in for the hold node while the switches are open. xmxr shorts
* the pair only while xmx is open, so both rest at their common value when
* they connect at the next sample.
xmxp    sp     dmx    xp     vss    sg13_lv_nmos  w=3u   l=0.13u  ng=1  ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmxn    sn     dmx    xn     vss    sg13_lv_nmos  w=3u   l=0.13u  ng=1  ad=1.02p as=1.02p pd=6.68u ps=6.68u
xcxp    xp     vss           cap_cmim  w=7.6u  l=7.6u
xcxn    xn     vss           cap_cmim  w=7.6u  l=7.6u
xmxr    xp     xrst   xn     vss    sg13_lv_nmos  w=2u   l=0.13u  ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ---------------------------------------------------------------- transconductor
* Gm is set by xrdeg. No current flows in it at balance, so the tails keep
* their headroom. Side a reads hn, so a lagging tank (hp below hn) raises
* the side b current, which is sourced into vctrl. The bleeds are cascoded
* because their output resistance shunts the diodes. The tails stay small:
* their drain capacitance against xrdeg sets how fast the pair settles.
* The far pairs' gates on ta and tb add charge through the pump window, so
* xrdeg is 12 % longer than the resistor ratio alone would need.
xmta    ta     ibp    vdd    vdd    sg13_lv_pmos  w=48u  l=1u     ng=12 ad=8.16p as=9.52p pd=52.1u ps=60.8u
xmtb    tb     ibp    vdd    vdd    sg13_lv_pmos  w=48u  l=1u     ng=12 ad=8.16p as=9.52p pd=52.1u ps=60.8u
xrdeg   ta     tb     vss    rppd      w=0.5u  l=77.5u  b=0
xmpa    da     hn     ta     vdd    sg13_lv_pmos  w=24u  l=0.26u  ng=6  ad=4.08p as=5.44p pd=26u   ps=34.7u
xmpb    db     hp     tb     vdd    sg13_lv_pmos  w=24u  l=0.26u  ng=6  ad=4.08p as=5.44p pd=26u   ps=34.7u
xmla    da     da     vss    vss    sg13_lv_nmos  w=1u   l=0.5u   ng=2  ad=0.17p as=0.34p pd=1.68u ps=3.36u
xmlb    db     db     vss    vss    sg13_lv_nmos  w=1u   l=0.5u   ng=2  ad=0.17p as=0.34p pd=1.68u ps=3.36u

* Bleeds take three quarters of the tail current, so the diodes and their
* copies carry a quarter of it at balance and the whole signal current.
xmka    ka     vbk    vss    vss    sg13_lv_nmos  w=18u  l=1u     ng=3  ad=4.08p as=4.08p pd=25.4u ps=25.4u
xmkb    kb     vbk    vss    vss    sg13_lv_nmos  w=18u  l=1u     ng=3  ad=4.08p as=4.08p pd=25.4u ps=25.4u
xmja    da     vcn    ka     vss    sg13_lv_nmos  w=12u  l=0.26u  ng=2  ad=2.04p as=4.08p pd=12.7u ps=25.4u
xmjb    db     vcn    kb     vss    sg13_lv_nmos  w=12u  l=0.26u  ng=2  ad=2.04p as=4.08p pd=12.7u ps=25.4u

* ---------------------------------------------------------------- pump, twice the diode current
xmoa    ob     da     vss    vss    sg13_lv_nmos  w=2u   l=0.5u   ng=4  ad=0.34p as=0.51p pd=3.36u ps=5.04u
xmob    pm     db     vss    vss    sg13_lv_nmos  w=2u   l=0.5u   ng=4  ad=0.34p as=0.51p pd=3.36u ps=5.04u
xmpm    pm     pm     vdd    vdd    sg13_lv_pmos  w=6u   l=0.5u   ng=1  ad=2.04p as=2.04p pd=12.7u ps=12.7u
xmpo    oa     pm     vdd    vdd    sg13_lv_pmos  w=6u   l=0.5u   ng=1  ad=2.04p as=2.04p pd=12.7u ps=12.7u

* Outside the window the copies run into vdmp, so their drains stay near
* vctrl and no gate kick reaches the mirrors when the pump connects.
xmsa    vctrl  ponb   oa     vdd    sg13_lv_pmos  w=2u   l=0.13u  ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsb    vctrl  pon    ob     vss    sg13_lv_nmos  w=1u   l=0.13u  ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmda    vdmp   pon    oa     vdd    sg13_lv_pmos  w=2u   l=0.13u  ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmdb    vdmp   ponb   ob     vss    sg13_lv_nmos  w=1u   l=0.13u  ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrd1    vdd    vdmp   vss    rppd      w=0.5u  l=77u    b=0
xrd2    vdmp   vss    vss    rppd      w=0.5u  l=77u    b=0
xcdmp   vdmp   vss           cap_cmim  w=20u   l=20u

* ---------------------------------------------------------------- large-error threshold
* A half-scale copy of the transconductor carries the threshold, and far
* compares the two pairs' source nodes, which follow their inputs alike. The
* step is the follower amplitude, taken by a valley detector against a
* reference at the follower mean, coupled onto the copy's inputs through a
* scaled copy of the hold divider. The threshold then stays a fixed fraction
* of the held amplitude, free of vdd and of the MIM corner. Both copy inputs
* rest at vcm while the sampler tracks and step with the hold, so both pairs
* settle alike before the latches decide.
xrap    fp     fa     vss    rppd      w=0.5u  l=38.5u  b=0
xran    fn     fa     vss    rppd      w=0.5u  l=38.5u  b=0
xcfa    fa     vss           cap_cmim  w=8u    l=8u
xmvp    vss    fp     pv     pv     sg13_lv_pmos  w=4u   l=0.26u  ng=1  ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvn    vss    fn     pv     pv     sg13_lv_pmos  w=4u   l=0.26u  ng=1  ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvr    vss    fa     pr     pr     sg13_lv_pmos  w=4u   l=0.26u  ng=1  ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmiv    pv     ibp    vdd    vdd    sg13_lv_pmos  w=24u  l=2u     ng=6  ad=4.08p as=5.44p pd=26u   ps=34.7u
xmir    pr     ibp    vdd    vdd    sg13_lv_pmos  w=24u  l=2u     ng=6  ad=4.08p as=5.44p pd=26u   ps=34.7u
xcpv    pv     vss           cap_cmim  w=26u   l=26u
xcpr    pr     vss           cap_cmim  w=26u   l=26u

* Copy inputs: the top plates move from the valley to the mean (side a) and
* from the mean to the valley (side b) one inverter after the main switch opens.
xidb    dumb   dum    vdd    vss    sg13g2_inv_1
xmua    ua     dum    pv     vdd    sg13_lv_pmos  w=2u   l=0.13u  ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmub    ua     dumb   pr     vdd    sg13_lv_pmos  w=2u   l=0.13u  ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmuc    un     dum    pr     vdd    sg13_lv_pmos  w=2u   l=0.13u  ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmud    un     dumb   pv     vdd    sg13_lv_pmos  w=2u   l=0.13u  ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcua    ua     rgp           cap_cmim  w=5.36u l=5.36u
xcun    un     rgn           cap_cmim  w=5.36u l=5.36u
xcga    rgp    vss           cap_cmim  w=3.18u l=3.18u
xcgn    rgn    vss           cap_cmim  w=3.18u l=3.18u
xmcrp   rgp    trk    vcm    vss    sg13_lv_nmos  w=1u   l=0.13u  ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmcrn   rgn    trk    vcm    vss    sg13_lv_nmos  w=1u   l=0.13u  ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsta   sa     ibp    vdd    vdd    sg13_lv_pmos  w=24u  l=1u     ng=6  ad=4.08p as=5.44p pd=26u   ps=34.7u
xmstb   sb     ibp    vdd    vdd    sg13_lv_pmos  w=24u  l=1u     ng=6  ad=4.08p as=5.44p pd=26u   ps=34.7u
xrr1    sa     sm     vss    rppd      w=0.5u  l=60u    b=0
xrr2    sm     sb     vss    rppd      w=0.5u  l=60u    b=0
xmra    ra     rgp    sa     vdd    sg13_lv_pmos  w=12u  l=0.26u  ng=3  ad=2.72p as=2.72p pd=17.4u ps=17.4u
xmrb    rb     rgn    sb     vdd    sg13_lv_pmos  w=12u  l=0.26u  ng=3  ad=2.72p as=2.72p pd=17.4u ps=17.4u
xmrla   ra     ra     vss    vss    sg13_lv_nmos  w=0.5u l=0.5u   ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmrlb   rb     rb     vss    vss    sg13_lv_nmos  w=0.5u l=0.5u   ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmrka   kra    vbk    vss    vss    sg13_lv_nmos  w=9u   l=1u     ng=2  ad=1.53p as=3.06p pd=9.68u ps=19.4u
xmrkb   krb    vbk    vss    vss    sg13_lv_nmos  w=9u   l=1u     ng=2  ad=1.53p as=3.06p pd=9.68u ps=19.4u
xmrja   ra     vcn    kra    vss    sg13_lv_nmos  w=6u   l=0.26u  ng=1  ad=2.04p as=2.04p pd=12.7u ps=12.7u
xmrjb   rb     vcn    krb    vss    sg13_lv_nmos  w=6u   l=0.26u  ng=1  ad=2.04p as=2.04p pd=12.7u ps=12.7u

* ---------------------------------------------------------------- far pairs
* One pair reads the transconductor's sources, the other the threshold
* copy's, so far compares two voltages of about 0.1 V centred on zero held
* error. Each device is split in two, one half for each decision, and the
* halves sum on l1 to l4: l1 below l2 flags a lag, l3 below l4 a lead. The
* halves stay at 2/0.5 um because their gates load ta and tb.
xmfa1   l1     ta     fm     vss    sg13_lv_nmos  w=2u   l=0.5u   ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmfa2   l4     ta     fm     vss    sg13_lv_nmos  w=2u   l=0.5u   ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmfb1   l2     tb     fm     vss    sg13_lv_nmos  w=2u   l=0.5u   ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmfb2   l3     tb     fm     vss    sg13_lv_nmos  w=2u   l=0.5u   ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmga1   l2     sa     fr     vss    sg13_lv_nmos  w=2u   l=0.5u   ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmga2   l4     sa     fr     vss    sg13_lv_nmos  w=2u   l=0.5u   ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmgb1   l1     sb     fr     vss    sg13_lv_nmos  w=2u   l=0.5u   ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmgb2   l3     sb     fr     vss    sg13_lv_nmos  w=2u   l=0.5u   ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmtm    fm     vbk    vss    vss    sg13_lv_nmos  w=8u   l=1u     ng=1  ad=2.72p as=2.72p pd=16.7u ps=16.7u
xmtr    fr     vbk    vss    vss    sg13_lv_nmos  w=8u   l=1u     ng=1  ad=2.72p as=2.72p pd=16.7u ps=16.7u
xrl1    vdd    l1     vss    rppd      w=0.5u  l=38.5u   b=0
xrl2    vdd    l2     vss    rppd      w=0.5u  l=38.5u   b=0
xrl3    vdd    l3     vss    rppd      w=0.5u  l=38.5u   b=0
xrl4    vdd    l4     vss    rppd      w=0.5u  l=38.5u   b=0

* ---------------------------------------------------------------- decision latches
xklag   vdd    vss    cmp    l2     l1     slag   rlag   slatch
xklead  vdd    vss    cmp    l4     l3     slead  rlead  slatch

* Equal inverter loads on both latch outputs. A set-reset gate straight on
* them loads the two sides by its own state, and the decision then leans
* toward the previous cycle's.
xislag  slagb  slag   vdd    vss    sg13g2_inv_1
xirlag  rlagb  rlag   vdd    vss    sg13g2_inv_1
xislea  sleadb slead  vdd    vss    sg13g2_inv_1
xirlea  rleadb rlead  vdd    vss    sg13g2_inv_1
xnlag1  flag   rlagb  flagb  vdd    vss    sg13g2_nor2_1
xnlag2  flagb  slagb  flag   vdd    vss    sg13g2_nor2_1
xnled1  fled   rleadb fledb  vdd    vss    sg13g2_nor2_1
xnled2  fledb  sleadb fled   vdd    vss    sg13g2_nor2_1
xifar   farx   flag   fled   vdd    vss    sg13g2_or2_1
xlfar   far    farb   trk    farx   en     vdd    vss    sg13g2_dfrbp_1

* ---------------------------------------------------------------- wire loads
cwgp    gp     vss    3f
cwgn    gn     vss    3f
cwfp    fp     vss    4f
cwfn    fn     vss    4f
cwsp    sp     vss    2f
cwsn    sn     vss    2f
cwhp    hp     vss    2f
cwhn    hn     vss    2f
cwxp    xp     vss    2f
cwxn    xn     vss    2f
cwta    ta     vss    2f
cwtb    tb     vss    2f
cwda    da     vss    2f
cwdb    db     vss    2f
cwpm    pm     vss    2f
cwdl1   dl1    vss    2f
cwdly   dly    vss    2f
cwcmp   cmp    vss    4f
cwcmpd  cmpd   vss    2f
cwhold  hold   vss    2f
cwtrk   trk    vss    8f
cwdum   dum    vss    4f
cwpon   pon    vss    2f
cwponb  ponb   vss    2f
cwoa    oa     vss    2f
cwob    ob     vss    2f
cwrgp   rgp    vss    2f
cwrgn   rgn    vss    2f
cwpv    pv     vss    2f
cwpr    pr     vss    2f
cwua    ua     vss    2f
cwun    un     vss    2f
cwdumb  dumb   vss    2f
cwxrst  xrst   vss    2f
cwdmx   dmx    vss    2f
cwl1    l1     vss    2f
cwl2    l2     vss    2f
cwl3    l3     vss    2f
cwl4    l4     vss    2f
cwfm    fm     vss    2f
cwfr    fr     vss    2f

.ends sspd

* ---------------------------------------------------------------- strongarm latch
* Precharged high while clk is low. On the rising clk the output on the side
* of the larger input falls: outp low for inp above inn. The input and
* cross-coupled devices are long for matching, since their offset adds to
* far's threshold.
.subckt slatch vdd vss clk inp inn outp outn
xmt     tl     clk    vss    vss    sg13_lv_nmos  w=3u   l=0.13u  ng=1  ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm1     x1     inp    tl     vss    sg13_lv_nmos  w=3u   l=0.5u   ng=1  ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm2     x2     inn    tl     vss    sg13_lv_nmos  w=3u   l=0.5u   ng=1  ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm3     outp   outn   x1     vss    sg13_lv_nmos  w=2u   l=0.26u  ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm4     outn   outp   x2     vss    sg13_lv_nmos  w=2u   l=0.26u  ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm5     outp   outn   vdd    vdd    sg13_lv_pmos  w=2u   l=0.26u  ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm6     outn   outp   vdd    vdd    sg13_lv_pmos  w=2u   l=0.26u  ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm7     outp   clk    vdd    vdd    sg13_lv_pmos  w=0.5u l=0.13u  ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm8     outn   clk    vdd    vdd    sg13_lv_pmos  w=0.5u l=0.13u  ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm9     x1     clk    vdd    vdd    sg13_lv_pmos  w=0.5u l=0.13u  ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm10    x2     clk    vdd    vdd    sg13_lv_pmos  w=0.5u l=0.13u  ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
cwo1    outp   vss    1f
cwo2    outn   vss    1f
.ends slatch
