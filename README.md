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
| Lowest frequency (GHz) | at most 6.24 | 6.002 | 5.921 | 6.138 | schematic |
| Highest frequency (GHz) | at least 6.56 | 6.573 | 6.490 | 6.668 | schematic |
| Least overlap of adjacent codes (%) | at least 30 | 73.3 | 67.2 | 76.9 | schematic |
| Largest DAC step (MHz) | at most 1 | 0.695 | 0.674 | 0.693 | schematic |
| Lock time (µs) | at most 20 | 8.92 | 12.92 | 12.92 | model |
| Bandwidth, lock point and window edges (MHz) | 3 to 6 | 4.03 to 4.26 | 3.11 to 3.75 | 4.19 to 5.49 | model |
| Peaking (dB) | at most 1.5 | 1.06 | 1.09 | 1.20 | model |
| Ramp slips | 0 | 191 | 183 | 175 | model |
| Ramp loss-of-lock flags | 0 | 1 | 1 | 1 | model |
| Ramp peak phase (ps) | at most 20 | 90.7 | 121.3 | 124.2 | model |
| Reference spur (dBc) | at most -42 | -57.8 | -56.3 | -57.9 | schematic |
| Locked, typical corner | 1 | 1 | | | schematic |
| Locked at every corner | 1 | 1 | 1 | 1 | schematic |
| Start phase error (ps) | at least 20 | 42.0 | 55.2 | 45.5 | schematic, settling run |
| Start frequency error (ppm) | at least 100 | 153.9 | 115.6 | 149.5 | schematic |
| Model against transistors (% of start) | at most 20 | 7.7 | 13.7 | 5.1 | model and schematic, settling run |
| Supply power of the IP (mW) | at most 35 | 23.2 | | | schematic |

The highest frequency misses at slow: placing ampdet on the tank lowered the settled ends of the range by 16 to 23
MHz. The ramp rows miss because the VCO drifts 48 to 85 MHz over 0 to 110 °C at its lock code, more than the DAC can
follow. Every row not met, and every part not built yet, is listed with its reason in signoff/pending, which CI
prints.

The loop bench (model/loop_bench.py through model/pll.py loop) starts at least 20 ps and 100 ppm from lock on the
side opposite to the VCO's own settling drift. Its settling run keeps the sampler, filter, pumps, PFD, window
comparators, DAC and bias as transistors and replaces the VCO, buffer, ampdet and dividers with an oscillator and
divider fitted at that corner; it runs at least 500 ns and 1.5 times its settling time. The whole transistor deck
then runs from the settling run's end state for at least 20 reference cycles, and the loop counts as locked only
when both runs pass the lock test, with act and far clear over the last 16 reference cycles. The settling runs
settled in 415, 425 and 400 ns at typ, slow and fast, and the transistor runs ended with phase-error spans of 1.68,
1.96 and 1.44 ps. With the sampling path off (`make loop-control`, typ, run outside CI on the same commit) the loop
reads unlocked, with spans of 11.6 ps in the settling run and 10.6 ps in the transistor run and the VCO 154 ppm off.

The VCO figures below come from the VCO bench (benches/vco.sp with benches/vco_light.py and its post script
benches/vco_figures.py). Its two ends of the range run with the real sspd, buf, ampdet, div2 and bias as loads, and
the band table, Kvco and DAC steps run on the VCO alone with the loads' measured admittance, checked against points
settled with the real loads. The amplitude code is held at 8.

| Figure | typ | slow | fast | Source |
|---|---|---|---|---|
| Window thresholds vlo, vhi (V) | 0.40, 0.80 | 0.38, 0.76 | 0.42, 0.84 | schematic |
| Kvco over the window, all codes (MHz/V) | 109 to 126 | 86 to 112 | 102 to 128 | schematic |
| Kvco at 0.25, 0.40, 0.80, 0.95 V, code 16 (MHz/V) | 106, 105, 112, 51 | 105, 103, 75, 23 | 87, 102, 121, 94 | schematic |
| Largest code step (MHz) | 20.7 | 20.8 | 19.2 | schematic |
| Least window-coverage ratio | 2.07 | 1.68 | 2.33 | schematic |
| DAC step at codes 0, 16, 31 (MHz) | 0.670, 0.695, 0.682 | 0.535, 0.594, 0.674 | 0.661, 0.678, 0.693 | schematic |
| Frequency step of one amplitude code (MHz) | 0.004 | 0.01 | 0.04 | schematic |
| Differential amplitude, code 16 (V) | 0.67 | 0.63 | 0.75 | schematic |
| VCO supply current (mA) | 7.38 | 7.70 | 8.61 | schematic |

These figures predate the re-biased core, on which amp3..amp0 set the core current and the VCO bench calibrates
the amp code at its corner. The figures of the re-biased core, from single-corner runs of the VCO bench, are in the
datasheet, section 6.6.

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
