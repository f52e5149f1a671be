# loop: lone feedback edge before the first reference edge

With the reference starting at 6 ns, the preset divider gave its first feedback edge at 1.09 ns. The PFD raised dn
for 5 ns until the first reference edge, the tracking pump passed the dead zone and put about 0.5 pC on C2, and
vctrl fell by 95 mV in a few nanoseconds, which cost a cycle slip and left act set (model/pll.py loop at typ,
schematic). The bench now holds the PFD in reset through a kit buffer until 1.5 ns before the first reference edge,
as the sequencer does after each preset, so every feedback edge meets a reference edge inside the dead zone.
