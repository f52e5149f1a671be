* ----------------------------------------------------------------------------
* vwin.sp    Window comparators on the loop control voltage
* ----------------------------------------------------------------------------

.subckt vwin vdd vss vctrl vlo vhi hi lo

* ---------------------------------------------------------------- input filter
xrin   vctrl vf   vss rppd w=0.5u l=195u
xcin   vf    vss  cap_cmim w=26u l=26u

* ---------------------------------------------------------------- bias
xmbp   vbp   vbp  vdd vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrbias vbp   vbn  vss rppd w=0.5u l=200u  $ about 2 uA
xmbn   vbn   vbn  vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---------------------------------------------------------------- high comparator
xmht   th    vbn  vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmh1   xh    vf   th  vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmh2   yh    vhi  th  vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmhl1  xh    yh   vdd vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmhl2  yh    yh   vdd vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmho   hi    xh   vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmhs   hi    vbn  vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---------------------------------------------------------------- low comparator
xmlt   tl    vbp  vdd vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xml1   xl    vf   tl  vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xml2   yl    vlo  tl  vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmll1  xl    xl   vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmll2  yl    xl   vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmlo   lo    yl   vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmls   lo    vbp  vdd vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends vwin
