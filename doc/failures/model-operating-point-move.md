# model: moving the loop to the window edges

The model bench moves the locked loop to each window edge by shifting the VCO table through parameter files one
degree apart. Moved in 20 us from vlo to vhi, the loop slipped 14 cycles and set lol at typ (model bench, model),
because the sampling path's phase error grew to 65 ps while vctrl crossed the steep part of the varactor curve.
Each move now takes 80 us, and no cycle slips.
