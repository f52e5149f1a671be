* ----------------------------------------------------------------------------
* div2.sp    CML divide-by-2
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* State nets
* ----------------------------------------------------------------------------
* Net        Meaning
* outp outn  slave output Q, state 1 is outp high
* mp mn      master output M
* clkp clkn  clock gates behind the coupling capacitors
*
* Q toggles on every falling edge of inp - inn. The master is transparent
* while inp - inn is high, so M is then not Q, and M equals Q in the other
* half. A preset puts vdd on the high side and vdd - 0.4 V on the low side.
*
*  Q   input at t = 0            outp    outn    mp      mn
*  0   high                      low     high    high    low
*  1   high                      high    low     low     high
*  0   low or rising crossing    low     high    low     high
*  1   low or rising crossing    high    low     high    low
*
* A div2 whose input is static at t = 0 (the second stage) also needs its
* clock gates preset, clkp at 0.84 V and clkn at 0.54 V while its input is
* high, swapped while low. Otherwise both latches start half transparent.

.subckt div2 vdd vss inp inn outp outn ibn

* ----------------------------------------------------------------------------
* Input coupling and clock bias
* ----------------------------------------------------------------------------
* The clock devices have their sources at vss and their gates biased from
* the ibn diode, so they are the mirrored tails. A separate tail device
* under the clock pair has no headroom at 1.14 V.
xcinp   inp   clkp  cap_cmim w=8.2u l=8.2u
xcinn   inn   clkn  cap_cmim w=8.2u l=8.2u
xrbp    clkp  ibn   vss  rppd w=0.5u l=19u
xrbn    clkn  ibn   vss  rppd w=0.5u l=19u
xmdio   ibn   ibn   vss  vss  sg13_lv_nmos w=2u  l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ----------------------------------------------------------------------------
* Master latch, transparent while clkp is high
* ----------------------------------------------------------------------------
* The loads are sized for bcs sheet resistance at 110 C, where a shorter
* load left the second stage's latch gain below one.
xrmp    vdd   mp    vss  rppd w=2u l=5.6u
xrmn    vdd   mn    vss  rppd w=2u l=5.6u
xmck1   sm1   clkp  vss  vss  sg13_lv_nmos w=7u  l=0.13u ng=2 ad=1.3p as=2.4p pd=8.4u ps=10.4u
xmck2   sm2   clkn  vss  vss  sg13_lv_nmos w=7u  l=0.13u ng=2 ad=1.3p as=2.4p pd=8.4u ps=10.4u
xmdm1   mp    outp  sm1  vss  sg13_lv_nmos w=8u  l=0.13u ng=2 ad=1.5p as=2.7p pd=9.4u ps=11.4u
xmdm2   mn    outn  sm1  vss  sg13_lv_nmos w=8u  l=0.13u ng=2 ad=1.5p as=2.7p pd=9.4u ps=11.4u
xmlm1   mp    mn    sm2  vss  sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.3p as=4.1p pd=14.5u ps=17u
xmlm2   mn    mp    sm2  vss  sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.3p as=4.1p pd=14.5u ps=17u

* ----------------------------------------------------------------------------
* Slave latch, transparent while clkn is high
* ----------------------------------------------------------------------------
xrsp    vdd   outp  vss  rppd w=2u l=5.6u
xrsn    vdd   outn  vss  rppd w=2u l=5.6u
xmck3   ss1   clkn  vss  vss  sg13_lv_nmos w=7u  l=0.13u ng=2 ad=1.3p as=2.4p pd=8.4u ps=10.4u
xmck4   ss2   clkp  vss  vss  sg13_lv_nmos w=7u  l=0.13u ng=2 ad=1.3p as=2.4p pd=8.4u ps=10.4u
xmds1   outn  mp    ss1  vss  sg13_lv_nmos w=8u  l=0.13u ng=2 ad=1.5p as=2.7p pd=9.4u ps=11.4u
xmds2   outp  mn    ss1  vss  sg13_lv_nmos w=8u  l=0.13u ng=2 ad=1.5p as=2.7p pd=9.4u ps=11.4u
xmls1   outp  outn  ss2  vss  sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.3p as=4.1p pd=14.5u ps=17u
xmls2   outn  outp  ss2  vss  sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.3p as=4.1p pd=14.5u ps=17u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cwclkp  clkp  vss  4f
cwclkn  clkn  vss  4f
cwmp    mp    vss  3f
cwmn    mn    vss  3f
cwop    outp  vss  3f
cwon    outn  vss  3f
cwsm1   sm1   vss  2f
cwsm2   sm2   vss  2f
cwss1   ss1   vss  2f
cwss2   ss2   vss  2f

.ends div2
