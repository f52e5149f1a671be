# model: bandwidth and peaking at the window edges

The model bench misses the bandwidth and peaking rows at the window edges at every corner, and at the lock point
at slow (model bench, model). The figures are listed below in MHz and dB.

| Corner | Lock point | vlo | vhi |
|---|---|---|---|
| typ | 5.45, 0.88 | 2.29, 1.54 | 2.26, 1.57 |
| slow | 1.56, 1.78 | 1.85, 1.54 | 1.14, 2.38 |
| fast | 5.65, 1.00 | 1.89, 2.12 | 3.72, 1.30 |

The fitted Kvco at vlo and vhi is 86 and 85 MHz/V at typ, 103 and 60 at slow and 60 and 124 at fast, against the
plan's 110 to 140 MHz/V, while it reaches 198 MHz/V at the lock point at typ. Kd is 4.4, 2.6 and 5.6 uA/rad at typ,
slow and fast against the plan's 6, so the loop gain at slow is 0.35 of nominal even at the lock point. The fixes
belong to the VCO's varactor curve over the window and to the sampler's gain at slow; the bench will be rerun on
the redesigned blocks.
