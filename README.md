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

Every figure below names the run that made it. Figures marked schematic come from transistor-level simulation of
the hand-written netlists with estimated wire loads (no layout is drawn yet); no figure here comes from the model,
which is not built yet.

The loop figures come from `signoff sim signoff/coatrap.toml loop --corner CORNER` (model/loop_bench.py through
model/pll.py loop) on this project's netlists with the ngspice on PATH, the one CI uses (schematic). The typ and slow
columns come from the deck with the amplitude detector placed and enabled, on a machine at a load of 10 to 11 on 8
cores; the fast column comes from the earlier deck without it, before the sampler's amplitude-referred far threshold was merged. The loop starts at least 20 ps and 100 ppm from lock on the
side opposite to the VCO's own settling drift, runs at least 500 ns and 1.5 times its measured settling time, and is
counted as locked only with act and far clear over the last 16 reference cycles.

| Figure | typ | slow | fast | Source |
|---|---|---|---|---|
| Locked | 1 | 1 | 1 | schematic |
| Start phase error (ps) | 66.0 | 74.5 | 60.1 | schematic |
| Start frequency error (ppm) | 133.3 | 137.1 | 165.5 | schematic |
| Phase-error span, last 16 reference cycles (ps) | 0.66 | 0.87 | 0.71 | schematic |
| Mean VCO period error, last 16 cycles (ppm) | 10.1 | 12.9 | 10.8 | schematic |
| Settling time, run length (ns) | 285, 490 | 405, 618 | 305, 494 | schematic |
| Model against transistors, largest error (% of start) | 5.1 | 4.3 | 11.5 | model and schematic |
| Supply power of the IP (mW) | 23.2 | 21.8 | 28.5 | schematic |
| Band code, vctrl preset (V) | 9, 0.573 | 5, 0.566 | 17, 0.529 | schematic |
| Bench CPU (minutes) | 47.9 | 58.1 | 36.0 | ngspice on PATH |

With the sampling path off (`make loop-control`, typ, same start) the loop reads unlocked: the phase error spans
8.6 ps over the last 16 cycles and the VCO runs 111 ppm fast. The loop bench is over its budget of 24 CPU-minutes a
corner (doc/failures/loop-cpu-budget.md), and the split run for corners over 30 is not built yet. The lock transients are in doc/plots/lock_typ.png, lock_slow.png and
lock_fast.png.

The sampling loop was first closed with behavioural stand-ins (benches/dev/loop_behavioural.sp, outside
sign-off), which locked from a 35.7 ps start to a span of 0.16 ps in 500 ns.

The VCO figures come from the VCO bench (`signoff sim signoff/coatrap.toml vco --corner CORNER`, benches/vco.sp
with its post script benches/vco_figures.py), with the real sspd, buf, div2 and bias as loads and vtrk at the DAC's
own levels.

| Figure | Limit | typ | slow | fast | Source |
|---|---|---|---|---|---|
| Lowest frequency, code 31 at 0.25 V, settled (GHz) | at most 6.24 | 6.045 | 5.957 | 6.186 | schematic |
| Highest frequency, code 0 at 0.95 V, settled (GHz) | at least 6.56 | 6.632 | 6.545 | 6.733 | schematic |
| Least overlap of adjacent codes (%) | at least 30 | 74.3 | 68.3 | 76.6 | schematic |
| Largest single DAC step at codes 0, 16, 31 (MHz) | at most 1 | 0.649, 0.706, 0.689 | 0.562, 0.595, 0.678 | 0.725, 0.680, 0.677 | schematic |
| Frequency step of one amplitude code (MHz) | at most 1 (plan) | 0.02 | 0.03 | 0.01 | schematic |
| Largest code step (MHz) | at most 27 at slow | 21.1 | 21.5 | 20.1 | schematic |
| Window thresholds vlo, vhi (V) | | 0.40, 0.80 | 0.38, 0.76 | 0.42, 0.84 | schematic |
| Kvco over the window, all codes (MHz/V) | 110 to 140 (plan) | 153 to 165 | 132 to 149 | 141 to 165 | schematic |
| Kvco at 0.25, 0.40, 0.80, 0.95 V, code 16 (MHz/V) | | 21, 81, 90, 27 | 48, 111, 50, 11 | -7, 42, 115, 74 | schematic |
| Least window-coverage ratio | at least 1.25 (plan) | 2.63 | 2.02 | 2.91 | schematic |
| Band table against its settled points, largest difference (MHz) | at most 3 (bench) | 1.25 | 2.72 | 2.58 | schematic |
| Differential amplitude, code 16 (V) | | 0.69 | 0.65 | 0.76 | schematic |
| VCO supply current (mA) | 4.2 (budget) | 7.39 | 7.71 | 8.61 | schematic |
| Bench CPU (minutes) | 4 (budget) | 22.8 | 25.2 | 22.6 | ngspice on PATH, shared machine |

The lowest and highest frequencies are read after 30 ns, when the varactor bias has settled, and the band table
reads within 1.25 to 2.72 MHz of such settled points (slow from the run before the low side came down to vlo from
above, doc/failures/vco-bench-window-settling.md). The bench takes 23 to 25 CPU-minutes a corner against its budget
of 4 (doc/failures/vco-bench-cpu-budget.md). Kvco is above the plan's 110 to 140 MHz/V over the window at typ and
fast, and the VCO draws 8.8 to 10.8 mW against its 5 mW share of the power budget; neither is a row of the
specification.

Rows of the specification that are not met, or whose bench, model, logic or layout is not built yet, are listed with
their reasons in signoff/pending, which CI prints.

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
