# model: band code stepped inside one VCO run

The first VCO fit stepped band codes, vctrl and the amp code through one transient with its readers. After a step
from code 31 to code 15 the tank amplitude fell from 0.72 V to below 1 mV within 14 ns and stayed there, and code 16
read 6543 MHz after code 0 and 6332 MHz after code 24 (exploratory decks at typ, schematic). A bank switch that
turns off leaves its capacitor nodes to recharge through the 20.8 kOhm bias resistors, and meanwhile the switch loads
the tank. Every band code now gets its own run from the operating point, and only vctrl, the DAC and the amp code are
stepped inside a run, which settle within 1.25 ns.
