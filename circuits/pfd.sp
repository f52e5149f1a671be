* ----------------------------------------------------------------------------
* pfd.sp    Tri-state phase-frequency detector
* ----------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt pfd vdd vss ref fbk rst up dn

* ------------------------------------------------------------------ flip-flops
xtie   high                     vdd vss sg13g2_tiehi
xfup   up  upn  ref high rstn   vdd vss sg13g2_dfrbp_1
xfdn   dn  dnn  fbk high rstn   vdd vss sg13g2_dfrbp_1

* ------------------------------------------------------------------ reset path
* The flip-flop's reset-to-output delay alone gives a minimum pulse of 290 to
* 550 ps over the corners, so no delay cell follows the gate.
xclr   rstn  up dn rst          vdd vss sg13g2_a21oi_1

.ends pfd
