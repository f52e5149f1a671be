# sspd: pump copies kicked their own mirrors

The first version of the degenerated transconductor switched its output copies straight onto vctrl and ran them at the full 60 uA pair current. With the held error at zero the pump still gave +4 uA of cycle-average current, about 17 ps of static offset (sampler testbench, schematic, typ). While the pump was off each copy fell into triode at its rail, and when it connected the drain jumped by 0.5 V and kicked the sourcing mirror gate by 40 mV through its gate-drain capacitance. The gate needed 1.2 ns of the 2.5 ns window to recover. The copies now run into vdmp outside the window, so their drains stay near vctrl, and bleeds take three quarters of the tail current so the diodes and copies carry a quarter of it at balance and the whole signal current. The residual offset was then 0.4 uA (about 2 ps) at vctrl 0.6 V.
