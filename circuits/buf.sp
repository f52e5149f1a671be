* ----------------------------------------------------------------------------
* buf.sp    CML output buffer
* ----------------------------------------------------------------------------

.subckt buf vdd vss inp inn outp outn ibn

* ----------------------------------------------------------------------------
* Input coupling and bias
* ----------------------------------------------------------------------------
* The inputs sit at 0.8 vdd to keep the pre-amplifier tail out of triode.
xcinp   inp   gp    cap_cmim w=8.2u l=8.2u
xcinn   inn   gn    cap_cmim w=8.2u l=8.2u
xrbp    gp    vgate vss  rppd w=0.5u l=19u
xrbn    gn    vgate vss  rppd w=0.5u l=19u
xrtop   vdd   vgate vss  rppd w=0.5u l=9.5u
xrbot   vgate vss   vss  rppd w=0.5u l=38u

* ----------------------------------------------------------------------------
* Tail mirror
* ----------------------------------------------------------------------------
* Ratios of 12 and 50 give 1.2 mA and 5 mA from the 100 uA diode.
xmdio   ibn   ibn   vss  vss  sg13_lv_nmos w=2u  l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmt1    t1    ibn   vss  vss  sg13_lv_nmos w=24u l=0.13u ng=4  ad=5.0p as=8.2p pd=27u ps=31u
xmt2    t2    ibn   vss  vss  sg13_lv_nmos w=100u l=0.13u ng=20 ad=19p as=34p pd=110u ps=120u

* ----------------------------------------------------------------------------
* Pre-amplifier
* ----------------------------------------------------------------------------
xrap    vdd   ap    vss  rppd w=2u l=3.2u
xran    vdd   an    vss  rppd w=2u l=3.2u
xma1    an    gp    t1   vss  sg13_lv_nmos w=12u l=0.13u ng=4  ad=2.3p as=4.1p pd=14.5u ps=17u
xma2    ap    gn    t1   vss  sg13_lv_nmos w=12u l=0.13u ng=4  ad=2.3p as=4.1p pd=14.5u ps=17u

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
xrop    vdd   outp  vss  rppd w=4u l=2.2u
xron    vdd   outn  vss  rppd w=4u l=2.2u
xmo1    outp  an    t2   vss  sg13_lv_nmos w=40u l=0.13u ng=10 ad=7.6p as=14p pd=44u ps=50u
xmo2    outn  ap    t2   vss  sg13_lv_nmos w=40u l=0.13u ng=10 ad=7.6p as=14p pd=44u ps=50u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cwgp    gp    vss  4f
cwgn    gn    vss  4f
cwap    ap    vss  4f
cwan    an    vss  4f
cwop    outp  vss  4f
cwon    outn  vss  4f
cwt1    t1    vss  2f
cwt2    t2    vss  3f

.ends buf
