# Coatrap datasheet

Coatrap is a 6.4 GHz integer-N sub-sampling PLL in IHP SG13G2 (sg13_lv devices, 1.2 V ±5 %, 0 to 110 °C). The
reference is 200 MHz and N is 32. This edition covers the first transistor loop: every analog block exists as a
first-cut circuit, and the whole loop has been closed at the typical, slow and fast corners. The logic exists as
RTL with its own testbench around the real-number models. The noise budget, the logic's flow and the sampler layout
are not built yet. Every figure names its run and says whether it comes from the schematic (hand-written netlists
with estimated wire loads), the model or an extracted layout. Apart from the logic testbench counts in section 9, no
figure here comes from the model or from a layout.

## 1 Operation

In lock the reference samples the differential tank voltage of the VCO directly. The sampled voltage drives a
transconductor for the high half of each reference period, and its current charges the loop filter, so the
divider is out of the phase path. The helper loop (two CML divide-by-2 stages, a TSPC divide-by-8, a tri-state PFD
and a dead-zone pump) sets the frequency during band search and stays connected in tracking mode, where only the
part of a PFD pulse beyond a dead zone of about ±590 ps (typical) drives current.

The logic runs at 100 MHz, the reference divided by 2. It starts the bias, searches the capacitor bank, calibrates
the tank amplitude, hands over to the sampling path, detects lock and loss of lock, relocks, and tracks temperature
drift with the DAC and the amplitude code while in lock. Its registers are given in section 4 and its sequences in
section 5.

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

Because the tail is a dc short, the core sources sit at ground and nothing in the core itself limits the amplitude.
The drains are fed from a PMOS current source with a MIM bypass, and the tank coil is centre-tapped to the same
node, so the pair is diode-connected at dc. The gate bias settles where the mean core current equals the source's,
and the amplitude follows that current. With the gates centred on the drain level, the core stays in saturation
until a gate swings one threshold (about 0.4 V) above it, which the 0.6 V peak differential target (0.3 V a side)
never reaches. The source is 17 fixed units plus the 4-bit code amp3..amp0 (weights 8, 4, 2, 1), each unit 1.73
times the bias block's constant-gm current. The tap follows the drain node within a few nanoseconds, so a start
from a kick near the target amplitude settles within about 5 ns.

## 3 Blocks and ports

The blocks are listed below with their ports. The bias input ibp was added to sspd and dzcp, because the bias
block's ibp_ss and ibp_dz outputs need a port to reach them.

| Block | Ports | Function |
|---|---|---|
| vco | vdd vss tkp tkn vctrl vtrk band4..band0 amp3..amp0 vbn | Trap-tail Colpitts core, 5-bit MIM bank, loop varactors, two tracking varactor slices, 4-bit amplitude code |
| ampdet | vdd vss tkp tkn en ahi alo | Tank peak detectors compared with a bandgap-referred window, ahi above and alo below the target amplitude. en gates the comparators and outputs, and the reference runs whenever vdd is up (section 6.7) |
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
| coatrap_ctrl | clk rst_n paddr[2:0] psel penable pwrite pwdata[15:0] prdata[15:0] hi lo far act ahi alo band[4:0] dac[5:0] amp[3:0] ss_en fll_en trk pre pfd_rst clr pd det_en lock | Logic at 100 MHz: sequencer, register block, lock detection, drift and amplitude tracking |

The logic's band, dac and amp outputs drive band4..band0, d5..d0 and amp3..amp0, pfd_rst drives the PFD's rst and
det_en drives the ampdet's en (amp_en at the top level). The VCO's amp3..amp0 do not yet scale its core current,
so amplitude calibration and tracking are exercised only by the logic testbench for now.

## 4 Registers

The register block is read and written over an APB-style bus in the 100 MHz logic clock domain, with a 3-bit
address (paddr[2:0]), 16-bit write and read data (pwdata, prdata) and the strobes psel, penable and pwrite. A write
takes effect at the clock edge where psel, penable and pwrite are all high. The bus has no wait state and no error
response, and prdata follows paddr without a strobe. Bits that are not listed read 0 and ignore writes.

The register map is listed below.

| Address | Register | Reset | Access |
|---|---|---|---|
| 0 | CTRL | 0x0000 | R/W |
| 1 | STATUS | 0x0000 | RO, except lol (W1C) |
| 2 | BAND | 0x0010 | R/W while manual is high, RO otherwise |
| 3 | DAC | 0x0020 | R/W while manual is high, RO otherwise |
| 4 | AMP | 0x0008 | R/W while manual is high, RO otherwise |
| 5 | LOLCNT | 0x0000 | RO, cleared by any write to it |
| 6, 7 | (none) | 0x0000 | RO |

The fields of each register are listed below.

| Register | Bits | Field | Access | Reset | Function |
|---|---|---|---|---|---|
| CTRL | 0 | en | R/W | 0 | Starts the start-up sequence when set (section 5.2). While low, the logic is idle with the bias powered down |
| CTRL | 1 | manual | R/W | 0 | Hands the codes to software without changing them (section 5.5). Clearing it restarts start-up |
| CTRL | 2 | relock_en | R/W | 0 | Lets a loss of lock start the relock sequence (section 5.4). While low, the loop stays in tracking mode |
| STATUS | 0 | lock | RO | 0 | Lock declared, the same as the lock output |
| STATUS | 1 | cal_fail | RO | 0 | The last band search found no code with vctrl inside the window |
| STATUS | 2 | amp_fail | RO | 0 | The last amplitude calibration found no code with the amplitude between the ahi and alo thresholds |
| STATUS | 3 | dac_end | RO | 0 | Drift tracking has reached an end of the DAC scale |
| STATUS | 4 | lol | W1C | 0 | Sticky loss of lock. Writing 1 clears it, and a loss of lock at the same clock edge leaves it set |
| STATUS | 11:8 | state | RO | 0 | Sequencer state (section 5.1) |
| BAND | 4:0 | band | R/W in manual, RO otherwise | 16 | Live band code. Code 0 gives the highest frequency |
| DAC | 5:0 | dac | R/W in manual, RO otherwise | 32 | Live tracking DAC code. A higher code raises vtrk and the frequency |
| AMP | 3:0 | amp | R/W in manual, RO otherwise | 8 | Live amplitude code. The logic steps it up for a larger tank amplitude |
| LOLCNT | 7:0 | count | RO, cleared by any write | 0 | Losses of lock from the locked state, saturating at 255. A loss of lock at the edge of a clearing write leaves 1 |

BAND, DAC and AMP are the live codes themselves and drive the code outputs directly. While
manual is low the sequencer moves them and writes to them are ignored, so a read returns the code in use and
setting manual changes no code. While manual is high a write drives the code from the clock edge of the write, and
the sequencer leaves the codes alone. cal_fail, amp_fail and dac_end are cleared when start-up begins, while lol and
LOLCNT are cleared only by a write or by reset.

## 5 Sequences

### 5.1 Clock, reset and states

The logic runs on a 100 MHz clock, the reference divided by 2, so one clock cycle is 10 ns or two reference cycles.
Every duration in this section is the count of clock cycles that the logic uses. hi, lo, far, act, ahi and alo are
asynchronous to the clock and pass two-flop synchronisers, so every decision sees them two clocks late. The
controls to the analog blocks (pd, fll_en, ss_en, trk, pre, the PFD's rst, clr and the ampdet enable) and the lock
output are registered, so each changes one clock after the state that sets it.

rst_n clears the logic at once and is released through a two-flop synchroniser, so the logic leaves reset at the
second clock edge after rst_n rises. Out of reset the codes are band 16, DAC 32 and amp 8, pd and the PFD reset are
high, every other control is low, and the registers hold their reset values. The logic then waits in IDLE until en
is set.

The states of the sequencer, as read in STATUS[11:8], are listed below with the controls that each one drives.

| State | pd | fll_en | ss_en, trk | pre | PFD rst | ampdet en | Duration (clocks) |
|---|---|---|---|---|---|---|---|
| 0 IDLE | 1 | 0 | 0 | 0 | 1 | 0 | until en is set |
| 1 START | 0 | 0 | 0 | 1 | 1 | 0 | 100 |
| 2 BAND | 0 | 1 | 0 | first 20 clocks of each trial | first 20 clocks of each trial | 0 | 200 a trial |
| 3 AMP | 0 | 1 | 0 | 0 | 0 | 1 | 30 a trial |
| 4 HANDOVER | 0 | 1 | 1 | 0 | 0 | 1 | 100 |
| 5 CLEAR | 0 | 1 | 1 | 0 | 0 | 1 | 6, with clr high for the first 2 |
| 6 LOCK_WAIT | 0 | 1 | 1 | 0 | 0 | 1 | until 128 clean clocks |
| 7 LOCKED | 0 | 1 | 1 | 0 | 0 | 1 | until a loss of lock, lock high |
| 8 RELOCK | 0 | 1 | 0 | 0 | 0 | 1 | 180 |
| 9 FAIL | 0 | 1 | 0 | 0 | 0 | 0 | until en is cleared or manual is set |

### 5.2 Start-up

Setting en starts the sequence at the next clock edge. The codes return to band 16, DAC 32 and amp 8 (unless manual
is high), and cal_fail, amp_fail and dac_end are cleared. START then lasts 100 clocks (1 µs), in which the bias
starts (pd low) and the VCO starts at band 16, with the helper off, the PFD held in reset and the filter preset
(pre high).

Band search follows with the helper in search mode (fll_en high, trk low) and the DAC at mid-scale. It is a binary
search over band[4:0] that starts at code 16. Each trial presets the filter and holds the PFD in reset for 20 clocks
(0.2 µs), lets the helper settle for 180 clocks (1.8 µs) and then reads the window comparators, 200 clocks in all.
A trial that sets neither hi nor lo ends the search at its code. lo (vctrl below the window, so the VCO is fast)
keeps the bit under trial, hi clears it, and the next lower bit is set for the next trial. If vctrl still lies
outside the window after the trial of bit 0, one extra trial is made at the neighbouring code, one code lower on hi
and one higher on lo. When that trial also ends outside the window, or the neighbour does not exist (code 0 with hi,
code 31 with lo), cal_fail is set (section 5.6). Band search therefore takes one to six trials.

Amplitude calibration then runs at the code that band search found, with the helper still in search mode and ampdet
enabled. It is a binary search over amp[3:0] that starts at code 8, with trials of 30 clocks (0.3 µs). The first
reading comes 28 clocks after the ampdet enable rises, and the detector's outputs are valid within 0.1 µs of its
enable because its reference keeps running while en is low (section 6.7). A trial that
sets neither ahi nor alo ends the calibration at its code. alo (amplitude too small) keeps the bit under trial, ahi
clears it, and the next lower bit is set for the next trial. If the trial of bit 0 ends with ahi, the code with bit
0 cleared is tried as a fifth trial. When the trial of bit 0 ends with alo, or the fifth trial also ends outside the
window, amp_fail is set and the code last tried is kept. The sequence goes on to the handover in either case.

At the handover ss_en and trk rise together, so the sampling path drives the filter and the helper changes to its
tracking mode with the wide dead zone. After 100 clocks (1 µs) of sampling-path settling, clr is asserted for 2
clocks to clear the act flag, and the logic waits 4 more clocks while act and far pass the synchronisers. Lock
detection then declares lock after 128 consecutive clocks (1.28 µs) with neither far nor act. A single far starts
the count again, while act or four consecutive far are a loss of lock (section 5.4).

The time from the clock edge that writes en to the rising edge of lock is listed below, for a lock detection that
no far or act interrupts.

| Step | Clocks | Time (µs) |
|---|---|---|
| Bias and VCO start (START) | 100 | 1.00 |
| Band search, 1 to 6 trials of 200 clocks | 200 to 1200 | 2.00 to 12.00 |
| Amplitude calibration, 1 to 5 trials of 30 clocks | 30 to 150 | 0.30 to 1.50 |
| Sampling-path settling (HANDOVER) | 100 | 1.00 |
| act clear and synchronisers (CLEAR) | 6 | 0.06 |
| Lock detection | 128 | 1.28 |
| Register stages between the steps | 7 | 0.07 |
| Total | 571 to 1691 | 5.71 to 16.91 |

The longest sequence lies 3.09 µs inside the specification's 20 µs for lock from cold start. Clearing en in any
state returns the logic to IDLE at the next clock edge, with pd high and both pumps and the sampling path off. The
codes and flags then keep their values until the next start.

### 5.3 Tracking in lock

Drift and amplitude tracking run in LOCKED while manual is low. A timer gives a step point every 400 clocks (4 µs),
counted from the clock at which lock is declared and restarted each time LOCKED is entered. At each step point the
DAC steps up by one code if hi is set, because a higher vtrk raises the frequency and so brings vctrl back down, and
down by one code if lo is set. At the same step point the amp code steps up by one if alo is set and down by one if
ahi is set. No code moves while lock is being detected or during a relock.

Neither code steps past the end of its scale (DAC 0 and 63, amp 0 and 15). dac_end is set by the step that takes
the DAC to 0 or 63 and by every later step point that asks to go beyond it, so it marks a part whose drift has used
the whole tracking range. It stays set until start-up begins or a relock starts band search again, and it starts no
action of its own. The amp code has no such flag.

### 5.4 Loss of lock and relock

Lock detection runs in LOCK_WAIT and LOCKED. Loss of lock is detected on act at a single clock, or on far at four
consecutive clocks. The sampler latches far once a reference cycle, so four clocks span eight reference cycles.
With the synchronisers included, the logic acts at the third clock edge after act rises and at the sixth clock edge
after far rises and stays high. A loss of lock from LOCKED drops lock one clock later, sets lol and adds one to
LOLCNT. A loss during LOCK_WAIT takes the same path without setting lol or counting.

With relock_en high and manual low the logic enters RELOCK, where ss_en and trk fall and the helper settles in
search mode for 180 clocks (1.8 µs) at the codes in use. If vctrl then lies inside the window, the logic hands over
again as at start-up (100 clocks of settling, clr and 128 clocks of lock detection), and lock returns 416 clocks
(4.16 µs) after the loss of lock was detected. Otherwise band search starts again from code 16 with the DAC back at
mid-scale and dac_end cleared, and amplitude calibration and the handover follow as at start-up.

With relock_en low, or with manual high, a loss of lock leaves the loop in tracking mode at the same codes. clr is
asserted again and lock detection restarts, so lock can return 136 clocks (1.36 µs) after the loss. If the helper
keeps driving tracking current, act returns and the logic repeats the clear and the lock detection until it stops.
Because relock_en resets low, it must be set together with en for a relock to run.

### 5.5 Manual mode

Setting manual hands the codes to software without changing them, because BAND, DAC and AMP already hold the live
codes. A locked loop stays locked in tracking mode with lock detection running, and drift and amplitude tracking
stop at once. Writes to BAND, DAC and AMP then drive the codes from the clock edge of the write, and the loop
follows them. A loss of lock sets lol, counts in LOLCNT, clears act and waits for lock again (section 5.4), with no
relock and no band search.

Set during start-up, manual shortens the sequence to a handover at the codes in the registers. In START the handover
follows the 1 µs of bias and VCO start, so setting en with manual already high locks at the codes that software has
written, with no band search and no amplitude calibration. In BAND, AMP, RELOCK and FAIL the handover starts at the
next clock, and a search or calibration that is stopped this way leaves the code under trial.

Clearing manual restarts start-up at the next clock edge (section 5.2). The codes return to band 16, DAC 32 and
amp 8 at that edge, lock falls, and the loop searches and calibrates again. Leaving manual is therefore a frequency
step followed by a full start-up of 5.71 to 16.91 µs, while entering it moves no code.

### 5.6 Failure flags

cal_fail is set when band search ends with vctrl outside the window, for example with a reference outside the bank
range. The logic then waits in FAIL with the loop left on the helper in search mode at the code last tried, the
sampling path and ampdet off and lock low. Amplitude calibration does not run. FAIL is left by clearing and setting
en, which repeats start-up, or by setting manual, which hands over at the codes in the registers. A band search
started by a relock that fails ends in FAIL in the same way.

amp_fail is set when amplitude calibration ends with no code between the ahi and alo thresholds. The sequence still
hands over and locks, at the code last tried. Amplitude tracking then steps the code toward the window, which leaves
it at an end of the scale or moves it between the two codes on either side of the window every 4 µs. Each
calibration writes amp_fail again, so a relock that calibrates again can clear it.

## 6 Block characteristics

Each table below comes from the block's own testbench in benches/blocks/, run with benches/run_block.sh at each
corner on the schematic. The VCO figures come from the sign-off VCO bench.

### 6.1 Bias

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

### 6.2 DAC and window comparators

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

### 6.3 Dividers and output buffer

The dividers were driven by a 6.4 GHz sinusoid through 50 Ω and the buffer drove its modelled next stage
(benches/blocks/div2.sp, benches/blocks/divchain.sp, benches/blocks/buf.sp).

| Figure | typ | slow | fast |
|---|---|---|---|
| div2 input range, 0.3 V peak (GHz) | 0.8 to 10.4 | 0.8 to 8.4 | 0.8 to 11.6 |
| First and second div2 power (mW) | 2.49, 2.18 | 1.92, 1.71 | 3.01, 2.61 |
| Tank crossing to fbk edge delay (ps) | 668 | 868 | 535 |
| buf swing at the load, peak differential (mV) | 467 | 408 | 475 |
| buf power (mW) | 7.06 | 5.89 | 8.08 |
| buf duty cycle, no mismatch (%) | 49.97 | 49.95 | 49.98 |

### 6.4 PFD and helper pump

The PFD and pump were measured together (benches/blocks/pfd.sp, benches/blocks/dzcp.sp).

| Figure | typ | slow | fast |
|---|---|---|---|
| PFD minimum up and dn pulse (ps) | 390 | 549 | 289 |
| Search dead zone (ps) | under 5 | under 5 | under 5 |
| Search current up, dn at 0.6 V (µA) | 409, 422 | 406, 406 | 415, 441 |
| Tracking dead zone, positive and negative (ps) | 587, 602 | 974, 961 | 397, 448 |
| Tracking current (µA) | 105, 107 | 109, 109 | 108, 112 |
| Tracking mismatch at vctrl 0.25, 0.6, 0.95 V (%) | +7.2, -3.6, -11.6 | +10.3, -0.6, -11.8 | +5.8, -6.7, -14.7 |

### 6.5 Sampling path and loop filter

The sampler testbench (benches/blocks/sspd.sp) drives the tank pins with 0.6 V peak differential through 50 Ω a
side and holds the filter node at 0.6 V. The figures below come from `benches/run_block.sh
benches/blocks/sspd.sp CORNER` on the schematic with the ngspice on PATH. The preset was run from 0 V and from vdd
(benches/blocks/lpf_preset.sp).

| Figure | typ | slow | fast |
|---|---|---|---|
| Kd near lock (µA/rad) | 5.66 | 4.77 | 6.63 |
| Kd·R (mV/rad) | 23.77 | 22.36 | 25.02 |
| Gm·R | 0.366 | 0.346 | 0.381 |
| Held slope (mV/ps) | 5.18 | 5.12 | 5.28 |
| Zero-current point against the track edge (ps) | −23.4 | −29.5 | −18.5 |
| far threshold, lag and lead (ps) | 22.63, −21.83 | 20.58, −23.76 | 24.50, −20.11 |
| sspd power (mW) | 2.24 | 2.31 | 2.70 |
| C1 residual after a 0.2 µs preset, from 0 V and from vdd (mV) | 0.009, 0.008 | 0.35, 0.29 | under 0.0001, under 0.0001 |
| Preset value (V) | 0.611 | 0.586 | 0.641 |

The pump runs while the reference is high, so Tp is half the reference period and Kd moves with the reference's
duty cycle (±10 % for 45 to 55 %). The same testbench at the four crossings of section 6.8 gives Kd·R of 0.890
(slow_cold), 0.944 (fast_hot), 0.874 (slow_bcs) and 1.031 (fast_wcs) of typical, so slow_cold and slow_bcs lie
outside the ±8 % share of the loop-gain window, and far thresholds between 20.26 and 25.74 ps.

far compares the held error with the threshold in voltage. One NMOS pair reads the transconductor's sources,
which follow the held error, and a matched pair reads the threshold copy's sources, which follow a step of a fixed
fraction of the follower amplitude. Their drain halves sum on four rppd loads that two StrongARM latches judge two
delay cells after the pump window opens, and far is latched once a reference cycle. The window is therefore
centred on zero held error, while the loop locks at the pump's zero-charge point, and the two differ by the
sampling path's static offset. The far bench (benches/far.sp) reads far's edges against the zero-charge point over
ten mismatch samples at typ, with the tank driven through 100 Ω a side with 28 fF loads and vctrl held at vdd/2.
Its figures are listed below (signoff sim far, schematic, ngspice on PATH), where 48 ps means that far stayed clear
out to the bench's reach.

| Sample | far at the lock point | Lag edge (ps) | Lead edge (ps) | Zero-charge point against the nominal one (ps) |
|---|---|---|---|---|
| 1 | 0 | 28.90 | 11.60 | −2.15 |
| 2 | 0 | 21.30 | 26.70 | −3.27 |
| 3 | 0 | 17.50 | 36.50 | +11.25 |
| 4 | 0 | 21.56 | 15.94 | −0.38 |
| 5 | 0 | 29.94 | 48 | −9.26 |
| 6 | 0 | 30.36 | 34.14 | −2.85 |
| 7 | 0 | 21.72 | 20.28 | +3.44 |
| 8 | 0 | 14.46 | 36.54 | +12.09 |
| 9 | 0 | 14.58 | 34.92 | +10.79 |
| 10 | 0 | 24.59 | 30.91 | −0.03 |
| no mismatch | 0 | 23.10 | 21.90 | +0.05 |

far stays clear at the lock point on every sample, but only samples 2 and 7 keep both edges between 16 and
30 ps, and sample 5 never sets far on the lead side. The lag and lead edges move in opposite directions with the
distance between the zero-charge point and the held error's zero, which the pump copies, diodes and bleeds set
(about 10 ps on samples 3, 8 and 9). far's own pairs and latches move the sum of the two edges, which ranges from
37.5 to 64.5 ps on every sample but 5 against 45.0 ps without mismatch. The far_lag and far_lead rows stay
listed in signoff/pending.

### 6.6 VCO

The VCO bench (benches/vco.sp, run by signoff at each corner) loads the VCO with the real sspd, buf, div2, ampdet
(enabled) and bias. vtrk comes from the DAC's own output level at each code, read from operating points of the real
DAC, and the window thresholds vlo and vhi come from the DAC's string at that corner (0.40 and 0.80 V at typ, 0.38
and 0.76 V at slow, 0.42 and 0.84 V at fast). A current through the tank coil at the operating point starts the tank at
its zero crossing, near 0.6 V peak differential.

The bench first calibrates the amp code at band 16, vctrl 0.6 V and the mid DAC code, with the real readers. It
runs code 8 for 8 ns, then the code that a slope of 35 mV a code predicts for 0.6 V, and keeps the code where the
secant through the two amplitudes reaches 0.6 V, rounded. Each amplitude is half the peak-to-peak swing over the
last 2 ns of its run.
ampdet stays on the tank as a load, but its peak holders settle far slower than these runs, so its outputs are not
read. Every later run uses that code, and the post script fails the bench if a reading ran at another code. The
amplitude figure below is the mid point's reading at the calibrated code.

The two ends of the hold range (code 0 at 0.95 V and code 31 at 0.25 V) run with the real readers, are read from
20 ns and give the lowest and highest frequencies. Their settled windows also give the readers' admittance at the
fundamental on each tank node. The rest of the bench runs on the VCO alone in the same ngspice process, with that
admittance (the mean of the two ends) in place of the readers, which runs about six times faster. Every band code
runs twice from its own operating point, once from 0.95 V down to vhi and once from 0.25 V up to vlo, because a step
across the varactor's steep region leaves its bias about 40 mV off for tens of nanoseconds, and the low side passes
50 mV above vlo and comes down to it. Each code is kicked to start near its own amplitude, from the previous code's
start and reading. Each point is read over 6 VCO cycles, 2.5 ns after the start on the high side, 5 ns after it on
the low side, and 1 ns after each step. The mid code at vlo and vhi is also read from 20 ns. The band table must lie
within 3 MHz of all four settled points. DAC steps are single steps from DAC codes 18, 22, 34, 42 and 48, over the
steep ranges of both tracking slices, read as A, B, A so that drift cancels, at bank codes 0, 16 and 31. Each DAC
level is held 5 ns, so the slices' gate nodes have settled before it is read. The amplitude
code is stepped by one each way around its calibrated value at code 16. A reading below 0.3 V peak differential, or
whose amplitude grows by more than 2 % or decays by more than 5 % across it, fails the bench. The figures are listed
below.

| Figure | Limit | typ | slow | fast | Source |
|---|---|---|---|---|---|
| Lowest frequency, code 31 at 0.25 V, settled (GHz) | at most 6.24 | 6.033 | 5.961 | 6.130 | schematic |
| Highest frequency, code 0 at 0.95 V, settled (GHz) | at least 6.56 | 6.628 | 6.583 | 6.705 | schematic |
| Least overlap of adjacent codes (%) | at least 30 | 69.0 | 62.5 | 73.4 | schematic |
| Largest single DAC step at codes 0, 16, 31 (MHz) | at most 1 | 0.755, 0.659, 0.624 | 0.884, 0.576, 0.830 | 0.785, 0.730, 0.709 | schematic |
| Calibrated amp code | | 9 | 14 | 2 | schematic |
| Differential amplitude at the calibrated code, code 16 (V) | 0.6 ±8 % | 0.591 | 0.591 | 0.588 | schematic |
| Frequency step of one amplitude code (MHz) | at most 1 (plan) | 2.77 | 2.21 | 3.26 | schematic |
| Largest code step (MHz) | at most 27 at slow | 25.6 | 25.5 | 24.8 | schematic |
| Window thresholds vlo, vhi (V) | | 0.40, 0.80 | 0.38, 0.76 | 0.42, 0.84 | schematic |
| Kvco over the window, all codes (MHz/V) | 110 to 140 (plan) | 112 to 130 | 93 to 150 | 114 to 133 | schematic |
| Kvco at 0.25, 0.40, 0.80, 0.95 V, code 16 (MHz/V) | | 113, 103, 128, 62 | 107, 102, 78, 32 | 118, 117, 151, 127 | schematic |
| Least window-coverage ratio | at least 1.25 (plan) | 1.66 | 1.42 | 1.84 | schematic |
| Band table against its settled points, largest difference (MHz) | at most 3 (bench) | 1.04 | 0.96 | 0.93 | schematic |
| VCO supply current (mA) | 4.2 (budget) | 4.80 | 5.97 | 4.16 | schematic |
| Bench CPU (minutes) | 4 (budget) | 21.9 | 22.0 | 22.3 | signoff sim, shared cores |

The figures come from single-corner `signoff sim signoff/coatrap.toml vco --corner CORNER` runs on the present
circuit (schematic, ngspice on PATH). Those runs shared the machine's eight cores with six to seven other runs, so
their CPU reads higher than a CI run's; CI's last figures, before the tracking slices and the 5 ns DAC holds, were 7.81,
7.91 and 7.81 CPU-minutes. Both range rows hold at typ, slow and fast with at least 23 MHz of margin, and the highest
frequency fails at slow_cold. One amp code moves the frequency by 2.2 to 3.3 MHz, and
over 0 to 110 °C the 4-bit code cannot hold 0.6 V at the slow process when cold or at the fast process when hot
(doc/failures/vco-amp-code-span.md). At band 16, vctrl 0.6 V and the mid DAC code, with the bench's calibration
repeated at 0 and 110 °C and the real readers, the VCO drifts 22.8 MHz from 0 to 110 °C at typ (codes 12 to 5),
29.7 MHz at slow and 32.4 MHz at fast, where the last two include the amplitude left off its target at one end
(doc/failures/model-ramp-vco-drift.md). The Kvco walk reads each level
going up and coming down, and each level's mean is used. The band table's settling is described in
doc/failures/vco-bench-window-settling.md.

The settled DAC-step bench (benches/dac_step.py, run by signoff at each corner) reads single DAC steps where drift
tracking uses them. It loads the VCO with every tank reader of the top level (sspd clocked by the reference, buf,
div2, ampdet enabled, bias and the loop filter), finds the band code for 6.4 GHz from scans at codes 0, 16 and 31,
calibrates the amp code there the way the model bench does, and finds the lock point from three points across the
window. vtrk takes the DAC's own output levels from operating points of the DAC. The slices' gate nodes settle
through their 20 kΩ bias resistors with a time constant of about 1 ns, and each level is held 5 ns before its 5 ns
window. Each step is read as A, B, A so that drift cancels. The steps start at codes 18, 22, 34, 38, 42 and 48, over the steepest codes of both slices at the three
corners and the middle of the scale. The figures are listed below.

| Figure | Limit | typ | slow | fast | Source |
|---|---|---|---|---|---|
| Lock band code, amp code, vctrl at lock (V) | | 10, 8, 0.655 | 6, 12, 0.575 | 15, 2, 0.632 | schematic |
| Steps from codes 18, 22, 34, 38, 42, 48 (MHz) | | 0.535, 0.675, 0.676, 0.677, 0.685, 0.671 | 0.472, 0.595, 0.676, 0.638, 0.618, 0.574 | 0.553, 0.719, 0.603, 0.597, 0.689, 0.746 | schematic |
| Largest settled DAC step (MHz) | at most 1 | 0.685 | 0.676 | 0.746 | schematic |
| Bench CPU (minutes) | | 27.4 | 28.6 | 29.7 | signoff sim, shared cores |

The figures come from single-corner `signoff sim signoff/coatrap.toml dacstep --corner CORNER` runs on the present
circuit (schematic, ngspice on PATH). On the circuit before the tracking slices, with one tracking pair on the
middle loop slice's gate node, the same bench at fast read 1.115 MHz from code 34 to 35 (lock band 15, amp code 2,
vctrl 0.683 V). The two slices, biased at vdd and 0.7 vdd, spread the tracking capacitance over the whole scale, so
no code carries the whole step. In the model bench the fitted DAC gain at the lock code is 0.689, 0.714 and 0.641
MHz a code at typ, slow and fast (section 7). The ramp bench at typ (`signoff sim signoff/coatrap.toml ramp --corner
typ`, model) reads 0 slips, 0 loss-of-lock flags and 21.66 ps of peak phase, and its up ramp from vlo takes the DAC
from code 32 to code 1. The fault and its attempts are described in doc/failures/vco-dac-step-settled.md.

The start-up testbench (benches/blocks/vco_startup.sp) starts the VCO with the same loads from a 1 mV kick at the
slow corner and reads the growth rate of the tank between 2 and 10 mV peak differential. Its figures at codes 24 to
31 are listed below.

| Code | 24 | 25 | 26 | 27 | 28 | 29 | 30 | 31 |
|---|---|---|---|---|---|---|---|---|
| Growth rate (1/ns) | 0.368 | 0.342 | 0.309 | 0.290 | 0.258 | 0.233 | 0.199 | 0.203 |
| Time from the kick to 10 mV (ns) | 6.8 | 7.3 | 8.0 | 8.5 | 9.7 | 10.6 | 12.2 | 12.6 |

The bench took 7.81 to 7.91 CPU-minutes a corner in CI, against a budget of 4.
The two calibration runs take about 0.7 CPU-minutes and the two ends with the real readers about 1.9, and the VCO
alone runs about 740 ns of transient at about 940 steps a CPU-second, of which the band table takes about 550 ns. The DAC
levels come from operating points of the DAC alone. The reasons and the attempts are in
doc/failures/vco-bench-cpu-budget.md.

### 6.7 Amplitude detector

The detector compares the tank's positive and negative peaks, held by followers at about 0.4 µA, with a window
that is a bandgap current times a resistor string, so each trip is a resistor ratio. Its reference (the bandgap
core and its amplifiers, the replicas, the string and its servo) runs whenever vdd is up, because the 20 µm mirrors
on pb need microseconds to form their channels after a power-down. en gates the comparators' tails and output sinks
and the two output gates, so ahi and alo are low while en is low and valid within 0.1 µs of its rising edge. The
reference starts with the supply through its own start-up circuit.

The figures below come from the block testbench (benches/blocks/ampdet.sp, en high from its operating point,
ramps at 0.2 mV/ns through each trip, steps of 60 mV for the response) and from the enable bench
(benches/ampdet_enable.sp, signoff sim ampdet_enable). The enable bench starts from an operating point with en low,
raises en through a kit buffer, and reads both outputs over the clock cycle before each of the amplitude
calibration's five readings (0.28 to 1.48 µs after the enable) for a tank at 0.60 V and one at 0.44 V peak
differential, each fed at 6.4 GHz through 100 Ω a side with 28 fF of route. Both benches take the tank common mode
from the VCO's gate-bias branch fed from the bias block (0.57, 0.59 and 0.54 V at typ, slow and fast). All figures
are schematic, ngspice on PATH.

| Figure | typ | slow | fast |
|---|---|---|---|
| ahi trip, amplitude rising and falling (V) | 0.628, 0.621 | 0.625, 0.617 | 0.630, 0.619 |
| alo trip, amplitude falling and rising (V) | 0.575, 0.578 | 0.577, 0.584 | 0.567, 0.570 |
| Response to a 60 mV step, worst (ns) | 17.7 | 22.4 | 19.7 |
| Power with en high (µW) | 44.3 | 37.1 | 53.3 |
| Input capacitance, conductance a side at 0.6 V (fF, µS) | 6.64, 4.09 | 6.51, 3.93 | 6.75, 4.23 |
| Wrong readings after an enable from off (of 20) | 0 | 0 | 0 |
| Time from the enable to the last wrong output (ns) | 24.5 | 36.5 | 25.4 |
| Enable bench CPU (seconds) | 256 | 261 | 283 |
| Supply current with en low (µA) | 27.5 | 24.2 | 31.0 |
| Time from the end of a 1 µs supply ramp until pb lies within 1 mV of its final value (µs) | 6.2 | 7.7 | 6.5 |

The last two rows come from runs of the detector alone with en low and its tank inputs at the common mode, outside
sign-off (benches/run_block.sh). Because the amplitude calibration's first reading comes at least 3.28 µs after
CTRL.en is set, en must not be set within 4.5 µs of the end of the supply ramp. The enable bench also ran at the
crossings (section 6.8). The VCO's own tank common mode lies lower than the gate-bias branch gives (about 0.45 V at
typ), and there the window sits about 3 % high, which is listed in signoff/pending.

### 6.8 Blocks at the corner crossings

Each block's shortest testbench was also run at four crossings outside sign-off: slow transistors with wcs passives
at 0 °C (slow_cold), fast transistors with bcs passives at 110 °C (fast_hot), slow transistors with bcs passives at
0 °C (slow_bcs) and fast transistors with wcs passives at 110 °C (fast_wcs), all at 1.14 V. The figures below are
schematic, from `benches/crossings.py --only bias dac vwin lpf_preset div2 buf pfd dzcp` with the ngspice on PATH,
except the div2 and preset rows, which come from `benches/run_block.sh` runs of the mended blocks. The first crossing
run found div2 not dividing at 6.4 GHz at fast_hot and a preset residual of 13.5 and 15.4 mV at slow_cold, and both
blocks were mended (section 6.3 and the design failure notes). At slow_cold the highest frequency misses 6.56 GHz and
the loop bandwidth misses 3 MHz, both failing. The sspd and ampdet testbenches also ran at the four crossings, and
the sspd figures that miss there are listed in signoff/pending. The ampdet enable bench ran on the mended detector at
slow_cold and fast_hot through benches/run_block.sh with the corner file, the cell netlists and the kit's HBT corner
of the passives included ahead of the deck (tank common mode 0.60 and 0.52 V).

| Block | Figure | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| bias | Core current (µA) | 14.4 | 33.2 | 19.7 | 24.6 |
| bias | Start-up (ns) | 194.7 | 123.1 | 192.0 | 125.5 |
| dac | INL, largest (LSB) | 0.54 | 0.44 | 0.64 | 0.38 |
| dac | vlo, vhi (V) | 0.38, 0.76 | 0.38, 0.76 | 0.38, 0.76 | 0.38, 0.76 |
| vwin | hi offset rising, falling (mV) | 2.50, −1.90 | 2.08, −1.01 | 2.05, −1.43 | 2.51, −1.50 |
| vwin | lo offset rising, falling (mV) | −2.83, 1.62 | −2.29, 0.81 | −2.38, 1.18 | −2.76, 1.23 |
| lpf | C1 residual from 0 V, from vdd (mV) | 3.37, 2.09 | 0.0001, 0.0001 | 0.98, 0.52 | 0.004, 0.004 |
| div2 | Dividing range (GHz) | 0.8 to 10.0 | 1.2 to 8.8 | 1.2 to 10.0 | 0.8 to 9.2 |
| div2 | Power (mW) | 2.01 | 2.29 | 2.14 | 2.19 |
| buf | Duty cycle (%) | 49.95 | 49.98 | 49.98 | 49.94 |
| buf | Power (mW) | 5.86 | 6.82 | 6.22 | 6.55 |
| pfd | Minimum pulse (ps) | 534 | 365 | 534 | 365 |
| dzcp | Tracking dead zone, positive and negative (ps) | 804, 785 | 672, 712 | 806, 798 | 671, 697 |
| dzcp | Tracking current up, down at 0.6 V (µA) | 98.0, 97.8 | 101.9, 107.1 | 97.9, 97.8 | 102.0, 107.2 |
| dzcp | Search offset (ps) | 22.1 | −5.7 | 8.6 | 8.9 |
| ampdet | Wrong readings after an enable from off (of 20) | 0 | 0 | | |
| ampdet | Time from the enable to the last wrong output (ns) | 26.5 | 36.8 | | |

## 7 Loop

The loop bench (model/pll.py loop, run by signoff at each corner) closes the loop in two runs of the top-level
deck, circuits/coatrap.sp, with the reference from a 50 Ω source with 30 ps edges, logic levels from kit tie cells,
the PFD reset from a kit buffer, and the output buffer into its modelled next stage. Before them the bench
measures the VCO in the same deck with both pumps off, picks the band code, presets vctrl and C1 to the vctrl that
gives a settled frequency at least 100 ppm from 6.4 GHz against the VCO's own settling drift, starts the divider
chain at count 0, and places the reference so that the VCO starts 40 ps from the lock point that the fitted
sampler gives and the feedback edge lies inside the tracking dead zone. The helper runs in tracking mode and the
sampling path is enabled.

The settling run replaces vco, buf, ampdet and the dividers with a fitted oscillator and divider (model/osc_fit.sp):
frequency against vctrl, tank amplitude and common mode, start phase and feedback-edge delay, all taken from the
bench's own open-loop runs at that corner. sspd, lpf, pfd, dzcp, vwin, dac and bias stay transistors. It runs for
at least 500 ns and 1.5 times its settling time, and gives the start errors, the settling time and the response
that the model is compared with. The transistor run is the whole transistor deck, ampdet enabled, started from the
settling run's end state (vctrl and C1, with the settled phase and feedback edge reproduced by the reference
delay), for at least 20 reference cycles. It gives the lock test and the power. Both runs use trap integration.
The transistor run takes steps of at most 3.125 ps (T/50) and the settling run, whose tank is an ideal source, of
at most 9.77 ps (T/16). On CI's settling deck at typ, T/25 moved the phase errors by under 0.04 ps from T/50, and
T/16 by under 0.09 ps from T/25 with the same settling time (doc/failures/ci-time-out.md).

Lock is declared when, over the last 16 reference cycles of the transistor run, the reference-to-VCO phase error
spans under 2 ps, the mean VCO period is within 50 ppm of 156.25 ps and neither act nor far is set, and the settling
run has settled and lasted 1.5 times its settling time. The results are listed below (loop bench, schematic, ngspice
on PATH). Each figure names the run that made it.

| Figure | Run | typ | slow | fast |
|---|---|---|---|---|
| Locked | transistor run after a settled settling run | 1 | 1 | 1 |
| Calibrated amp code at the lock code | VCO runs | 8 | 12 | 2 |
| Start phase error against the final phase (ps) | settling run | 43.0 | 42.7 | 41.3 |
| Start frequency error, settled open loop (ppm) | open-loop runs | 144.1 | 119.1 | 150.7 |
| Settling time (ns) | settling run | 370 | 225 | 475 |
| Settling run length from the first reference edge (ns) | settling run | 565 | 489 | 722.5 |
| Transistor run length (ns) | transistor run | 140 | 140 | 100 |
| Phase-error span, last 16 cycles (ps) | transistor run | 1.59 | 1.95 | 1.31 |
| Supply power (mW) | transistor run | 19.8 | 19.3 | 22.7 |
| Model error, share of the start error (%) | settling run against the model | 7.3 | 2.2 | 1.3 |

The figures come from CI's loop bench runs on the tracking-slice VCO with the settling run at T/16
(build/signoff/coatrap/spec/loop/CORNER/command.log, schematic, ngspice on PATH). At slow the settling run settles
before 333 ns, so it runs to the 500 ns floor (489 ns from the first reference edge). With the sampling path off
(`make loop-control`, typ, outside CI, at commit a4a4757, on the earlier VCO core) the loop reads unlocked: from
64.5 ps and 144.0 ppm the settling run ends with a 10.8 ps span and the VCO 144 ppm off, and the transistor run with
a 6.7 ps span and 90 ppm off (schematic). The span at slow (1.95 ps) lies close to the lock test's 2 ps.

The lock transient at typ is shown in doc/plots/lock_typ.png. The start error is measured against the mean phase
error of the last 16 cycles, which also holds the sampler's static offset.

### 7.1 Fitted model parameters

The model bench fits the real-number models at each corner from block testbenches that it runs in the same bench
run, at the lock point that its cold start finds. The parameters below come from CI's model bench run
(build/signoff/coatrap/spec/model/CORNER/command.log, fitted from the schematic, ngspice on PATH).

Every VCO fit runs at the amplitude code that the logic's calibration reaches at the fit's band code, vctrl and
temperature (model/ampcal.py). Short runs of the VCO with its readers read the tank amplitude one code at a time,
starting at code 8. The logic's binary search is replayed on a table of amplitude against code built from the
readings (log-linear between them, 5 % a code beyond them), and the next code is read where the replay ends or where
one of its decisions lies within half a code of a trip. The trips are the amplitude detector's fitted ahi and alo.
The lock run then measures the amplitude and the frequency step of the amplitude code four codes either side of the
calibrated code (within 0 to 15), and the scan runs, which run at code 8, are carried to the calibrated code along
that step. The amp points and the reference point after them wait 6 ns before their windows, because the amplitude
follows a step of the code with a time constant of about 1.8 ns. The ramp bench calibrates at 0, 55 and 110 °C separately. The loop bench calibrates at band 16 before its
band search and again at the band code it finds, and presets the code in every deck it builds. The spur bench does
the same around its search run.

The model's detector reads wrong for 100 ns after its enable (alo at or above alo's trip, ahi below it), the
bound that the enable bench's row ampdet_enable_settle holds the circuit to, and the replay of the logic's search
reads it the same way at the calibration's reading times.

Readings that cannot reach the window between alo and ahi (above ahi at code 0, below alo at code 15, or a step over
the window between neighbouring codes) fail the bench, as do readings that fall with the code and a VCO whose
amplitude moves by less than 1.25 % a code over a span of at least two codes, which ignores amp3..amp0.

| Parameter | typ | slow | fast |
|---|---|---|---|
| Lock band code, vctrl at lock (V) | 10, 0.659 | 6, 0.524 | 16, 0.843 |
| Calibrated amp code at the lock code | 8 | 12 | 2 |
| Kvco at the lock point (MHz/V) | 134.5 | 120.7 | 155.7 |
| Kd at the lock point (µA/rad) | 5.83 | 4.74 | 6.96 |
| Loop gain Kd·Kvco·R against nominal | 1.05 | 0.86 | 1.29 |
| R (kΩ), C1 (pF), C2 (pF) | 4.23, 90.6, 4.01 | 4.71, 99.6, 4.41 | 3.76, 80.9, 3.61 |
| Window thresholds vlo, vhi (V) | 0.394, 0.801 | 0.371, 0.762 | 0.415, 0.840 |
| Helper current in search and in tracking (µA) | 444, 102 | 504, 113 | 517, 121 |
| Tracking dead zone (ps) | 599 | 999 | 492 |
| PFD minimum pulse (ps) | 374 | 551 | 285 |
| Sampling instant after the reference edge (ps) | 146.0 | 198.7 | 111.3 |
| far threshold (ps) | 17.7 | 26.9 | 22.1 |
| Static offset of the sampling path (ps) | -0.85 | 0.32 | -1.86 |
| ampdet trip amplitudes ahi, alo (V) | 0.624, 0.579 | 0.620, 0.580 | 0.625, 0.571 |
| Tank amplitude at the lock code (V) | 0.601 | 0.611 | 0.602 |
| DAC step, amplitude-code step (MHz) | 0.911, 1.89 | 0.753, 0.84 | 0.996, 2.78 |
| Divider delay (ps) | 375 | 267 | 237 |

The far threshold is read from the pump's samples at the lock code's amplitude. The table predates the change of
far to a voltage comparison (section 6.5) and the two tracking slices (section 6.6). On the present circuit the
model bench (`signoff sim signoff/coatrap.toml model --corner CORNER`, fitted from the schematic, ngspice on PATH)
reads the figures below.

| Parameter | typ | slow | fast |
|---|---|---|---|
| Lock band code, vctrl at lock (V) | 10, 0.657 | 6, 0.574 | 16, 0.807 |
| Calibrated amp code at the lock code | 8 | 12 | 2 |
| Kvco at the lock point (MHz/V) | 132.9 | 122.3 | 143.1 |
| Kd at the lock point (µA/rad) | 5.83 | 4.64 | 6.99 |
| Loop gain Kd·Kvco·R against nominal | 1.04 | 0.85 | 1.19 |
| Lock time (µs) | 11.72 | 12.02 | 6.32 |
| Bandwidth over the lock point and window edges (MHz) | 3.82 to 4.75 | 3.36 to 3.85 | 4.18 to 5.80 |
| Peaking (dB) | at most 1.09 | at most 1.04 | at most 1.21 |
| far threshold (ps), misplaced samples | 19.9, 0 | 21.8, 1 | 16.5, 1 |
| DAC step, amplitude-code step (MHz) | 0.689, 1.61 | 0.714, 0.67 | 0.641, 2.45 |

The sampler's block testbench reads far thresholds of 20.11 to 25.74 ps at all seven corners and crossings, and
the fit's lower figures at typ and fast have not been traced yet.

## 8 CPU of the sign-off run

The sign-off run is `signoff run` over every configuration in CI. Its CPU time is counted in CPU-minutes on CI's
machine at one thread a simulation. The architecture budgets all of CI at about 230 CPU-minutes, held under 240, so
that CI stays under 60 minutes on 8 cores of the 120 it is allowed. The budget of each bench is listed below with the
CPU time that CI reports for it in a sign-off run.

| Bench | Runs | Budget (CPU-minutes) | Measured (CPU-minutes) |
|---|---|---|---|
| vco | typ, slow, fast | 12 (4 a corner) | 23.03, 22.83, 22.81 |
| loop | typ, slow, fast | 108 (36 a corner) | 74.23, 68.51, 72.72 |
| spur | typ, slow, fast | 12 (4 a corner) | 20.41, 23.39, 21.21 |
| model | typ, slow, fast | 9 (3 a corner) | 19.43, 19.85, 21.00 |
| ramp | typ, slow, fast | 9 (3 a corner) | 33.34, 8.32 (stopped), 13.43 (stopped) |
| dacstep | typ, slow, fast | none | 25.68, 26.63, 26.93 |
| ampdet_enable | typ, slow, fast | none | 10.28, 9.99, 10.22 (wall) |
| far | ten mismatch samples at typ | none | 2.80 to 4.79 a sample, 37.1 in all (wall) |
| logic | one, no corner | 10, shared with reset and the logic's flow | 4.40 |
| reset | one, no corner | within the 10 of the logic row | 0.01 |
| faults | pump_mirror_ratio (model, three corners), band_search_direction (logic) | 23 | 46.64 |
| Total | | 240 | 663.36 |

The measured figures come from one run of .ci/run on a clean clone of the tracking-slice VCO with the settling run
at T/16 (build/signoff/coatrap/, ngspice on PATH, benches/cpu_report.py), which took 111.7 minutes of wall time on 8
cores: the unit tests and the preset check 1, the benches 98 and the faults 13. Every run costs about twice the CPU
that the budget was drawn from, and runs 1.5 to 1.7 times slower beside seven others than alone
(doc/failures/ci-time-out.md). The ramp bench stopped at slow and fast, where no amp code reaches the detector's
window, after its calibrations. Deck benches without a CPU figure of their own are counted by their wall time. The
benches of the first rows run first, and the loop's three corners start once five of them have ended, 22 to 26
minutes in; the loop at fast, the longest chain, then took 73 minutes of wall time: start runs and model fits 25, settling
run 30.5 (722.5 ns), transistor run and model comparison 17.5 (100 ns), ending 99 minutes in. The planted faults run after every bench.

The loop bench's settling run keeps the sampler as transistors, which take about half of each step. The VCO bench
runs its calibration and two ends with the real readers and 64 band-table starts and its DAC holds on the VCO alone.
The model and ramp benches spend most of their time in the VCO fit runs, which keep the real readers because the
sampler fit takes its samples from them; their independent fits run side by side where cores are idle. The settled
DAC-step bench spends about two thirds of its time in its six steps of 10 ns a level with the real readers, and the
rest in the detector fit, scans, amp calibration and lock-point run. The far bench runs 15 to 19 reference cycles of
sspd at T/50 for each mismatch sample.

## 9 Verification status

The rows of the specification and their state are printed by `signoff run signoff/coatrap.toml`. Rows that are
not met, or whose bench is not built yet, are listed with their reasons in the pending list of the sign-off
configuration. The design review lists its findings with the runs that cover them, and each design failure met so
far has a design-failure note of its own.

The logic testbench (make logic-bench, RTL of this edition closed around the real-number models in Verilator 5.046,
no corner) ran 24 cases with no failed check (failures = 0), and its cases with a reference outside the bank range
set cal_fail (cal_fail_flagged = 1). The reset test (make reset-test, Icarus Verilog 13.0) left no output unknown
after reset (unknown_outputs = 0). Both were run outside CI.
