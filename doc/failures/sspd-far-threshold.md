# sspd: large-error flag never set

The first comparator (1 um pair at 10 uA, 25 kohm between sources, current references from vbn) never set far, even at a quarter period of error.
Its threshold was near 0.3 V because of the pair's gate-voltage difference and the channel-length modulation of the references at low drain voltage, while the held error peaks near 0.25 V. A wider pair (8 um, l=0.5u) moved the threshold but loaded the hold nodes and cut the sampled amplitude.
The pair is now 4 um at l=0.13u, the side currents are copied four times, and the references were trimmed by simulation.
The threshold still moves with corner: far sets at 20 ps at typ and fast and only at 40 ps at slow.
