# logic: parking the helper at its dead-zone edge

The handover cases need the helper parked at one edge of its 60 ps search dead zone when handover comes. A
reference 50 or 150 ppm off frequency from the start did not do it: the helper absorbs a constant offset while it
acquires each trial and then stops wherever it entered the dead zone (-6 and +43 ps at handover in two runs).
Starting the drift late in the last trial at 150 ppm moved the feedback edge too slowly (-49 and -62 ps), and
stopping a 400 ppm drift at handover turned the sampler onto the far crossing (-22 ps after handover instead of
+136 ps). The bench now starts a 400 ppm drift 0.6 us into the last band trial and keeps it running, which parks
the helper at +64 and -62 ps and moves the feedback edge to +132 and -132 ps at handover, with act clear and lock
declared. The divider delay of these two parameter files places the sampler's crossing 70 ps outward of the edge
rather than 75 ps, because the helper parks a few picoseconds beyond 60 ps.
