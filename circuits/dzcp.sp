* ----------------------------------------------------------------------------
* dzcp.sp    Dead-zone helper charge pump
* ----------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt dzcp vdd vss up dn en trk vctrl act clr ibp

* ------------------------------------------------------------------ mirror bias
* Both gate lines carry 4 pF. An open switch drops its mirror into triode, and
* the channel charge released when the switch closes kicks the shared gate,
* which the 20 uA diode alone restores only over about 10 ns.
xpdio  ibp   ibp   vdd   vdd sg13_lv_pmos w=12u  l=0.5u  ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u
xpref  nref  ibp   vdd   vdd sg13_lv_pmos w=12u  l=0.5u  ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u
xndio  nref  nref  vss   vss sg13_lv_nmos w=3u   l=1u    ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xcpb   vdd   ibp   cap_cmim w=52u l=52u
xcnb   nref  vss   cap_cmim w=52u l=52u

* ------------------------------------------------------------------ pulse gating
xtie   high                 vdd vss sg13g2_tiehi
xtrkn  trkn  trk            vdd vss sg13g2_inv_1
xupg   upg   up  en         vdd vss sg13g2_and2_1
xdng   dng   dn  en         vdd vss sg13g2_and2_1

* The tracking dead zone is this delay less the PFD's own minimum pulse
* (290 to 550 ps), so both scale together over the corners.
xupd1  upd1  upg            vdd vss sg13g2_dlygate4sd3_1
xupd2  upd2  upd1           vdd vss sg13g2_dlygate4sd3_1
xupd3  upd3  upd2           vdd vss sg13g2_dlygate4sd3_1
xupd4  upd   upd3           vdd vss sg13g2_buf_1
xdnd1  dnd1  dng            vdd vss sg13g2_dlygate4sd3_1
xdnd2  dnd2  dnd1           vdd vss sg13g2_dlygate4sd3_1
xdnd3  dnd3  dnd2           vdd vss sg13g2_dlygate4sd3_1
xdnd4  dnd   dnd3           vdd vss sg13g2_buf_1

xuptr  uptn  upd trkn upg   vdd vss sg13g2_o21ai_1
xupsr  upsn  upg trkn       vdd vss sg13g2_nand2_2
xdntr  dntn  dnd trkn dng   vdd vss sg13g2_o21ai_1
xdntp  dnt   dntn           vdd vss sg13g2_inv_1
xdnsr  dnsn  dng trkn       vdd vss sg13g2_nand2_1
xdnsp  dns   dnsn           vdd vss sg13g2_inv_2

* ------------------------------------------------------------------ up pump
xpmt   upt   ibp   vdd   vdd sg13_lv_pmos w=12u l=0.5u  ng=2  m=5  ad=2.04p as=4.08p pd=12.68u ps=25.36u
xpst   vctrl uptn  upt   vdd sg13_lv_pmos w=12u l=0.13u ng=4  ad=2.04p as=2.04p pd=13.36u ps=13.36u
xpms   ups   ibp   vdd   vdd sg13_lv_pmos w=12u l=0.5u  ng=2  m=15 ad=2.04p as=4.08p pd=12.68u ps=25.36u
xpss   vctrl upsn  ups   vdd sg13_lv_pmos w=36u l=0.13u ng=12 ad=6.12p as=6.12p pd=40.08u ps=40.08u

* ------------------------------------------------------------------ down pump
xnmt   dnt0  nref  vss   vss sg13_lv_nmos w=3u  l=1u    ng=1  m=5  ad=1.02p as=1.02p pd=6.68u ps=6.68u
xnst   vctrl dnt   dnt0  vss sg13_lv_nmos w=4u  l=0.13u ng=2  ad=0.68p as=1.36p pd=4.68u ps=9.36u
xnms   dns0  nref  vss   vss sg13_lv_nmos w=3u  l=1u    ng=1  m=15 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xnss   vctrl dns   dns0  vss sg13_lv_nmos w=12u l=0.13u ng=4  ad=2.04p as=2.04p pd=13.36u ps=13.36u

* Padding on the down-pump drains matches the charge that the up-pump drains
* share into vctrl at turn-on, which centres the search-mode offset at 0.6 V.
xcdt   dnt0  vss   cap_cmim w=3.4u l=3.4u
xcds   dns0  vss   cap_cmim w=5.9u l=5.9u

* ------------------------------------------------------------------ activity flag
xfire  fire  uptn dntn         vdd vss sg13g2_nand2_1
xactc  actc  fire trk          vdd vss sg13g2_and2_1
xclrn  clrn  clr               vdd vss sg13g2_inv_1
xact   act   actn actc high clrn vdd vss sg13g2_dfrbp_1

.ends dzcp
