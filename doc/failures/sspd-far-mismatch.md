# sspd: far under mismatch

far was read without mismatch until the far bench (benches/far.sp) ran sspd with the top level's bias block over
ten fixed mismatch seeds at typ. Each sample finds the pump's zero-charge point and bisects far's edge on each side
of it to 2.4 ps. The circuit of the time gave the edges below (signoff sim far, schematic, ngspice on PATH), where
39.06 ps means that far stayed clear at the held error's peak.

| Sample | far at the lock point | Lag edge (ps) | Lead edge (ps) | Zero-charge point (ps) |
|---|---|---|---|---|
| 1 | 0 | 15.82 | 18.36 | +2.31 |
| 2 | 1 | 0 | 0.19 | −3.69 |
| 3 | 0 | never set | 28.12 | +2.01 |
| 4 | 0 | 23.01 | 13.61 | −0.48 |
| 5 | 0 | 8.32 | 11.21 | −1.13 |
| 6 | 0 | 34.70 | never set | −10.25 |
| 7 | 0 | 20.78 | never set | +4.43 |
| 8 | 0 | 13.22 | never set | −0.91 |
| 9 | 0 | 17.95 | 21.11 | −2.64 |
| 10 | 0 | 30.36 | never set | −0.24 |

Without mismatch the same bench reads 23.05 and 23.34 ps (signoff sim far --samples 0).
