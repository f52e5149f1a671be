# model: ramp start near a window edge

The ramp bench first moved the VCO table by the offset that put the probe's lock at the target vctrl, and
repeated. Band search takes the first code on its path whose vctrl is inside the window, so each move sent the
lock to another code: at fast the lock went from code 20 to 16, 12, 8 and 4 with vctrl near 0.41 V each time,
and the offset reached -223 MHz without reaching 0.825 V (ramp bench at fast, model). The offset is now chosen
from a grid of cold starts 5 MHz apart, then corrected at the lock's own code. The helper's overshoot during
a band-search trial reads hi a few tens of millivolts below vhi, so starts near vhi sit 30 to 50 mV inside it.
