* ----------------------------------------------------------------------------
* div8.sp    CML-to-CMOS converter and TSPC divide-by-8
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* State nets
* ----------------------------------------------------------------------------
* Net        Meaning
* ck1        stage 1 clock, in phase with inn (static, follows the inputs)
* q1 q2 q3   stage outputs, fbk is q3 through two inverters
* lat1..3    first dynamic node of each stage
* pre1..3    precharged node of each stage
*
* Stage 1 is clocked by ck1, stage 2 by q1 and stage 3 by q2, and each
* toggles on the rising edge of its clock. Nodes are preset to 0 or vdd:
*
*  stage clock at t = 0   lat       pre
*  high                   0         not q
*  low                    not q     vdd

.subckt div8 vdd vss inp inn fbk

* ----------------------------------------------------------------------------
* CML to CMOS
* ----------------------------------------------------------------------------
* The input pair is DC-coupled to the div2 outputs, so the converter state
* follows the div2 state from the operating point. The tail device has its
* gate at vdd and works as a resistor.
xmct    ctail vdd   vss  vss  sg13_lv_nmos w=2u   l=0.26u ng=2 ad=0.38p as=0.68p pd=3.4u ps=5.4u
xmcn1   convn inp   ctail vss sg13_lv_nmos w=2u   l=0.13u ng=2 ad=0.38p as=0.68p pd=3.4u ps=5.4u
xmcn2   convp inn   ctail vss sg13_lv_nmos w=2u   l=0.13u ng=2 ad=0.38p as=0.68p pd=3.4u ps=5.4u
xmcp1   convn convn vdd  vdd  sg13_lv_pmos w=2u   l=0.13u ng=2 ad=0.38p as=0.68p pd=3.4u ps=5.4u
xmcp2   convp convn vdd  vdd  sg13_lv_pmos w=2u   l=0.13u ng=2 ad=0.38p as=0.68p pd=3.4u ps=5.4u
xmpb    ck1   convp vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=5.4u ps=7.4u
xmnb    ck1   convp vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=2 ad=0.38p as=0.68p pd=3.4u ps=5.4u

* ----------------------------------------------------------------------------
* TSPC divide-by-2, stage 1
* ----------------------------------------------------------------------------
xm1a    sa1   q1    vdd  vdd  sg13_lv_pmos w=2u   l=0.13u ng=2 ad=0.38p as=0.68p pd=3.4u ps=5.4u
xm1b    lat1  ck1   sa1  vdd  sg13_lv_pmos w=2u   l=0.13u ng=2 ad=0.38p as=0.68p pd=3.4u ps=5.4u
xm1c    lat1  q1    vss  vss  sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm1d    pre1  ck1   vdd  vdd  sg13_lv_pmos w=2u   l=0.13u ng=2 ad=0.38p as=0.68p pd=3.4u ps=5.4u
xm1e    pre1  lat1  sb1  vss  sg13_lv_nmos w=2u   l=0.13u ng=2 ad=0.38p as=0.68p pd=3.4u ps=5.4u
xm1f    sb1   ck1   vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=2 ad=0.38p as=0.68p pd=3.4u ps=5.4u
xm1g    q1    pre1  vdd  vdd  sg13_lv_pmos w=2u   l=0.13u ng=2 ad=0.38p as=0.68p pd=3.4u ps=5.4u
xm1h    q1    ck1   sc1  vss  sg13_lv_nmos w=2u   l=0.13u ng=2 ad=0.38p as=0.68p pd=3.4u ps=5.4u
xm1i    sc1   pre1  vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=2 ad=0.38p as=0.68p pd=3.4u ps=5.4u

* ----------------------------------------------------------------------------
* TSPC divide-by-2, stage 2
* ----------------------------------------------------------------------------
xm2a    sa2   q2    vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm2b    lat2  q1    sa2  vdd  sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm2c    lat2  q2    vss  vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm2d    pre2  q1    vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm2e    pre2  lat2  sb2  vss  sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm2f    sb2   q1    vss  vss  sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm2g    q2    pre2  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm2h    q2    q1    sc2  vss  sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm2i    sc2   pre2  vss  vss  sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ----------------------------------------------------------------------------
* TSPC divide-by-2, stage 3
* ----------------------------------------------------------------------------
xm3a    sa3   q3    vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm3b    lat3  q2    sa3  vdd  sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm3c    lat3  q3    vss  vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm3d    pre3  q2    vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm3e    pre3  lat3  sb3  vss  sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm3f    sb3   q2    vss  vss  sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm3g    q3    pre3  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm3h    q3    q2    sc3  vss  sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm3i    sc3   pre3  vss  vss  sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ----------------------------------------------------------------------------
* Output driver
* ----------------------------------------------------------------------------
xmpo1   fbkn  q3    vdd  vdd  sg13_lv_pmos w=2u   l=0.13u ng=2 ad=0.38p as=0.68p pd=3.4u ps=5.4u
xmno1   fbkn  q3    vss  vss  sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpo2   fbk   fbkn  vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=5.4u ps=7.4u
xmno2   fbk   fbkn  vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=2 ad=0.38p as=0.68p pd=3.4u ps=5.4u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cwconvp convp vss  2f
cwconvn convn vss  2f
cwctail ctail vss  2f
cwck1   ck1   vss  3f
cwsa1   sa1   vss  2f
cwlat1  lat1  vss  2f
cwpre1  pre1  vss  2f
cwsb1   sb1   vss  2f
cwsc1   sc1   vss  2f
cwq1    q1    vss  3f
cwlat2  lat2  vss  1f
cwpre2  pre2  vss  1f
cwq2    q2    vss  2f
cwlat3  lat3  vss  1f
cwpre3  pre3  vss  1f
cwq3    q3    vss  2f

.ends div8
