# vco: top of the bank short at the slow corner

With the settled oscillator the VCO bench gave 6.520 GHz as the highest frequency at the slow corner (limit at least 6.56 GHz), while the fast corner reached down to 6.167 GHz (limit at most 6.24 GHz). The start-up figures had read high because the tank then sat below its settled common mode with a larger swing. The tank coil was cut from 1.53 nH to 1.505 nH, which moves every code up by about 0.7 % and gives 6.567 GHz at the slow corner.
