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

The figures below come from one run of .ci/run on a clean clone at commit a34a87c (`signoff run
signoff/coatrap.toml`, build folder build/signoff/coatrap/, ngspice on PATH). That run ended SIGNOFF FAIL only on a
planted bank-capacitor fault that stopped the VCO bench at slow; the fault has since been taken out and is listed.
The rows of the VCO bench, the settled DAC-step bench, the model bench and the ramp bench come instead from
single-corner `signoff sim signoff/coatrap.toml BENCH --corner CORNER` runs on the present circuit, with its two
tracking varactor slices. Figures marked schematic come from transistor-level simulation of the
hand-written netlists with estimated wire loads, and figures marked model come from the real-number model whose
parameters the same bench fitted from schematic block runs at that corner. No layout is drawn yet.

The rows of the specification are listed below per corner.

| Row | Limit | typ | slow | fast | Source |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | at most 6.24 | 6.033 | 5.961 | 6.130 | schematic |
| Highest frequency (GHz) | at least 6.56 | 6.628 | 6.583 | 6.705 | schematic |
| Least overlap of adjacent codes (%) | at least 30 | 69.0 | 62.5 | 73.4 | schematic |
| Largest DAC step, VCO bench (MHz) | at most 1 | 0.755 | 0.884 | 0.785 | schematic |
| Largest settled DAC step at the lock point (MHz) | at most 1 | 0.685 | 0.676 | 0.746 | schematic |
| Lock time (µs) | at most 20 | 11.72 | 12.02 | 6.32 | model |
| Bandwidth, lock point and window edges (MHz) | 3 to 6 | 3.82 to 4.75 | 3.36 to 3.85 | 4.18 to 5.80 | model |
| Peaking (dB) | at most 1.5 | 1.09 | 1.04 | 1.21 | model |
| Ramp slips | 0 | 0 | no figure | no figure | model |
| Ramp loss-of-lock flags | 0 | 0 | no figure | no figure | model |
| Ramp peak phase (ps) | at most 20 | 21.7 | no figure | no figure | model |
| Reference spur (dBc) | at most -42 | -73.9 | -62.5 | -68.7 | schematic |
| Locked, typical corner | 1 | 1 | | | schematic |
| Locked at every corner | 1 | 1 | 1 | 1 | schematic |
| Start phase error (ps) | at least 20 | 43.5 | 43.1 | 41.0 | schematic, settling run |
| Start frequency error (ppm) | at least 100 | 144.0 | 152.9 | 154.2 | schematic |
| Model against transistors (% of start) | at most 20 | 5.9 | 1.8 | 4.2 | model and schematic, settling run |
| Supply power of the IP (mW) | at most 35 | 19.6 | | | schematic |

Both ends of the range hold at typ, slow and fast with the re-biased VCO core, and the highest frequency fails at
slow_cold. The core's amp3..amp0 set its current, and each bench calibrates the amp code at its corner. The ramp rows miss: at typ the fitted model holds lock without a
slip or a flag, but each amp step moves the VCO by about 1.6 MHz and the peak phase reaches 21.7 ps; at slow and fast
the ramp bench stops, because no amp code brings the tank into the amplitude detector's window at 0 °C (slow, 0.467
V at code 15) or at 110 °C (fast, 0.642 V at code 0) in CI's run on the present circuit. Every row not met, and every part not built yet, is listed with
its reason in signoff/pending, which CI prints.

The loop bench (model/loop_bench.py through model/pll.py loop) starts at least 20 ps and 100 ppm from lock on the
side opposite to the VCO's own settling drift. Its settling run keeps the sampler, filter, pumps, PFD, window
comparators, DAC and bias as transistors and replaces the VCO, buffer, ampdet and dividers with an oscillator and
divider fitted at that corner; it runs at least 500 ns and 1.5 times its settling time. The whole transistor deck
then runs from the settling run's end state for at least 20 reference cycles, and the loop counts as locked only
when both runs pass the lock test, with act and far clear over the last 16 reference cycles. In CI's run the settling
runs settled in 370, 225 and 475 ns at typ, slow and fast, and the transistor runs ended with phase-error spans of
1.59, 1.95 and 1.31 ps (schematic, tracking-slice VCO, settling run at T/16). With the sampling path off (`make loop-control`, typ, outside CI, at commit a4a4757) the loop reads unlocked: from
64.5 ps and 144.0 ppm, the settling run ends with a 10.8 ps span and the VCO 144 ppm off, and the transistor run with a
6.7 ps span and 90 ppm off.

The VCO figures below come from the VCO bench (benches/vco.sp with benches/vco_light.py and its post script
benches/vco_figures.py) at each corner. The bench first calibrates the amp code at band 16 and mid-window with the
real loads. Its two ends of the range run with the real sspd, buf, ampdet, div2 and bias as loads, and the band
table, Kvco and DAC steps run on the VCO alone with the loads' measured admittance, checked against points settled
with the real loads.

| Figure | typ | slow | fast | Source |
|---|---|---|---|---|
| Calibrated amp code | 9 | 14 | 2 | schematic |
| Differential amplitude at that code, code 16 (V) | 0.591 | 0.591 | 0.588 | schematic |
| Frequency step of one amp code (MHz) | 2.77 | 2.21 | 3.26 | schematic |
| VCO supply current (mA) | 4.80 | 5.97 | 4.16 | schematic |
| Window thresholds vlo, vhi (V) | 0.40, 0.80 | 0.38, 0.76 | 0.42, 0.84 | schematic |
| Kvco over the window, all codes (MHz/V) | 112 to 130 | 93 to 150 | 114 to 133 | schematic |
| Kvco at 0.25, 0.40, 0.80, 0.95 V, code 16 (MHz/V) | 113, 103, 128, 62 | 107, 102, 78, 32 | 118, 117, 151, 127 | schematic |
| Largest code step (MHz) | 25.6 | 25.5 | 24.8 | schematic |
| Least window-coverage ratio | 1.66 | 1.42 | 1.84 | schematic |
| DAC step at codes 0, 16, 31 (MHz) | 0.755, 0.659, 0.624 | 0.884, 0.576, 0.830 | 0.785, 0.730, 0.709 | schematic |

The settled DAC-step bench (benches/dac_step.py) reads single DAC steps at the lock code, the calibrated amp code
and the lock point, each level held until the tracking slices have settled; the datasheet, section 6.6, gives its
steps. One amp code moves the frequency by more than the architecture's 1 MHz, and the 4-bit code cannot hold 0.6 V over
0 to 110 °C at the slow process when cold or at the fast process when hot; both are listed.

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
