# vwin: systematic offset from the second stage

The first comparators used a second-stage device of the same size as one load-mirror device while its current source copied the whole tail current. The first-stage output had to move off its balanced level to carry that current, which gave a systematic input offset of 4 to 8 mV on the high comparator. The second-stage devices are now twice the load-mirror width, and the measured trip points lie within 3.2 mV of vlo and vhi at every corner, ramp delay included.
