# Coatrap datasheet

Coatrap is a 6.4 GHz integer-N sub-sampling PLL in IHP SG13G2 (sg13_lv devices, 1.2 V ±5 %, 0 to 110 °C). The
reference is 200 MHz and N is 32. This edition covers the first transistor loop: every analog block exists as a
first-cut circuit, and the whole loop has been closed at the typical, slow and fast corners. The logic, the real-number models, the
noise budget and the sampler layout are not built yet. Every figure names its run and says whether it comes from
the schematic (hand-written netlists with estimated wire loads), the model or an extracted layout. No figure here
comes from the model or from a layout.

## 1 Operation

In lock the reference samples the differential tank voltage of the VCO directly. The sampled voltage drives a
transconductor for the high half of each reference period, and its current charges the loop filter, so the
divider is out of the phase path. The helper loop (two CML divide-by-2 stages, a TSPC divide-by-8, a tri-state PFD
and a dead-zone pump) sets the frequency during band search and stays connected in tracking mode, where only the
part of a PFD pulse beyond a dead zone of about ±590 ps (typical) drives current.

The loop parameters of the design are listed below.

| Quantity | Value |
|---|---|
| Reference, divide ratio | 200 MHz, 32 |
| Sampling-path gain Kd | 6 µA per rad of VCO phase (target) |
| Kvco over the window | 110 to 140 MHz/V (target) |
| Loop filter | R = 4.2 kΩ, C1 = 90 pF, C2 = 4 pF |
| Window for band search and drift tracking | vctrl 0.40 to 0.80 V |
| Hold range (code overlap) | vctrl 0.25 to 0.95 V |

## 2 Trap-tail oscillator

The reference design uses a shorted quarter-wave microstrip line as each tail current source ("Sub-1V Series-Tuned
Differential Colpitts VCO with Quarter-Wavelength Microstrip Line Current Sources", section III). At 6.4 GHz a
quarter wave is millimetres of line, too long for the die, so each tail here is a lumped trap that keeps the line's
properties where they matter. Coil L1 (2 nH) in parallel with a MIM capacitor Ct resonates at f0 (Ct is 290 fF, and the coils' oxide capacitance
of 10 fF per nH at each end makes up the planned 310 fF), which
gives a high impedance there. Coil L2 (0.67 nH, L1/3) in series resonates the remaining capacitance at 2f0, where
the tail is nearly a short, so second-harmonic device noise is shunted away from the tank. The tail is a dc short,
like the line. What changed against the line is bandwidth: the lumped trap is narrower, so its impedance at f0
falls faster with coil Q and MIM tolerance (530 to 970 Ω by hand calculation over Q 10 to 12 and ±10 % MIM).

Because the tail is a dc short, the core sources sit at ground and nothing in the core limits the amplitude. The
drains are therefore fed from a PMOS current source with a MIM bypass, which caps the mean current and sets the
amplitude through drain sag. The drain supply settles with a time constant of about 50 ns after start-up
(measured in a VCO start-up run at typ, schematic), so benches preset it.

## 3 Blocks and ports

The blocks are listed below with their ports. The bias input ibp was added to sspd and dzcp, because the bias
block's ibp_ss and ibp_dz outputs need a port to reach them.

| Block | Ports | Function |
|---|---|---|
| vco | vdd vss tkp tkn vctrl vtrk band4..band0 vbn | Trap-tail Colpitts core, 5-bit MIM bank, loop varactors, tracking pair |
| ampdet | vdd vss tkp tkn en ahi alo | Tank peak detectors compared with a bandgap-referred window, ahi above and alo below the target amplitude |
| sspd | vdd vss ref tkp tkn en vctrl far ibp | Isolation followers, sampler, constant-gm sampling pump, large-error latch |
| div2 | vdd vss inp inn outp outn ibn | CML divide-by-2, used twice |
| div8 | vdd vss inp inn fbk | CML-to-CMOS converter and TSPC divide-by-8 |
| pfd | vdd vss ref fbk rst up dn | Tri-state PFD of two sg13g2_dfrbp_1 |
| dzcp | vdd vss up dn en trk vctrl act clr ibp | Helper pump, search (400 µA) and tracking (100 µA, dead zone) modes, sticky act flag |
| lpf | vdd vss vctrl pre | Second-order filter with a two-node preset |
| vwin | vdd vss vctrl vlo vhi hi lo | Two comparators behind an isolating RC |
| dac | vdd vss d5..d0 vtrk vlo vhi | 6-bit rppd string DAC and window thresholds |
| bias | vdd vss pd vbn ibp_ss ibp_dz ibn_div ibn_buf | Constant-gm reference with start-up |
| buf | vdd vss inp inn outp outn ibn | CML output buffer |

## 4 Block characteristics

Each table below comes from the block's own testbench in benches/blocks/, run with benches/run_block.sh at each
corner on the schematic. The VCO figures come from the sign-off VCO bench.

### 4.1 Bias

The bias outputs were measured into their receiving diodes (benches/blocks/bias.sp).

| Figure | typ | slow | fast |
|---|---|---|---|
| ibn_div into two diodes (µA) | 196.8 | 226.4 | 215.8 |
| ibn_buf (µA) | 98.4 | 113.2 | 107.9 |
| ibp_ss, ibp_dz (µA) | 19.9 | 22.2 | 22.3 |
| vbn (V) | 0.693 | 0.741 | 0.659 |
| gm·R of the core device | 0.875 | 0.848 | 0.904 |
| Start-up from pd falling to 90 % of ibn_div (ns) | 135 | 178 | 100 |
| Power (mW) | 0.55 | 0.60 | 0.64 |

### 4.2 DAC and window comparators

The DAC string spans vss to vdd, so its outputs scale with the supply (benches/blocks/dac.sp, benches/blocks/vwin.sp).

| Figure | typ | slow | fast |
|---|---|---|---|
| vtrk at codes 0, 32, 63 (V) | 0.203, 0.598, 0.982 | 0.194, 0.568, 0.931 | 0.213, 0.629, 1.032 |
| Largest and smallest step (mV) | 12.66, 11.98 | 12.23, 11.40 | 13.47, 12.45 |
| vlo, vhi (V) | 0.400, 0.800 | 0.380, 0.760 | 0.420, 0.840 |
| Settling of a one-LSB step to 0.1 LSB (ns) | 205 | 302 | 139 |
| hi trip against vhi, rising and falling ramp (mV) | +2.1, -1.4 | +2.6, -1.8 | +1.9, -1.0 |
| lo trip against vlo (mV) | -2.4, +1.2 | -3.1, +1.3 | -2.0, +1.0 |
| Comparator response to a 30 mV step (ns) | 100 to 125 | 125 to 158 | 81 to 99 |

### 4.3 Dividers and output buffer

The dividers were driven by a 6.4 GHz sinusoid through 50 Ω and the buffer drove its modelled next stage
(benches/blocks/div2.sp, benches/blocks/divchain.sp, benches/blocks/buf.sp).

| Figure | typ | slow | fast |
|---|---|---|---|
| div2 input range, 0.3 V peak (GHz) | 1.2 to 10.4 | 1.2 to 7.6 | 1.2 to 11.6 |
| First and second div2 power (mW) | 2.61, 2.20 | 2.03, 1.74 | 3.11, 2.61 |
| Tank crossing to fbk edge delay (ps) | 657 | 856 | 525 |
| buf swing at the load, peak differential (mV) | 467 | 408 | 475 |
| buf power (mW) | 7.06 | 5.89 | 8.08 |
| buf duty cycle, no mismatch (%) | 49.97 | 49.95 | 49.98 |

### 4.4 PFD and helper pump

The PFD and pump were measured together (benches/blocks/pfd.sp, benches/blocks/dzcp.sp).

| Figure | typ | slow | fast |
|---|---|---|---|
| PFD minimum up and dn pulse (ps) | 390 | 549 | 289 |
| Search dead zone (ps) | under 5 | under 5 | under 5 |
| Search current up, dn at 0.6 V (µA) | 409, 422 | 406, 406 | 415, 441 |
| Tracking dead zone, positive and negative (ps) | 587, 602 | 974, 961 | 397, 448 |
| Tracking current (µA) | 105, 107 | 109, 109 | 108, 112 |
| Tracking mismatch at vctrl 0.25, 0.6, 0.95 V (%) | +7.2, -3.6, -11.6 | +10.3, -0.6, -11.8 | +5.8, -6.7, -14.7 |

### 4.5 Sampling path and loop filter

The sampler was driven by a 6.4 GHz sinusoid of 0.45 V peak per side and fed the loop filter with vctrl held at
0.6 V (benches/blocks/sspd.sp). The preset was run from 0 V and from vdd (benches/blocks/lpf_preset.sp).

| Figure | typ | slow | fast |
|---|---|---|---|
| Kd near lock (µA/rad) | 6.28 | 3.92 | 8.09 |
| Zero-current point against the track edge (ps) | +0.5 | +7.6 | -0.9 |
| sspd power (mW) | 1.20 | 0.99 | 1.55 |
| C1 residual after a 0.2 µs preset, from 0 V and from vdd (mV) | 0.07, 0.08 | 1.63, 1.78 | 0.0001, 0.0004 |
| Preset value (V) | 0.611 | 0.586 | 0.641 |

The pump runs while the reference is high, so Tp is half the reference period and Kd moves with the reference's
duty cycle (±10 % for 45 to 55 %). Kd still spreads from 0.62 to 1.29 of its typical value over the corners, which
is well outside the ±8 % share that the loop-gain window allows, so the bandwidth row is expected to need a second
pass on the sampler.

### 4.6 VCO

The VCO bench (benches/vco.sp, run by signoff at each corner) loads the VCO with the real sspd, buf, div2, bias and
DAC and sweeps every code at the hold-range ends and the window edges, Kvco points at code 16 and DAC codes. Its
figures are listed below.

| Figure | Limit | typ | slow | fast | Source |
|---|---|---|---|---|---|
| Lowest frequency, code 31 at 0.25 V (GHz) | at most 6.24 | 6.066 | 5.976 | 6.208 | schematic |
| Highest frequency, code 0 at 0.95 V (GHz) | at least 6.56 | 6.639 | 6.568 | 6.766 | schematic |
| Least overlap of adjacent codes (%) | at least 30 | 74.9 | 69.0 | 77.2 | schematic |
| Largest DAC step (MHz) | at most 1 | 0.863 | 0.698 | 0.884 | schematic |
| Largest code step (MHz) | at most 27 at slow | 20.2 | 22.8 | 20.2 | schematic |
| Kvco over the window, all codes (MHz/V) | 110 to 140 (plan) | 140 to 167 | 123 to 143 | 148 to 162 | schematic |
| Kvco at 0.25, 0.40, 0.80, 0.95 V, code 16 (MHz/V) | | 48, 116, 88, 20 | 66, 137, 42, 6 | 34, 77, 126, 66 | schematic |
| Least window-coverage ratio | at least 1.25 (plan) | 2.52 | 1.94 | 2.77 | schematic |
| Differential amplitude, code 16 (V) | | 0.62 | 0.57 | 0.73 | schematic |
| VCO supply current (mA) | 4.2 (budget) | 7.37 | 7.68 | 8.61 | schematic |
| Bench CPU (minutes) | | 38.6 | 39.1 | 40.2 | wall time of one ngspice process, CI |

Each point presets the VCO's drain supply from a settling table and is measured 4 to 6 ns after start-up. The
frequency still sits 1.7 to 6.6 MHz from its value after 190 ns (benches/blocks/vco_settle.sp at typ and slow).

## 5 Loop

The whole loop runs as one transistor deck (model/pll.py loop, run by signoff at each corner): every block of
circuits/ in circuits/coatrap.sp, the reference from a 50 Ω source with 30 ps edges, logic levels from kit tie
cells, the PFD reset from a kit buffer, and the output buffer into its modelled next stage. Before the loop
transient the bench measures the VCO in the same deck with both pumps off, picks the band code, presets vctrl and
C1 to the vctrl that gives 6.4 GHz once the VCO has settled, starts the divider chain at count 0, and places the
reference so that the VCO starts 40 ps from its first sampling instant and the feedback edge lies inside the
tracking dead zone. The helper runs in tracking mode, the sampling path and the amplitude detector are enabled, and
ahi and alo drive the logic's synchroniser inputs. The run uses trap integration with
steps of at most 3.125 ps (T/50) for 500 ns.

Lock is declared when, over the last 16 reference cycles, the reference-to-VCO phase error spans under 2 ps and the
mean VCO period is within 50 ppm of 156.25 ps. The results are listed below (schematic, first transistor loop).

| Figure | typ | slow | fast |
|---|---|---|---|
| Locked | 1 | 1 | 1 |
| Start phase error against the final phase (ps) | 35.4 | 43.2 | 41.0 |
| Phase-error span, last 16 cycles (ps) | 0.36 | 1.00 | 1.10 |
| Mean VCO period error (ppm) | 5.4 | -12.8 | 15.3 |
| Supply power (mW) | 22.1 | 20.4 | 27.4 |

The lock transient at typ is shown in doc/plots/lock_typ.png. The start error is measured against the mean phase
error of the last 16 cycles, which also holds the sampler's static offset (30 to 65 ps from the reference pin).

## 6 Verification status

The rows of the specification and their state are printed by `signoff run signoff/coatrap.toml`. Rows that are
not met, or whose bench is not built yet, are listed with their reasons in signoff/pending. The design review's
findings and the runs that cover them are in doc/design_review.rst, and each design failure met so far has a note
in doc/failures/.
