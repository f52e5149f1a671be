* ----------------------------------------------------------------------------
* coil.sp    Pi model of an on-chip coil
* ----------------------------------------------------------------------------

* Series resistance gives the corner's coil_q at 6.4 GHz. Oxide capacitance is
* taken as 10 fF per nH at each end.
.subckt coil p n sub l=1n
lcoil   p     mid   {l}
rcoil   mid   n     {2*3.14159265*6.4e9*l/coil_q}
coxp    p     sub   {l*1e-5}
coxn    n     sub   {l*1e-5}
.ends coil
