# sspd: half-width pair moved Gm R with temperature

The pair was halved to 12 um by 0.26 um (the threshold copy to 6 um), xrdeg was lengthened to 121 um and the diodes narrowed to 0.66 um, so the hold node lost about 17 fF of gate and the degeneration loop gain rose. With xrdeg at 103.5 um, typ and slow_bcs gave Kd R of 0.936 at slow_bcs against 0.891 before (sampler testbench, schematic), with Gm R within 0.5 % of typical there and Kd at 7.0 uA/rad. At 121 um the seven corners gave Kd R of 0.938 to 1.097 of typical, because Gm R rose by 13 % at both 110 C corners (slow and fast_hot), and the far threshold moved out to 18.2 ps at slow and 27.6 ps at fast. The narrower pair runs at a higher current density, where its gm no longer swamps the tail and diode output conductances that grow with temperature. The full-width pair was restored. A pair biased at the density of the constant-gm core, so that gm times xrdeg is held by the reference, is the next step.
