# model: helper pump fit

The first helper fit started the bias from pd inside its run. The bias took 180 ns to settle, so the search-mode
cycles at 30 to 75 ns pumped almost nothing (under 3 fC at 400 ps offset) and the fit found no current (fit deck at
typ, schematic). The helper run now starts with the bias on from its operating point, and the bias start-up is read
in a run of its own.

The feedback pulses were then half a reference period wide, so a cycle at +1.2 ns and the next at -1.2 ns overlapped,
the PFD lost the second edge and the tracking charge came out +135 fC at -1.6 ns. The feedback pulses are now 0.5 ns
wide, since the PFD reads only rising edges.

With offsets up to 2.2 ns, each cycle's charge was first read over a fixed window of one reference period
around its edge. The tracking pump turns off only after the lagging edge, the PFD reset and its delay line,
so at slow 55 fC of the 2.2 ns cycle fell into the next cycle's window, and the fit read a tracking dead zone of
0 ns, after which the model never declared lock (model bench at slow, model). Each cycle's charge is now read
from just before its first edge to 2 ns after its last.
