* ----------------------------------------------------------------------------
* bias.sp    Constant-gm reference and current mirrors
* ----------------------------------------------------------------------------

.subckt bias vdd vss pd vbn ibp_ss ibp_dz ibn_div ibn_buf

* ---------------------------------------------------------------- core
* The cascode on the degenerated side, biased from vbn, keeps its drain
* voltage off the supply. Without it gm times R of the core device moved
* by 14 % over the corners.
xmc1  vgn  vgn  vss  vss sg13_lv_nmos w=2u l=0.5u      ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmc2  dc2  vgn  vrs  vss sg13_lv_nmos w=2u l=0.5u m=4  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmk2  vbp  vbn  dc2  vss sg13_lv_nmos w=80u l=0.13u ng=8 ad=13.6p as=17p pd=82.7u ps=103u
xrc   vrs  vss  vss  rppd w=1u l=17u
xmp1  vgn  vbp  vdd  vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.4u
xmp2  vbp  vbp  vdd  vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.4u

* ---------------------------------------------------------------- start-up
xmsu1 vbp  st   vgn  vss sg13_lv_nmos w=2u l=0.13u   ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsu2 st   pd   vdd  vdd sg13_lv_pmos w=0.15u l=1u   ad=0.05p as=0.05p pd=0.98u ps=0.98u  $ weak pull-up
xmsu3 st   vgn  vss  vss sg13_lv_nmos w=1u l=0.5u     ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---------------------------------------------------------------- power down
xmpi  pdb  pd   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmni  pdb  pd   vss  vss sg13_lv_nmos w=0.5u l=0.13u  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmo1  vbp  pdb  vdd  vdd sg13_lv_pmos w=1u l=0.13u    ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmo2  vgn  pd   vss  vss sg13_lv_nmos w=1u l=0.13u    ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmo3  vgs  pd   vss  vss sg13_lv_nmos w=1u l=0.13u    ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmo4  st   pd   vss  vss sg13_lv_nmos w=0.5u l=0.13u  ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---------------------------------------------------------------- sourced outputs
xmod  ibn_div vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=10 ad=1.36p as=2.72p pd=8.68u ps=17.4u
xmob  ibn_buf vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=5  ad=1.36p as=2.72p pd=8.68u ps=17.4u
xmov  vbn     vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=5  ad=1.36p as=2.72p pd=8.68u ps=17.4u
xmdn  vbn     vbn vss vss sg13_lv_nmos w=2u l=0.13u   ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ---------------------------------------------------------------- sunk outputs
* Long devices copy the core current, because the core's own length gives
* too little output resistance over the 0.44 to 0.86 V the outputs see.
xmp3  vgs     vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2  ad=1.36p as=2.72p pd=8.68u ps=17.4u
xmn3  vgs     vgs vss vss sg13_lv_nmos w=2u l=2u      ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmos  ibp_ss  vgs vss vss sg13_lv_nmos w=2u l=2u      ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmoz  ibp_dz  vgs vss vss sg13_lv_nmos w=2u l=2u      ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends bias
