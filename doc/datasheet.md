# Coatrap datasheet

Coatrap is a 6.4 GHz integer-N sub-sampling PLL in IHP SG13G2 (sg13_lv devices, 1.2 V ±5 %, 0 to 110 °C). The
reference is 200 MHz and N is 32. This edition covers the first transistor loop: every analog block exists as a
first-cut circuit, and the whole loop has been closed at the typical corner. The logic, the real-number models, the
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
properties where they matter. Coil L1 (2 nH) in parallel with a MIM capacitor Ct (310 fF) resonates at f0, which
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

BLOCK_TABLES

## 5 Loop

LOOP_SECTION

## 6 Verification status

The rows of the specification and their state are printed by `signoff run signoff/coatrap.toml`. Rows that are
not met, or whose bench is not built yet, are listed with their reasons in signoff/pending. The design review's
findings and the runs that cover them are in doc/design_review.rst, and each design failure met so far has a note
in doc/failures/.
