# vco: Kvco flatness over the vctrl window

The single loop varactor biased at 0.85 vdd gave a Kvco peaked near the middle of the window. Stepped through vctrl at code 12 (VCO with bias and DAC, readers as capacitance, settled bias, 50 steps a cycle, frequency from 64 zero crossings, schematic), it read 190 MHz/V at 0.53 V against 121 and 94 MHz/V at the window edges at typ, and 173 against 130 and 70 MHz/V at slow. The lowest Kvco in the window was 0.49 of the highest at typ and 0.41 at slow. The model bench at typ read 129 MHz/V at the lock point and 81 and 86 MHz/V at the edges, with bandwidth from 3.15 to 5.16 MHz.

The varactor is now split in slices whose gates are biased at stepped fractions of vdd. The attempts are listed below with the lowest over the highest Kvco in the window (vdd/3 to 2vdd/3, from a spline through the stepped points) and the frequency at vctrl = 0.6 V at code 12, against 6.394 GHz (typ) and 6.320 GHz (slow) before.

| Attempt | Slices (bias, varactor width, coupling capacitor side) | typ | slow | f at 0.6 V, typ |
|---|---|---|---|---|
| A | 0.55 vdd 4.8 µm 10.14 µm, 0.85 vdd 1 µm 7.2 µm, vdd 4.8 µm 10.14 µm | 0.78 | not run | 6.349 GHz |
| B | 0.55 vdd 4.2 µm 9.49 µm, 0.85 vdd 1.8 µm 7.9 µm, vdd 5.6 µm 4.6 µm | 0.71 | 0.77 | 6.366 GHz |
| C | as B with the middle slice at 2.9 µm and 9.1 µm | 0.77 | 0.76 | 6.356 GHz |
| D | as C with the middle bias at 0.9 vdd, low 4 µm 9.26 µm, top 5 µm 4.35 µm | 0.76 | 0.80 | 6.355 GHz |
| E | low 4.4 µm 9.71 µm, middle 3.2 µm 9.33 µm, top 4.75 µm 4.24 µm | 0.79 | 0.79 | 6.352 GHz |
| F | as E with the top slice at 4 µm and 3.9 µm | 0.84 | 0.77 | 6.358 GHz |

In A the low slice's step fell near vctrl = 0.25 V and the top slice, with its large coupling capacitor, peaked at 0.70 V (measured with the gates of the low or the top slice grounded in turn). The steps move by about 0.83 V of vctrl per volt of gate bias, so a slice biased at vdd peaks at 0.70 to 0.73 V at typ and 0.65 to 0.68 V at slow, and Kvco falls beyond it toward the window's top edge. A smaller coupling capacitor on the top slice narrows its step but moved its peak by only 25 mV. The top edge therefore limits the flatness at slow, where the steps sit about 30 mV lower against the window than at typ. The three coupling capacitors also add about 35 MHz of fixed capacitance at code 12.

F is the one built. In the model bench it meets bandwidth and peaking at typ and slow, but reads 6.03 MHz at vhi at fast against at most 6, where the fitted Kvco reaches 133 MHz/V at band 16 and Kd is 8.2 µA/rad. With the top slice cut to 3.7 µm and a 3.75 µm coupling capacitor (attempt G) the fast vhi point fell to 128 MHz/V and 5.88 MHz, but at slow the fitted Kd fell from 6.0 to 4.8 µA/rad with the amplitude and Tp unchanged, and bandwidth at vhi fell to 2.74 MHz with Kvco at 85 MHz/V. G was dropped, and the slow Kd spread between two nearly equal VCOs points at the sampler fit rather than at the varactor.
