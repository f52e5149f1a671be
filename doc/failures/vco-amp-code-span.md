# vco: amp code step against the corner spread of the core current

The re-biased core sets its amplitude through its mean current, and its frequency rises with amplitude by about
50 MHz/V at typ and 70 MHz/V at fast (mid vctrl, band 16), mostly through the core's gate capacitance and the
varactors. One amp code may therefore move the amplitude by at most about 20 mV (3 %) at typ and 14 mV at fast. The
current that gives 0.6 V, however, differs about 1.5:1 between the slow corner at 110 °C and the fast corner at 0 °C,
because of coil Q (10 against 12) and the core's start-up current, and neither reference available to the VCO
follows that spread. At equal temperature the constant-gm current (vbn) is 0.80 of typical at slow and 1.25 at fast,
and it rises 1.56 times from 0 to 110 °C. A resistor current, (vdd − Vsg)/R on rppd, is flat in temperature (+4 %)
but 0.78 and 1.26 of typical at slow and fast.

The attempts below used the core testbench with stand-in loads and the bias block's vbn (band 16, schematic).

| Reference and code | Result |
|---|---|
| 4 µm PMOS units at 100 µA (first cut) | sources out of saturation above 3.6 mA at typ, slow did not start |
| 30 % constant-gm and 70 % resistor current, 16 fixed units | flat in temperature, but slow reached only 0.48 V at code 15 and fast gave 0.55 V at code 0 |
| constant-gm only, 22 fixed units of 1.5 vbn | 0.6 V at code 6.5 at typ, 11.5 at slow, below code 0 at fast (0.64 V at code 0) |
| constant-gm only, 17 fixed units of 1.67 vbn (kept) | 0.6 V at code 8 to 9 at typ, 13 at slow, 2 at fast |

In the kept design one code moves the amplitude by about 5.5 % at the calibrated code, which is 1.6 MHz at typ,
0.6 MHz at slow and 3.4 MHz at fast, against 1 MHz. Over 0 to 110 °C at typ the calibrated code runs from 10 or 11 to
4, which just keeps four codes of room at each end. The slow corner keeps only two codes of room above its code and the
fast corner two below. Meeting both would need less conversion of amplitude to frequency or a finer code than four
binary bits give.

## With the real readers and over temperature

In the VCO bench (real sspd, buf, ampdet, div2 and bias on the tank, schematic, ngspice on PATH) the calibrated
code is 9 at typ (0.586 V), 14 at slow (0.588 V) and 2 at fast (0.582 V). One code there moves the frequency by
2.81, 2.25 and 3.53 MHz, against 1 MHz. With the readers the frequency rises by 80 to 90 MHz per volt of
amplitude, where the stand-in loads gave 50 to 70.

The core testbench was then run at 0 and 110 °C at each process, supply and passive corner (band 16, vctrl 0.6 V,
schematic). The codes nearest 0.6 V and their amplitudes are listed below.

| Process, supply, passives | 0 °C | 110 °C |
|---|---|---|
| tt, 1.2 V, typ | code 10, 0.587 V | code 4, 0.601 V |
| ss, 1.14 V, wcs | code 15, 0.418 V | code 13, 0.589 V |
| ff, 1.26 V, bcs | code 1, 0.582 V | code 0, 0.730 V |

The slow process at 0 °C reaches only 0.418 V at code 15, and the fast process at 110 °C gives 0.730 V at code 0,
so neither keeps the amplitude within 8 % through the ramp. At equal temperature the slow and fast processes lie
16 to 20 codes apart (by the slope of about 0.03 to 0.04 V a code), and each process needs about 6 codes over 0 to
110 °C, more than the 16 codes hold. A reference that follows the tank's loss over process and temperature, or a
finer and longer code, is needed.
