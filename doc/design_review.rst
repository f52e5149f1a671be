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
     - Model bench bandwidth and peaking at the lock point and at 0.40 and 0.80 V, per corner and at the
       crossings. Not built yet. The constant-gm bias is in the bias and sspd circuits.
   * - R5
     - Drift tracking that steps only past 0.25 or 0.95 V parks vctrl where Kvco collapses to about 55 MHz/V,
       giving 2.0 MHz bandwidth and 1.74 dB peaking.
     - Blocks bandwidth and peaking in tracking, degrades ramp_phase.
     - Drift tracking uses the band-search window (0.40 to 0.80 V).
     - VCO bench Kvco at 0.25, 0.40, 0.80 and 0.95 V at every corner: run at every corner (code 16 at 0.25, 0.40, 0.80, 0.95 V: 48, 116, 88, 20 MHz/V at typ; the collapse above 0.8 V that R5 warns of is present, so drift tracking must keep to the window). Model bench at 0.40 and
       0.80 V: not built yet.
   * - R6
     - A window of 0.40 V at 100 MHz/V covers a code step of 32.7 MHz only 1.11 times, so comparator offsets and
       the helper residual open a gap where a good part sets cal_fail.
     - Blocks lock_time through cal_fail.
     - Bank range from the tank's MIM share, code step at most 27 MHz at slow, Kvco 110 to 140 MHz/V, window
       coverage at least 1.25 for every adjacent pair.
     - VCO bench least window-coverage ratio at every corner: run and met (2.52 at typ, 1.94 at slow, 2.77 at fast, schematic). Logic-bench case in the worst gap:
       not built yet.
   * - R7
     - A main and a dummy sampler swapping at both reference edges share charge with the tank off the zero
       crossing, giving -48 to -33 dBc, which a bench without the tank never sees.
     - Blocks ref_spur.
     - Sampler isolated from the tank by a small buffer; the spur bench holds the transistor VCO with sspd and
       lpf.
     - Spur bench at reference duty 45, 50 and 55 %. Not built yet. The isolation buffer is in the sspd circuit.
   * - R8
     - From 20 ps the loop needs 280 ns to 1.04 us to meet the lock test, 0.85 us costs about 42 CPU-minutes a
       corner, and a divider start outside the dead zone lets the helper drag the VCO for microseconds.
     - Blocks lock_corners and CI time.
     - vctrl and C1 preset to about 2 mV, divider latches preset inside the tracking dead zone, 500 ns at typical,
       CPU time measured and printed.
     - Loop bench: run and met at typ, slow and fast (locked from starts of 35.4, 43.2 and 41.0 ps, schematic).
       CPU minutes printed by CI for every bench run: run, and CI as a whole took about 162 minutes of single-thread
       time against 200, but the loop takes 32 to 33 CPU-minutes a corner in CI's stock ngspice (about 9 in the
       session build), over the 20 that call for split runs, which are not built yet. Slow-corner runs with
       preset errors of 0, 10 and 20 mV and divider states 0, 8 and 16: not run yet.
