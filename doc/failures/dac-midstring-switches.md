# dac: switch resistance in the current path of the string

A selector that shorts binary-weighted string segments needs fewer than 60 MOS, but its switches carry the string current. A transmission gate of w=10u for each device measured 440 ohm at 0.6 V at typical and 860 ohm at slow, against a unit resistor of 550 ohm, so switches in the middle of the string would have given steps of several LSB. The shorting switches were moved to both ends of the string, where NMOS and PMOS see full gate drive, and each carries one switch in either state (series or bypass), so every code has the same switch resistance. The coarse taps are then chosen by a tree that carries no dc current. The measured steps lie within -0.05 to +0.03 LSB at every corner.
