# bias: cascodes on both core branches broke the start-up

Cascoding both core branches from vbn was tried first to equalise their drain voltages. The start-up then took 1.0 to 4.5 us, and after a power-down cycle the core settled at a different current at typical and fast (0.37 to 1.74 times the first value), so the core had a second operating point. The diode side lost its direct gate-to-drain connection and the start-up injection had to pass through a cascode that is itself biased by the core's output. Only the degenerated branch is cascoded now, and start-up and restart after pd agree at every corner.
