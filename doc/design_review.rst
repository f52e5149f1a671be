.. ----------------------------------------------------------------------------
.. design_review.rst    Design review findings and their tests
.. ----------------------------------------------------------------------------

Coatrap design review
=====================

1 Findings
----------

The plan was reviewed before any circuit was designed, by reviewers who received only the specification and the
plan. Each finding below was shown by a concrete failing case, and the plan was fixed before design work began. No
limit of the specification was eased. The table gives each finding with its severity, the fix, and the test or run
that covers it with its present state (run and met, run and missed, or not built yet).

.. list-table::
   :header-rows: 1
   :widths: 6 26 14 26 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test and state
   * - R1
     - A 1.5 us band-search trial ends near the helper loop's first overshoot (damping 0.38 at 100 uA), so a code
       settling at 0.78 V reads hi and one at 0.42 V reads lo, giving cal_fail or a wrong code.
     - Blocks lock_time and both transistor-lock rows.
     - Helper at 400 uA with a dead zone of at most 60 ps in search (damping near 0.76), PFD held in reset during
       each preset, trials of 0.2 us preset plus 1.8 us settling.
     - Model and logic-bench cases at 16 positions across a code step. Not built yet (model and logic).
   * - R2
     - Presetting vctrl alone leaves C1 at the previous rail, and C1 recharges through R with a time constant of
       at least 378 ns, so six presets push cold start past 20 us.
     - Blocks lock_time.
     - pre connects vctrl and the top plate of C1 to a gated divider inside lpf.
     - Preset check of lpf at the slow corner from 0 V and from vdd, bound 5 mV after 0.2 us, run by the unit
       tests. State: run and met (1.63 mV from 0 V and 1.78 mV from vdd, benches/blocks/lpf_preset.sp at slow, schematic). Model cold start from a railed vctrl: not built yet.
   * - R3
     - A dead-zone loop parks at the edge of its dead zone, so after handover the helper fires every cycle, act
       stays set and lock is never declared. Divider and PFD delay also drift by about 100 ps over temperature.
     - Blocks lock_time and ramp_lol.
     - Search dead zone of at most 60 ps, tracking dead zone of 350 ps to 1 ns, act cleared 1 us after handover,
       divider delay fitted at 0, 55 and 110 C in the ramp model.
     - Model handover cases at the dead-zone edge and the ramp bench's act count. Not built yet. The tracking dead
       zone of the transistor dzcp is measured by its block testbench (587 and 602 ps at typ, 974 and 961 ps at slow, 397 and 448 ps at fast, benches/blocks/dzcp.sp, schematic).
   * - R4
     - With rppd and cap_cmim at their corners the loop-gain window is only 0.80 to 1.19 of nominal, and a pulse
       width from a gate delay moves 1.8:1 across corners.
     - Blocks bandwidth and peaking at the corners and crossings.
     - Sampling transconductor biased at constant gm from the rppd reference, Tp not from a bare gate delay.
     - Model bench bandwidth and peaking at the lock point and at that corner's window edges: run and met in CI
       (bandwidth 3.11 to 5.49 MHz and peaking at most 1.20 dB over typ, slow and fast, model fitted from the
       schematic, after the loop varactor was split into three slices). At slow_cold: failing, bandwidth below 3 MHz.
   * - R5
     - Drift tracking that steps only past 0.25 or 0.95 V parks vctrl where Kvco collapses to about 55 MHz/V,
       giving 2.0 MHz bandwidth and 1.74 dB peaking.
     - Blocks bandwidth and peaking in tracking, degrades ramp_phase.
     - Drift tracking uses the band-search window (0.40 to 0.80 V).
     - VCO bench Kvco at 0.25, 0.40, 0.80 and 0.95 V at every corner: run at every corner (code 16 at 0.25, 0.40, 0.80, 0.95 V: 21, 81, 90, 27 MHz/V at typ, 48, 111, 50, 11 at slow and -7, 42, 115, 74 at fast; the collapse above 0.8 V that R5 warns of is present at typ and slow, so drift tracking must keep to the window). Model bench at 0.40 and
       0.80 V: not built yet.
   * - R6
     - A window of 0.40 V at 100 MHz/V covers a code step of 32.7 MHz only 1.11 times, so comparator offsets and
       the helper residual open a gap where a good part sets cal_fail.
     - Blocks lock_time through cal_fail.
     - Bank range from the tank's MIM share, code step at most 27 MHz at slow, Kvco 110 to 140 MHz/V, window
       coverage at least 1.25 for every adjacent pair.
     - VCO bench least window-coverage ratio at every corner: run and met at each corner's own thresholds (2.63 at typ, 2.02 at slow, 2.91 at fast, schematic). Logic-bench case in the worst gap:
       not built yet.
   * - R7
     - A main and a dummy sampler swapping at both reference edges share charge with the tank off the zero
       crossing, giving -48 to -33 dBc, which a bench without the tank never sees.
     - Blocks ref_spur.
     - Sampler isolated from the tank by a small buffer; the spur bench holds the transistor VCO with sspd and
       lpf.
     - Spur bench at reference duty 45, 50 and 55 %: run and met (-57.8, -56.4 and -57.9 dBc at typ, slow and fast,
       spur bench in CI, schematic). The kickback came from the followers' load on the tank changing between track
       and hold; a switched stand-in load on the sampler during the hold balances it.
   * - R8
     - From 20 ps the loop needs 280 ns to 1.04 us to meet the lock test, 0.85 us costs about 42 CPU-minutes a
       corner, and a divider start outside the dead zone lets the helper drag the VCO for microseconds.
     - Blocks lock_corners and CI time.
     - vctrl and C1 preset to about 2 mV, divider latches preset inside the tracking dead zone, 500 ns at typical,
       CPU time measured and printed.
     - Loop bench: run and met at typ, slow and fast (locked from starts of 35.4, 43.2 and 41.0 ps, schematic).
       CPU minutes printed by CI for every bench run: run, and CI as a whole took about 162 minutes of single-thread
       time against 200, but the loop takes 32 to 33 CPU-minutes a corner in CI's stock ngspice, over the 20 that call for split runs, which are not built yet. Slow-corner runs with
       preset errors of 0, 10 and 20 mV and divider states 0, 8 and 16: not run yet.

2 Review of the first transistor loop
-------------------------------------

The first loop, with every block on transistors and locked at the typical, slow and fast corners, was reviewed by
reading its netlists, benches, scripts and logs and by short block simulations. The table gives each finding with
its fix and the test that covers it, with its present state.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Id
     - Failing case
     - Fix
     - Test and state
   * - R9
     - Loop gain moved 1.66:1 over the corners: Gm·R 0.151 at slow against 0.192 at fast (tail in triode at
       1.14 V), held slope 10.8 to 14.0 mV/ps, and the sampler bench drove 0.90 V where the VCO gives 0.57 to 0.73 V.
     - Degenerated PMOS pair on rppd (Gm·R a resistor ratio), 30 fF MIM hold capacitor, dummies clocked one
       inverter after the switches, sampler benches at 0.6 V peak differential, amplitude calibration (R10).
     - sspd block bench at seven corners (benches/blocks/sspd.sp, schematic): Kd 5.72 uA/rad at typ, Gm·R 0.355 to 0.386, held slope 4.76 to 5.30 mV/ps, Kd·R 0.891 to 1.023 of typ, so slow_bcs and slow_cold miss ±8 % (listed). Model bench in CI with the re-biased VCO core: loop gain 1.05, 0.86 and 1.29 of nominal at the lock point, bandwidth 4.20 to 4.81, 3.56 to 3.89 and 4.77 to 5.96 MHz at typ, slow and fast. Met.
   * - R10
     - The core drain supply sat at 0.25 to 0.29 V with the gate near 0.5 V, so the core entered triode at each
       gate peak, and the amplitude (0.57 to 0.73 V) was set by drain sag. The VCO drew 7.4 to 9.0 mA.
     - ampdet block and a 4-bit core current code, calibrated at start-up and tracked in lock.
     - ampdet block built and placed in the top level. Core re-biased (drains tied to the tank coil's centre tap, 17 fixed current units plus amp3..amp0 weighted 8, 4, 2, 1). VCO bench in CI, calibrated at its corner: 0.586, 0.588 and 0.582 V at codes 9, 14 and 2, and 4.62, 5.76 and 4.01 mA at typ, slow and fast (schematic). One amp code moves the frequency by 2.81, 2.25 and 3.53 MHz against the plan's 1 MHz, and the 4-bit code cannot hold 0.6 V over 0 to 110 °C at slow when cold or at fast when hot (listed).
   * - R11
     - The large-error comparator tripped near 10 ps at fast and never at slow.
     - Half-scale replica of the transconductor against a resistor-ratio tap pair, compared by latches.
     - sspd block bench, schematic: far threshold 20.26 to 25.10 ps with the tank lagging and 20.11 to 25.74 ps leading at all seven corners at 0.6 V. Met.
   * - R12
     - The top of the range missed at fast transistors with wcs passives, 1.14 V and 110 °C (6.5115 GHz), and the
       bottom had 8.7 MHz at slow transistors with bcs passives, 1.14 V and 0 °C.
     - Bank span grown by at least 80 MHz with its centre 30 MHz higher, at least 20 MHz of margin at each end.
     - Bank trimmed to 0.95 of the first bank on the re-biased core with a 1.495 nH coil. VCO bench in CI: highest frequency 6.635, 6.595 and 6.708 GHz, lowest 6.020, 5.952 and 6.113 GHz at typ, slow and fast (schematic), at least 35 MHz of margin at each end; largest code step 26.5 MHz at slow. Met at the corners; the range deck has not been run at the crossings with this core (listed).
   * - R13
     - The trap node carries 322.7 fF, so L1 resonated at 6.26 GHz at typical instead of 6.4.
     - Ct sized against the node's whole capacitance.
     - Ct resized to 279 fF with its perimeter; a tail impedance bench exists, and its table is not in the datasheet yet.
   * - R14
     - The VCO bench read crossings from 0.5 ns while the varactor bias was still 16 to 21 mV low (1.8 to 3.8 MHz
       high), kept decaying points, and measured the DAC step as an eight-code chord at code 16.
     - Frequency read after the bias nodes settle, points with low or growing amplitude rejected, single DAC steps
       at codes 0, 16 and 31, window thresholds of the corner.
     - VCO bench at typ, slow and fast (schematic): each code runs from its own start at both hold-range ends, the lowest and highest frequencies come from points settled for 30 ns (6.045, 5.957, 6.186 and 6.632, 6.545, 6.733 GHz), readings below 0.3 V or growing or decaying fail the bench, and the largest single DAC step over codes 0, 16 and 31 is 0.706, 0.678 and 0.725 MHz at typ, slow and fast. The band table reads 1.25, 2.72 and 2.58 MHz from its settled points against the bench's 3 MHz bound (slow from the run before the low side came down to vlo from above). Start-up from a 1 mV kick at slow, codes 24 to 31: growth 0.368 to 0.199 per ns (benches/blocks/vco_startup.sp). Window thresholds of each corner: met. The bench now reads the band table on the VCO alone with its readers' measured admittance and checks it against four points settled for 20 ns with the real readers, ampdet among them; in CI the table read 1.15, 1.92 and 0.53 MHz from its settled points and the largest single DAC step was 0.695, 0.674 and 0.693 MHz at typ, slow and fast (schematic). Met.
   * - R15
     - The loop bench with ss_en low read locked, because the preset aimed vctrl at the settled lock frequency.
     - A start of at least 20 ps and 100 ppm against the VCO's settling drift (row lock_start_frequency), act and
       far clear over the lock test's 16 cycles, `make loop-control`, lockmeter tests of a wrong harmonic, 60 ppm at
       zero span and a lone early feedback edge.
     - Loop bench in CI, split run (settling run with the fitted oscillator and divider, then the transistor deck from its end state): locked at typ, slow and fast from 43.0, 42.7 and 41.3 ps and 144.1, 119.1 and 150.7 ppm, with act and far clear and spans of 1.59, 1.95 and 1.31 ps (schematic, tracking-slice VCO, settling run at T/16). make loop-control at typ on the re-biased core (commit a4a4757, outside CI) reads unlocked (spans of 10.8 ps in the settling run and 6.7 ps in the transistor run, 144 and 90 ppm off, from 64.5 ps and 144.0 ppm, schematic). Lockmeter tests of a wrong harmonic, 60 ppm at zero span and a lone early edge: run by the unit tests and met.
   * - R16
     - CI's ngspice took 32 to 33 CPU-minutes a corner for the loop bench and 21 to 22 for the VCO bench.
     - CPU budget table of the architecture, section 5, with every bench printing its CPU.
     - Every bench prints its CPU and .ci/run prints the total. The loop bench runs the split of the architecture, a settling run with a fitted oscillator and divider and then the transistor deck from its end state, and the VCO bench reads its band table on the VCO alone; both are still over budget, with the model, ramp and spur benches (CI figures in the datasheet, section 8; listed).
   * - R22
     - Under mismatch far was set at lock or never set on 6 of 10 samples.
     - Voltage comparison at both transconductors' sources; larger latches.
     - far bench, ten samples: far_lock met; edges outside 16 to 30 ps on 8 (listed).

3 Review of the revised plan
----------------------------

The revised plan was reviewed once more by reading and hand calculation with a small linear model of the loop.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Id
     - Failing case
     - Fix
     - Test and state
   * - R17
     - A 200 ppm start puts vctrl 9 to 12 mV off and needs about 415 ns to meet the lock test at loop gain 0.72.
     - A 100 ppm start, and a run of at least 500 ns and 1.5 times the settling time measured at the corner.
     - Loop bench in CI: starts of 119.1 to 150.7 ppm, settling runs of 565 and 722.5 ns at typ and fast, 1.53 and 1.52 times their settling times of 370 and 475 ns, and 489 ns at slow, the 500 ns floor, 2.2 times its 225 ns (schematic). Met.
   * - R18
     - Three closed spur loops a corner cost about 9 CPU-minutes.
     - One spur run a corner with the reference duty stepped inside it.
     - Spur bench, one run a corner, over its 4 CPU-minutes in CI (listed, figures in the datasheet, section 8); ref_spur met at every corner in CI (-73.9, -62.5 and -68.7 dBc, schematic, re-biased core).
   * - R19
     - A fixed amplitude code cannot hold ±8 %: a vdd-ratio target moves ±5 %, calibration at band 16 sits far
       from the lock code, and the core current rises 1.44 to 1.59 times from 0 to 110 °C.
     - ampdet against a reference that cancels vdd, with a window (ahi, alo), calibration at the code found,
       amplitude tracking in lock at one code every 4 µs at most.
     - ampdet in the top level; the model, ramp, loop and spur benches fit its trip amplitudes at the corner (0.624 and 0.579 V at typ in CI) and calibrate the amp code from short transistor runs by replaying the logic's search. Model bench in CI: 0.601, 0.611 and 0.602 V at the lock code at typ, slow and fast. Ramp bench in CI at typ: 0 slips, 0 flags, 23.1 ps peak phase with 6 amp steps; at slow and fast no code reaches the window at 55 and 110 °C, so the bench stops (listed).
   * - R20
     - Setting manual drove the reset codes, a jump of 220 to 300 MHz from a locked part.
     - The registers follow the live codes until manual is set; in manual a loss of lock only sets lol and counts.
     - Logic bench case manual_mode (model): met.
   * - R21
     - Kvco and bandwidth were checked at 0.40 and 0.80 V, while the window edges move from 0.38 to 0.84 V with the
       supply, and 60 MHz of bank growth left 1 MHz at the top crossing.
     - Kvco, bandwidth and peaking at each corner's own window edges; the bank grows by at least 80 MHz.
     - Model bench at each corner's own window edges in CI: bandwidth 3.56 to 5.96 MHz and peaking at most 1.11 dB over the three corners, met. On the re-biased core the range spans 615, 643 and 595 MHz at typ, slow and fast, 44, 74 and 65 MHz more than before and short of the plan's 80; both range rows are met at the corners with at least 35 MHz of margin (VCO bench in CI), and the crossings are not run yet (listed).

4 Second reading of the plan
----------------------------

Four further cases were found by reading the plan and the specification, without simulation. Each was checked with
the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Id
     - Failing case
     - Fix
     - Test and state
   * - S1
     - After a loss of lock the loop can settle outside the tracking dead zone, where the helper's 3 µA average
       balances the sampling path at sin φ = 0.5, so act returns after every clr and lock is never declared again.
     - On loss of lock the logic drops ss_en and trk, lets the helper settle in search for 1.8 µs, and hands over
       again with clr if vctrl lies inside the window, or restarts band search if it does not (relock_en in CTRL).
     - Logic bench cases relock_after_phase_step, phase_step_without_relock and relock_with_band_search (model): met.
   * - S2
     - A spur bench that holds vctrl absorbs the pump's charge, so the ripple term reads zero and only kickback is
       judged.
     - The spur bench closes the sampling loop with vctrl free, measures the ripple at 200 MHz and combines it with
       the kickback term from the tank's zero crossings, using the fitted gain.
     - Spur bench (model/spur_bench.py) with vctrl free and tests of a known 30 mV ripple and a known tank phase modulation: run and met (ref_spur -57.8, -56.4 and -57.9 dBc at typ, slow and fast in CI, schematic; ripple term -87 to -97 dBc).
   * - S3
     - A temperature ramp that starts mid-window never steps the DAC, so slips and peak phase read near zero
       whatever the tracker does.
     - Ramps start with vctrl just inside each window edge in both directions, the worst is reported, and a run
       that drifts outward with no DAC step fails.
     - Ramp bench starts each run just inside a window edge in both directions and fails a run that drifts outward with no DAC step: built; the ramp rows miss (175 to 191 slips, one loss-of-lock flag, 90.7 to 124.2 ps in CI, model) because the VCO drifts 48 to 85 MHz (listed).
   * - S4
     - The plan had no register block, so RTL could pass every row without one, and software and sequencer had no
       common rule for writing a code.
     - Register block of the architecture, section 4 (CTRL, STATUS, BAND, DAC, AMP, LOLCNT), with manual mode.
     - Register block in rtl/coatrap_regs.sv; logic bench cases register_access, manual_mode and lolcnt_saturation (model): met.
   * - S5
     - ampdet enabled from off read wrong for over 1.5 µs; calibration reads it after 0.28 µs.
     - Reference kept running while en is low; en gates the comparators.
     - Enable bench rows ampdet_enable_readings and ampdet_enable_settle (schematic): met at typ, slow, fast.
   * - S6
     - VCO bench read DAC steps before the tracking varactor settled; settled, a step reached 1.115 MHz at fast.
     - Tracking slices at vdd and 0.7 vdd spread the step.
     - Row dac_step_settled (schematic): met at typ, slow, fast.
