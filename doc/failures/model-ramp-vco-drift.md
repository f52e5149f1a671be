# model: ramp slips where the VCO's drift outruns the DAC

Through the 0 to 110 C ramp the model slips and flags loss of lock at every corner: 178 slips, one flag and
128.7 ps at typ, 170, one and 141.3 ps at slow, 528, two and 119.8 ps at fast (ramp bench, model). The runs that
start with the drift carrying vctrl inward hold lock, with peak phase errors of 16.3 and 15.3 ps at typ, 5.7 and
20.4 ps at slow and 11.8 ps at fast, where the run up from vhi also runs the DAC out. The fitted VCO rises by 69, 48 and 85 MHz at its lock code and 0.6 V from 0 to 110 C at
typ, slow and fast, against the plan's 20 MHz, while 32 DAC steps give 23, 16 and 25 MHz. Once the DAC reaches
an end, vctrl leaves the window, the sampling path slips and lock is lost. The fix belongs to the VCO's
temperature drift; the ramp bench will be rerun on the redesigned VCO.
