# ----------------------------------------------------------------------------
# fit_filter.py    Loop filter components and preset value
# ----------------------------------------------------------------------------
"""R, C1 and C2 of the loop filter from its impedance at vctrl over frequency, and the preset value from its
operating point with pre high."""

import numpy as np

import fit_deck

FREQUENCIES = np.geomspace(1e4, 3e9, 24)


class FilterError(fit_deck.FitError):
    pass


def filter_deck(corner, temp=None):
    vdd = corner.vdd
    return fit_deck.head(corner, "filter", temp) + f"""
vdd     vdd     0  {vdd}
vpre    pre_in  0  0
rpre    pre_in  pre 200
vpre2   pre2_in 0  {vdd}
rpre2   pre2_in pre2 200
* A 1 A ac current into vctrl reads the impedance directly; the second filter is held in preset.
iin     0       vctrl dc 0 ac 1
xlpf    vdd 0 vctrl pre lpf
xlpf2   vdd 0 vset pre2 lpf

.control
set num_threads=1
ac dec 4 {FREQUENCIES[0]:.4e} {FREQUENCIES[-1]:.4e}
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
wrdata fit_filter.txt zr zi
op
print v(vset)
.endc
.end
"""


def read_impedance(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FilterError(f"{path}: {error}") from None
    if table.shape[1] != 4 or table.shape[0] < 8:
        raise FilterError(f"{path}: {table.shape} table, 4 columns and 8 rows expected")
    return table[:, 0], table[:, 1] + 1j * table[:, 3]


def fit_filter(corner, temp=None):
    log = fit_deck.run(corner, "fit_filter", filter_deck(corner, temp), raw=False)
    frequency, impedance = read_impedance(corner.folder / "fit_filter.txt")
    result = fit_rc(frequency, impedance)
    result["pre_v"] = fit_deck.printed(log, "v(vset)")
    return result


def admittance(frequency, r, c1, c2):
    w = 2j * np.pi * np.asarray(frequency, float)
    return w * c2 + w * c1 / (1 + w * r * c1)


def fit_rc(frequency, impedance):
    """R, C1, C2 of Y = jw C2 + jw C1 / (1 + jw R C1): grid search over tau = R C1, C1 and C2 by least squares
    on the admittance, weighted so every frequency counts alike."""
    frequency, impedance = np.asarray(frequency, float), np.asarray(impedance, complex)
    y = 1.0 / impedance
    w = 2j * np.pi * frequency
    best = None
    for tau in np.geomspace(1e-10, 1e-5, 400):
        columns = np.column_stack([w, w / (1 + w * tau)]) / np.abs(y)[:, None]
        target = y / np.abs(y)
        matrix = np.vstack([columns.real, columns.imag])
        (c2, c1), *_ = np.linalg.lstsq(matrix, np.concatenate([target.real, target.imag]), rcond=None)
        residual = float(np.sum(np.abs(columns @ np.array([c2, c1]) - target) ** 2))
        if c1 > 0 and c2 > 0 and (best is None or residual < best[0]):
            best = (residual, tau, c1, c2)
    if best is None:
        raise FilterError("no positive R, C1, C2 fits the filter impedance")
    _, tau, c1, c2 = best
    error = np.abs(admittance(frequency, tau / c1, c1, c2) * impedance - 1).max()
    return {"r_ohm": tau / c1, "c1_f": c1, "c2_f": c2, "fit_error": float(error)}
