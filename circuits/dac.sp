* ----------------------------------------------------------------------------
* dac.sp    6-bit rppd string DAC with output filter
* ----------------------------------------------------------------------------

.subckt dac vdd vss d5 d4 d3 d2 d1 d0 vtrk vlo vhi

* ---------------------------------------------------------------- bit inverters
xmi5n d5b d5  vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.10p as=0.10p pd=1.28u ps=1.28u
xmi5p d5b d5  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.20p as=0.20p pd=1.88u ps=1.88u
xmi4n d4b d4  vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.10p as=0.10p pd=1.28u ps=1.28u
xmi4p d4b d4  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.20p as=0.20p pd=1.88u ps=1.88u
xmi3n d3b d3  vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.10p as=0.10p pd=1.28u ps=1.28u
xmi3p d3b d3  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.20p as=0.20p pd=1.88u ps=1.88u
xmi2n d2b d2  vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.10p as=0.10p pd=1.28u ps=1.28u
xmi2p d2b d2  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.20p as=0.20p pd=1.88u ps=1.88u
xmi1n d1b d1  vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.10p as=0.10p pd=1.28u ps=1.28u
xmi1p d1b d1  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.20p as=0.20p pd=1.88u ps=1.88u
xmi0n d0b d0  vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.10p as=0.10p pd=1.28u ps=1.28u
xmi0p d0b d0  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.20p as=0.20p pd=1.88u ps=1.88u

* ---------------------------------------------------------------- lower fine segments
* The fine bits shift the whole string by one to seven units through
* complementary segments at its two ends, where the switches have full gate
* drive. Each segment has a series and a bypass switch, so it keeps one switch
* resistance in either state and the steps stay equal.
xmla2 la2 d2  vss vss sg13_lv_nmos w=8u  l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.4u
xmlb2 a1  d2b vss vss sg13_lv_nmos w=8u  l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.4u
xrl2  la2 a1  vss rppd w=2u l=16.852u
xmla1 la1 d1  a1  vss sg13_lv_nmos w=8u  l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.4u
xmlb1 a2  d1b a1  vss sg13_lv_nmos w=8u  l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.4u
xrl1  la1 a2  vss rppd w=2u l=8.284u
xmla0 la0 d0  a2  vss sg13_lv_nmos w=8u  l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.4u
xmlb0 a3  d0b a2  vss sg13_lv_nmos w=8u  l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.4u
xrl0  la0 a3  vss rppd w=2u l=4u

* ---------------------------------------------------------------- fixed string
* Merged segments get 0.284 um of extra length for every contact pair they
* replace, so that they match the sum of single units.
xrf0  a3  c0  vss rppd w=2u l=68.26u
xrc1  c0  c1  vss rppd w=2u l=33.988u
xrc2  c1  c2  vss rppd w=2u l=33.988u
xrc3  c2  c3  vss rppd w=2u l=33.988u
xrc4  c3  c4  vss rppd w=2u l=33.988u
xrc5  c4  c5  vss rppd w=2u l=33.988u
xrc6  c5  c6  vss rppd w=2u l=33.988u
xrc7  c6  c7  vss rppd w=2u l=33.988u
xrf1  c7  b3  vss rppd w=2u l=72.544u

* ---------------------------------------------------------------- upper fine segments
xru0  b3  ua0 vss rppd w=2u l=4u
xmua0 ua0 d0  b2  vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.4u ps=26.1u
xmub0 b3  d0b b2  vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.4u ps=26.1u
xru1  b2  ua1 vss rppd w=2u l=8.284u
xmua1 ua1 d1  b1  vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.4u ps=26.1u
xmub1 b2  d1b b1  vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.4u ps=26.1u
xru2  b1  ua2 vss rppd w=2u l=16.852u
xmua2 ua2 d2  vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.4u ps=26.1u
xmub2 b1  d2b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.4u ps=26.1u

* ---------------------------------------------------------------- coarse tap tree
* Taps c0 to c3 stay below 0.6 V and pass through NMOS, c4 to c7 through PMOS.
xmt0  c0  d3b g0  vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmt1  c1  d3  g0  vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmt2  c2  d3b g1  vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmt3  c3  d3  g1  vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmt4  c4  d3  g2  vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmt5  c5  d3b g2  vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmt6  c6  d3  g3  vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmt7  c7  d3b g3  vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmh0  g0  d4b h0  vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmh1  g1  d4  h0  vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmh2  g2  d4  h1  vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmh3  g3  d4b h1  vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmk0  h0  d5b sel vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmk1  h1  d5b sel vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ---------------------------------------------------------------- output filter
xrflt sel  vtrk vss rppd w=0.5u l=78u
xcflt vtrk vss  cap_cmim w=26u l=26u

* ---------------------------------------------------------------- window thresholds
* No node of the shifting string is fixed, so the thresholds have their own
* string of three equal resistors.
xrt1  vss  vlo  vss rppd w=0.5u l=96u
xrt2  vlo  vhi  vss rppd w=0.5u l=96u
xrt3  vhi  vdd  vss rppd w=0.5u l=96u
xclo  vlo  vss  cap_cmim w=18u l=18u
xchi  vhi  vss  cap_cmim w=18u l=18u
.ends dac
