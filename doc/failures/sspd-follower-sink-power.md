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

## Sink drive from the opposite follower output

To keep the driven sinks off the tank, each sink gate was driven from the opposite follower output (fn for the fp sink) instead of the opposite tank side. The tank-side capacitance was read from the first harmonic of the current into tkp on a 4.7 ns deck that drives the sampler with 0.6 V peak differential through 50 Ω per side and holds the reference low (schematic, ngspice on PATH). It reads 25.47 fF at typ with the product's sampler, whose sinks sit at 40 times ibp on vbn, and 37.59 fF with the sinks driven from the tank. The same deck gives the follower swing, the peak of fp − fn, which tracks the held slope within 2 % at typ, slow_cold and fast_hot. The held slope and Kd·R figures below come from the shortened sampler testbench (schematic, ngspice on PATH).

| Attempt | Figure | Outcome |
|---|---|---|
| 22 um sinks on their 20 kΩ gate resistors, 4.0, 4.5 and 5.0 um MIM from the opposite follower, pump at 1.5 times | held slope at typ 4.37, 4.33 and 4.28 mV/ps against 6.51 with the tank drive | the MIM loads the follower it is driven from, and more MIM lowers the swing |
| 22 um sinks on their gate resistors, no drive | follower swing at typ 0.250 V against 0.398 with the tank drive | the drain swing reaches the isolated gate through Cgd and opposes the follower |
| 11 um sinks from a 0.5 um diode, 3.5, 4.5, 6 and 8 um MIM | follower swing at typ 0.321 to 0.335 V | saturates well below the tank drive's 0.398 V |
| drive from the opposite follower gate (gn for the fp sink), 3.5 um MIM, 22 um sinks | tank side 32.41 fF at typ | gn hangs on the tank through xcc, so 6.9 fF of the load comes back |
| 8 um sinks from a 0.364 um diode at ibp, 5 um MIM, pump at twice the diode | held slope 5.13, 4.44 and 5.60 mV/ps at typ, slow_cold and fast_hot, Kd·R 0.838 of typical at slow_cold and 1.085 at fast_hot, tank side 26.28 fF at typ | taken, with the sink junctions drawn for 8 um (figures below) |
| as above, with the sink diode fed from vdd through a 69 um rppd | follower swing at slow_cold 0.853 of typ, at fast_hot 1.04 | no better at slow_cold, less current at typ |
| as above with ibp, 4 and 6.5 um MIM | follower swing at slow_cold 0.857 and 0.864 of typ, at fast_hot 1.094 and 1.116 | the spread does not follow the drive |

The follower output lags the tank by about 20 ps, so a sink driven from it adds a negative conductance across the followers but little of the current that the follower load draws ahead of the swing, which the tank drive supplied. The follower swing then spreads with the sink current as a plain sink does, from 0.86 of typical at slow_cold to 1.11 at fast_hot, against 0.94 and 1.01 with the tank drive and 0.91 and 1.02 with the product's 40 times ibp sinks. The cross-coupled drive also shows each tank side 0.08 mS more negative conductance than the product's sampler at typ, about 3 % of the loss of the tank at a Q of 11.

The sampler of the last row, with the far copy's coupling capacitors brought from 5.22 to 4.9 um because the threshold had risen to 26.2 ps at typ, reads the figures below (full sampler testbench, schematic, ngspice on PATH). The runs at slow, fast, slow_bcs and fast_wcs, and the VCO, spur and model runs, still carried a spare ibp mirror and diode that were then dropped, which adds about 0.03 mW to their power and leaves the other figures as they are (typ, slow_cold and fast_hot were run again without them).

| Corner | Kd·R against typical | Far threshold, lag and lead (ps) | Power (mW) |
|---|---|---|---|
| typ | 1 | 24.31, −22.01 | 1.66 |
| slow | 1.018 | 20.52, −22.14 | 1.74 |
| fast | 1.068 | 25.88, −20.83 | 1.95 |
| slow_cold | 0.841 | 22.29, −21.70 | 1.20 |
| fast_hot | 1.075 | 23.86, −23.74 | 2.32 |
| slow_bcs | 0.929 | 23.53, −24.22 | 1.53 |
| fast_wcs | 1.065 | 23.45, −21.61 | 1.86 |

Kd·R misses its ±8 % share at slow_cold alone. The VCO bench at typ with this sampler (schematic, signoff's VCO bench, ngspice on PATH) reads 6.5644 GHz at the highest and 5.9927 GHz at the lowest end of its range, 8.5 and 9.4 MHz below the 6.5729 and 6.0021 GHz with the product's sampler, so the drive from the follower output still adds about 2 fF to each tank side (the deck above gave 0.8 fF at its 0.6 V amplitude, and the VCO runs at 0.69 V). That is a fifth of the tank drive's load but more than the 2 MHz the frequency range can spare, and the highest frequency at typ now clears its 6.56 GHz limit by 4.4 MHz.

The spur bench at typ with this sampler (schematic, signoff's spur bench, ngspice on PATH) reads −49.50 dBc at 45 % duty, almost all of it kickback, against −57.79 dBc with the product's sampler and −56.51 dBc with the sinks driven from the tank. The kickback is the part that grew, and the likely path is xck, which carries each sample step on one follower output to the other follower's sink. The row's −42 dBc limit is still met at typ. The model bench (schematic, ngspice on PATH) gives 4.21 to 4.89 MHz of bandwidth at typ and 3.40 to 4.21 MHz at slow, against 4.03 to 4.26 and 3.11 to 3.75 MHz with the product's sampler, with peaking at most 1.03 dB at both. This sampler was not taken into the product either, because of its tank load and the Kd·R miss at slow_cold.
