# sspd: follower sinks over the power share at fast_hot

The isolation followers sank 40 times ibp from a plain mirror of vbn. The constant-gm bias gives ibp of 10.8 uA at slow_cold and 27.5 uA at fast_hot (operating point in the sampler testbench, schematic), so the two sinks drew 0.86 mA at slow_cold and 2.2 mA at fast_hot, and the block drew 3.41 mW at fast_hot against its 2.5 mW share. A sink that follows ibp cannot meet both ends, because slow_cold needs the current to slew and fast_hot has 2.5 times as much.

The attempts below were run on a shortened copy of the sampler testbench (the gain and threshold walks only, same figures), schematic, ngspice on PATH.

| Attempt | slow_cold held slope (mV/ps) | fast_hot power (mW) | Outcome |
|---|---|---|---|
| 40 times ibp, as before | 4.81 | 3.41 | over the share |
| 24 times ibp, sinks 24 um | 4.12 | 2.50 | slewed at slow_cold |
| 24 times ibp, sinks kept at 40 um, replica narrowed to 0.5 um to lift the follower output | 3.67 | 2.56 | the wider sink's junction cost more than the lift gained |
| 24 times ibp, sink gates driven from the opposite tank side through 3 um MIM | 5.83 | 2.48 | Kd R 0.929 of typical at slow_cold, no power margin |
| as above with 4.5 um MIM | 7.17 | | held slope up by three quarters, too much gain to trim |
| 22 times ibp, 3.5 um MIM | 6.29 | 2.37 | kept |

With the driven sinks the block draws 1.61 mW at typ, 1.64 at slow, 1.90 at fast, 1.13 at slow_cold, 2.35 at fast_hot, 1.42 at slow_bcs and 1.85 at fast_wcs (full sampler testbench, schematic, ngspice on PATH), inside the 2.5 mW share everywhere.

The operating point at slow_cold showed the 40 um sink only 0.1 V above its saturation voltage, but lifting the follower output did not help, so the loss was slewing and not headroom. Driving the sink gate from the opposite tank side makes the sink pull harder on the falling half of its follower, and the standing current can then be low. The driven sink adds its own gain to the follower, which raised the held slope by about a quarter at every corner, so the pump copies were brought from 2 to 1.5 times the diode current to hold Kd near its nominal 6 uA/rad. Copies of 1.6 um in 0.4 um fingers were tried first and lowered Gm R at slow_bcs by a further 1.7 %, because their fingers are narrower than the diode's 0.5 um. The copies now keep the diode's finger width. A 48 um follower, to raise its gm at the same current, gave Kd R of 0.887 of typical at slow_bcs against 0.888 with 32 um and lowered the held slope at typ by 4 %, so it was not kept. Each sink gate adds about 12 fF to the tank side it is driven from (18 fF of MIM in series with the sink's gate), which against the 822 fF that each side of the 1.505 nH tank holds at 6.4 GHz lowers the VCO frequency by about 0.7 %, some 45 MHz, by hand calculation. The VCO bench has not been run with this sampler, and its highest frequency reads 6.573 GHz at typ against at least 6.56 and already misses at slow, so 45 MHz more tank load would take the typ row out of its limit too.

The driven sinks were therefore not taken into the product, and the sampler stays at 40 times ibp with its power and far-threshold misses listed. With them the spur bench read -56.51, -54.98 and -57.09 dBc and the model bench 3.81 to 4.24, 4.11 to 4.96 and 3.72 to 5.08 MHz of bandwidth at typ, slow and fast (schematic, ngspice on PATH), and Kd R read 0.931 to 1.041 of typical over the corners and crossings except 0.888 at slow_bcs. The far copy's coupling capacitors at 5.22 um placed both sides of the threshold inside 20 to 26 ps at every corner and crossing with this circuit. The next step is to take the sink drive from the opposite follower output instead of the tank.
