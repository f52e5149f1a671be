# Coatrap

Coatrap is a 6.4 GHz integer-N sub-sampling PLL IP in IHP SG13G2 (sg13_lv devices, 1.2 V ±5 %, 0 to 110 °C). It
multiplies a 200 MHz reference by 32 to clock the PHY of a wide stacked-memory interface. In lock the reference
samples the VCO directly, so the divider is out of the phase path. A frequency-locked helper loop sets the frequency
at start-up and stays connected, silent inside a wide dead zone.

The oscillator is a series-tuned differential Colpitts VCO whose tails are lumped stand-ins for shorted quarter-wave
lines (the trap tail): a coil in parallel with a MIM capacitor, resonant at f0, in series with a second coil that
resonates the rest at 2f0. The tail is a dc short, a high impedance at f0 and nearly a short at 2f0, so
second-harmonic device noise is shunted away from the tank.

## 1 Block diagram

The blocks and their connections are shown below. Every analog block is one hand-written SPICE subcircuit in
circuits/, and circuits/coatrap.sp connects them.

```
             band4..0, amp3..0   d5..d0
                    |               |
                    v               v
 vctrl +-------->+------+  vtrk  +-----+  vlo, vhi  +------+
       |         | vco  |<-------| dac |----------->| vwin |--> hi, lo
       |         +------+        +-----+            +------+
       |          tkp/tkn  ---------+-------------+----------------------------+
       |            |               |             |                            |
       |            v               v             v                            v
       |        +------+        +------+      +------+       +------+     +--------+
       |        | buf  |        | sspd |<-ref | div2 |------>| div2 |     | ampdet |--> ahi, alo
       |        +------+        +------+      +------+       +------+     +--------+
       |         outp/outn        |  far                         |            ^ amp_en
       |                          | pump                         v
       |        +------+          |           +------+       +------+
       +--------| lpf  |<---------+-----------| dzcp |<------| pfd  |<-- ref
                +------+     vctrl            +------+ up/dn +------+
                   ^ pre                       act ^            ^  fbk
                                                                |
                                                            +------+
                                                            | div8 |<-- div2
                                                            +------+
   bias: vbn (vco), ibp_ss (sspd), ibp_dz (dzcp), ibn_div (div2 x2), ibn_buf (buf)
```

## 2 Results

The figures below come from one run of .ci/run on a clean clone (`signoff run signoff/coatrap.toml`, build folder
build/signoff/coatrap/, ngspice on PATH). Figures marked schematic come from transistor-level simulation of the
hand-written netlists with estimated wire loads, and figures marked model come from the real-number model whose
parameters the same bench fitted from schematic block runs at that corner. No layout is drawn yet.

The rows of the specification are listed below per corner.

| Row | Limit | typ | slow | fast | Source |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | at most 6.24 | 6.018 | no value | 6.155 | schematic |
| Highest frequency (GHz) | at least 6.56 | 6.594 | no value | 6.691 | schematic |
| Least overlap of adjacent codes (%) | at least 30 | 73.1 | no value | 76.6 | schematic |
| Largest DAC step (MHz) | at most 1 | 0.680 | no value | 0.699 | schematic |
| Lock time (µs) | at most 20 | 8.92 | 12.92 | 12.92 | model |
| Bandwidth, lock point and window edges (MHz) | 3 to 6 | 4.03 to 4.26 | 3.11 to 3.75 | 4.19 to 5.49 | model |
| Peaking (dB) | at most 1.5 | 1.06 | 1.09 | 1.20 | model |
| Ramp slips | 0 | 191 | 183 | 175 | model |
| Ramp loss-of-lock flags | 0 | 1 | 1 | 1 | model |
| Ramp peak phase (ps) | at most 20 | 90.7 | 121.3 | 124.2 | model |
| Reference spur (dBc) | at most -42 | -57.8 | -56.4 | -57.9 | schematic |
| Locked, typical corner | 1 | 1 | | | schematic |
| Locked at every corner | 1 | 1 | no value | 1 | schematic |
| Start phase error (ps) | at least 20 | 66.3 | no value | 60.3 | schematic |
| Start frequency error (ppm) | at least 100 | 147.3 | no value | 148.6 | schematic |
| Model against transistors (% of start) | at most 20 | 5.7 | no value | 7.4 | model and schematic |
| Supply power of the IP (mW) | at most 35 | 23.2 | | | schematic |

At slow the VCO bench fails its own bound on how far its band table may read from the settled points (5.40 MHz at
code 31 and 0.25 V against 3 MHz) since the loop varactor was split into three slices, so its four rows give no value
there; a separate run of the same bench read 6.5088 GHz settled at code 0 and 0.95 V, short of the 6.56 GHz row. The
ramp rows miss because the VCO drifts 48 to 85 MHz over 0 to 110 °C at its lock code, more than the DAC can follow.
Every row not met, and every part not built yet, is listed with its reason in signoff/pending, which CI prints.

The loop bench (model/loop_bench.py through model/pll.py loop) starts the whole transistor deck at least 20 ps and
100 ppm from lock on the side opposite to the VCO's own settling drift, runs at least 500 ns and 1.5 times its
measured settling time, and counts it as locked only with act and far clear over the last 16 reference cycles. At typ
it settled in 475 ns and ran 722.5 ns, ending with a phase-error span of 0.73 ps, and at fast 480 ns, 730 ns and
0.56 ps. At slow the loop had not met the
lock test at 489 ns (span 2.21 ps), the model comparison then failed, and the bench gave no value
(doc/failures/loop-slow-varactor-split.md). With the sampling path off (`make loop-control`, typ, run outside CI on
the deck before the varactor split) the loop reads unlocked, with an 8.6 ps span and the VCO 111 ppm fast.

The VCO figures below come from the VCO bench (benches/vco.sp with its post script benches/vco_figures.py), with the
real sspd, buf, div2 and bias as loads and vtrk at the DAC's own levels, the amplitude code held at 8.

| Figure | typ | fast | Source |
|---|---|---|---|
| Window thresholds vlo, vhi (V) | 0.40, 0.80 | 0.42, 0.84 | schematic |
| Kvco over the window, all codes (MHz/V) | 111 to 127 | 104 to 130 | schematic |
| Kvco at 0.25, 0.40, 0.80, 0.95 V, code 16 (MHz/V) | 105, 106, 113, 52 | 89, 102, 120, 96 | schematic |
| Largest code step (MHz) | 20.9 | 19.5 | schematic |
| Least window-coverage ratio | 2.07 | 2.34 | schematic |
| DAC step at codes 0, 16, 31 (MHz) | 0.680, 0.660, 0.666 | 0.699, 0.637, 0.676 | schematic |
| Frequency step of one amplitude code (MHz) | 0.04 | 0.05 | schematic |
| Differential amplitude, code 16 (V) | 0.67 | 0.76 | schematic |
| VCO supply current (mA) | 7.39 | 8.61 | schematic |

The amplitude step reads only noise, because amp3..amp0 do not reach the core current yet. A re-biased core with
the 4-bit current code and a larger bank was measured on the core testbench and is described with its figures in
doc/failures/vco-core-rebias.md; it enters the product once the benches calibrate the amplitude at their corner.

The CPU of each bench in this run is listed in the datasheet, section 8, with its budget.

## 3 Commands

| Command | What it does |
|---|---|
| `make` | Runs the whole transistor loop at the typical corner through `signoff sim`, prints its figures and writes the lock transient plot to doc/plots/lock_typ.png |
| `make test` | The test command: unit tests (pytest), the loop-filter preset check at the slow corner (bound 5 mV after 0.2 µs), and `signoff run` whole on each configuration in signoff/ |
| `make vco CORNER=slow` | The VCO bench at one corner |
| `make blocks CORNER=typ` | Every block testbench in benches/blocks/ at one corner (development, outside sign-off) |

CI (.ci/run) installs the Python packages, runs `make test`, prints signoff/pending and prints the CPU minutes that
each bench run reported.

## 4 Tools

The project needs these tools:

| Tool | Use |
|---|---|
| signoff | The project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending |
| ngspice 45 | Every simulation, with the kit's OSDI models (PSP 103, R3 CMC) |
| IHP SG13G2 PDK | Device models and standard cells under $PDK_ROOT/ihp-sg13g2 |
| Python 3.11 | model/pll.py and the measurement scripts, with numpy, scipy, matplotlib and pytest (installed by .ci/run) |

## 5 Files

| Folder | Contents |
|---|---|
| circuits/ | One subcircuit a block, the coil pi model and the top level |
| benches/ | The VCO bench deck and its figure script, block testbenches (benches/blocks/), the behavioural development deck (benches/dev/) |
| model/ | model/pll.py (command benches), the phase-error and lock measurement, the raw-file reader, the divider presets |
| signoff/ | The sign-off configuration, the copy of the specification's limits, and the list of open items |
| doc/ | Datasheet, design review table, design-failure notes and plots |
| tests/ | Unit tests of the measurement code |
