# logic: parking the helper at its dead-zone edge

The handover cases need the helper at one edge of its 60 ps search dead zone when handover comes. Moving the
reference did not put it there. A reference 50 or 150 ppm off frequency from the start is absorbed while the
helper acquires each trial, which then stops wherever it entered the dead zone (-6 and +43 ps at handover). A
150 ppm drift started late in the last trial moved the feedback edge too slowly (-49 and -62 ps), a 400 ppm drift
stopped at handover turned the sampler onto the far crossing (-22 ps after handover instead of +136 ps), and with
the corrected Kvco the same drift left +21 ps. The bench now sets the state at handover directly: a reference
step puts the VCO crossings 70 ps from the sampling instant, and the divider phase is moved so that the feedback
edge lies at the dead-zone edge. The helper sees +59 and -61 ps at handover and +131 and -131 ps after it, act
stays clear and lock is declared (make logic-bench).
