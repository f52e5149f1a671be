# ----------------------------------------------------------------------------
# plant_file.py    Parameter files of the real-number plant
# ----------------------------------------------------------------------------
"""Writes and reads the plain-text parameter files of the plant: '#' comments and lines 'name i j value',
SI units. Both directions check every name, index and value, so a file the plant would refuse never leaves
here, and a garbled file never comes back in."""

import math
from pathlib import Path

import numpy as np

BANDS = 32
AMP_CODES = 16
SCALARS = ("temp_c", "fref_hz", "duty", "r_ohm", "c1_f", "c2_f", "pre_v", "vlo_v", "vhi_v", "win_tau_s",
           "amp_ref", "ahi_v", "alo_v", "isamp_amp_v", "tsample_s", "tp_s", "far_s", "div_delay_s", "pfd_min_s",
           "isearch_a", "dz_search_s", "itrack_a", "dz_track_s", "vco_start_s", "det_settle_s")
POSITIVE = ("fref_hz", "r_ohm", "c1_f", "c2_f", "win_tau_s", "isamp_amp_v", "tp_s", "far_s", "pfd_min_s",
            "isearch_a", "itrack_a")
VECTORS = ("vgrid_v", "fdac_hz", "famp_hz", "amp_v", "isamp_t_s", "isamp_a")
MAX_GRID = 32
MAX_PUMP = 256


class ParameterError(ValueError):
    pass


def check(params):
    """Raises on anything the plant would refuse or that cannot be a fitted plant."""
    missing = [name for name in SCALARS + VECTORS + ("f_hz",) if name not in params]
    if missing:
        raise ParameterError(f"missing {', '.join(missing)}")
    for name in SCALARS:
        value = params[name]
        if not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
            raise ParameterError(f"{name} = {value!r} is not a finite number")
    for name in POSITIVE:
        if params[name] <= 0:
            raise ParameterError(f"{name} must be positive, not {params[name]}")
    if not 0 < params["duty"] < 0.75:
        raise ParameterError("duty must lie between 0 and 0.75")
    if params["vhi_v"] <= params["vlo_v"]:
        raise ParameterError("vhi_v must exceed vlo_v")
    if params["ahi_v"] <= params["alo_v"]:
        raise ParameterError("ahi_v must exceed alo_v")
    if params["det_settle_s"] < 0:
        raise ParameterError("det_settle_s must not be negative")
    if params["amp_ref"] != int(params["amp_ref"]) or not 0 <= params["amp_ref"] < AMP_CODES:
        raise ParameterError("amp_ref is not an amp code")

    grid = np.asarray(params["vgrid_v"], float)
    if not 6 <= grid.size <= MAX_GRID or np.any(np.diff(grid) <= 0) or grid[0] > 0.25 or grid[-1] < 0.95:
        raise ParameterError("vgrid_v must rise through 6 to 32 points spanning 0.25 to 0.95 V")
    table = np.asarray(params["f_hz"], float)
    if table.shape != (BANDS, grid.size) or not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ParameterError(f"f_hz must be {BANDS} by {grid.size} positive frequencies")
    for name, size in (("fdac_hz", BANDS), ("famp_hz", BANDS), ("amp_v", AMP_CODES)):
        values = np.asarray(params[name], float)
        if values.shape != (size,) or not np.all(np.isfinite(values)):
            raise ParameterError(f"{name} must hold {size} finite values")
    if np.any(np.asarray(params["amp_v"]) <= 0):
        raise ParameterError("amp_v must be positive")
    times, currents = np.asarray(params["isamp_t_s"], float), np.asarray(params["isamp_a"], float)
    if not 4 <= times.size <= MAX_PUMP or times.shape != currents.shape or np.any(np.diff(times) <= 0):
        raise ParameterError("isamp_t_s must rise through 4 to 256 points, one isamp_a each")
    if not np.all(np.isfinite(currents)):
        raise ParameterError("isamp_a must be finite")


def write(path, params, comments=()):
    check(params)
    lines = [f"# {line}" for line in comments]
    for name in SCALARS:
        value = int(params[name]) if name == "amp_ref" else float(params[name])
        lines.append(f"{name} 0 0 {value!r}")
    for name in VECTORS:
        lines += [f"{name} {index} 0 {float(value)!r}" for index, value in enumerate(params[name])]
    for band, row in enumerate(np.asarray(params["f_hz"], float)):
        lines += [f"f_hz {band} {point} {float(value)!r}" for point, value in enumerate(row)]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read(path):
    """The parameters of a file as written above; any line that is not 'name i j value' raises."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    scalars, entries = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        words = text.split()
        try:
            if len(words) != 4:
                raise ValueError
            name, i, j, value = words[0], int(words[1]), int(words[2]), float(words[3])
        except ValueError:
            raise ParameterError(f"{path} line {number}: expected 'name i j value'") from None
        if name in SCALARS:
            if (i, j) != (0, 0) or name in scalars:
                raise ParameterError(f"{path} line {number}: {name} repeated or indexed")
            scalars[name] = value
        elif name in VECTORS or name == "f_hz":
            key = (name, i, j)
            if key in entries or i < 0 or j < 0 or (name != "f_hz" and j != 0):
                raise ParameterError(f"{path} line {number}: bad or repeated index of {name}")
            entries[key] = value
        else:
            raise ParameterError(f"{path} line {number}: unknown parameter {name}")
    params = dict(scalars)
    for name in VECTORS:
        indices = sorted(i for (entry, i, _) in entries if entry == name)
        if indices != list(range(len(indices))):
            raise ParameterError(f"{path}: {name} has gaps")
        params[name] = np.array([entries[(name, i, 0)] for i in indices])
    points = len(params.get("vgrid_v", []))
    try:
        params["f_hz"] = np.array([[entries[("f_hz", band, k)] for k in range(points)] for band in range(BANDS)])
    except KeyError as missing:
        raise ParameterError(f"{path}: f_hz {missing.args[0][1]} {missing.args[0][2]} missing") from None
    if len([key for key in entries if key[0] == "f_hz"]) != BANDS * points:
        raise ParameterError(f"{path}: f_hz entries off the grid")
    if "amp_ref" in params:
        params["amp_ref"] = int(params["amp_ref"])
    check(params)
    return params


def shifted(params, offset_hz, temp_c=None):
    """A copy whose VCO table is moved by offset_hz at every code and point (and, if given, another
    temperature label), to move the loop's operating point."""
    copy = dict(params)
    copy["f_hz"] = np.asarray(params["f_hz"], float) + offset_hz
    if temp_c is not None:
        copy["temp_c"] = temp_c
    return copy
