* ----------------------------------------------------------------------------
* coatrap.sp    Coatrap PLL top level
* ----------------------------------------------------------------------------
* Included by decks after the block netlists; never listed as a cell.

.subckt coatrap vdd vss ref outp outn
+ band4 band3 band2 band1 band0 d5 d4 d3 d2 d1 d0 amp3 amp2 amp1 amp0
+ ss_en fll_en trk pre rst clr pd amp_en hi lo far act ahi alo

* ---------------------------------------------------------------- oscillator
xvco    vdd vss tkp tkn vctrl vtrk band4 band3 band2 band1 band0
+       amp3 amp2 amp1 amp0 vbn                                      vco
xbuf    vdd vss tkp tkn outp outn ibn_buf                             buf
xampdet vdd vss tkp tkn amp_en ahi alo                                ampdet

* ---------------------------------------------------------------- sampling path
xsspd   vdd vss ref tkp tkn ss_en vctrl far ibp_ss                    sspd
xlpf    vdd vss vctrl pre                                             lpf

* ---------------------------------------------------------------- helper loop
xdiv2a  vdd vss tkp tkn div2p div2n ibn_div                           div2
xdiv2b  vdd vss div2p div2n div4p div4n ibn_div                       div2
xdiv8   vdd vss div4p div4n fbk                                       div8
xpfd    vdd vss ref fbk rst up dn                                     pfd
xdzcp   vdd vss up dn fll_en trk vctrl act clr ibp_dz                 dzcp

* ---------------------------------------------------------------- window, DAC, bias
xvwin   vdd vss vctrl vlo vhi hi lo                                   vwin
xdac    vdd vss d5 d4 d3 d2 d1 d0 vtrk vlo vhi                        dac
xbias   vdd vss pd vbn ibp_ss ibp_dz ibn_div ibn_buf                  bias

* ---------------------------------------------------------------- wire loads
* Estimated routes at 0.2 fF/um: tank 140 um to four readers, dividers 50 um,
* feedback clock 150 um to the PFD.
cw_tkp   tkp   vss 28f
cw_tkn   tkn   vss 28f
cw_div2p div2p vss 10f
cw_div2n div2n vss 10f
cw_div4p div4p vss 10f
cw_div4n div4n vss 10f
cw_fbk   fbk   vss 30f
cw_ctl   vctrl vss 40f
.ends coatrap
