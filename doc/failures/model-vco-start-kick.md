# model: VCO fit runs started from an .ic kick

The VCO fit runs first started from .ic of +10 mV and -10 mV on the tank. The .ic also pulled the tank common mode
from its 0.57 V bias to 0 V, and at code 16 the tank had not started after 55 ns (exploratory deck at typ,
schematic). The runs now start from the operating point with a 60 fC differential charge kick, and the tank reaches
90 % of its amplitude 2.4 ns after it.
