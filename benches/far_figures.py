#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# far_figures.py    far edges against the pump's zero-charge point
# ----------------------------------------------------------------------------
"""Reads the far bench's cycle records (far_cycles.txt in $SIGNOFF_DIR) and prints far at the lock point and
far's edge on each side of it. Each record holds the tank delay of one reference cycle (walk_ps), the pump
charge of that cycle, far after its decision and the cycle's role. The zero-charge point is the zero of a
line through the zero and lock cycles' charges. On each side the edge lies midway between the nearest cycle
with far set and the farthest cycle inside it with far clear, or the zero-charge point if there is none. A
side where far stayed clear out to the bench's reach (48 ps) reads as that reach."""

import os
import sys
from pathlib import Path

import numpy as np

HEADER = ["cycle", "walk_ps", "charge_fc", "far", "role"]
ROLES = ("settle", "zero", "lock", "lag", "lead")
REACH_PS = 48.0


class CyclesError(ValueError):
    pass


def read_cycles(path):
    """Records in cycle order. A missing file, a wrong header or a garbled line raises."""
    path = Path(path)
    if not path.is_file():
        raise CyclesError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != HEADER:
        raise CyclesError(f"{path}: the header is not '{' '.join(HEADER)}'")
    records = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            if len(words) != len(HEADER):
                raise ValueError
            cycle, walk, charge, far, role = int(words[0]), float(words[1]), float(words[2]), int(words[3]), words[4]
            if far not in (0, 1) or role not in ROLES or not (np.isfinite(walk) and np.isfinite(charge)):
                raise ValueError
        except ValueError:
            raise CyclesError(f"{path}:{number}: cannot read '{' '.join(words)}'") from None
        if cycle != len(records):
            raise CyclesError(f"{path}:{number}: cycle {cycle} where {len(records)} was due")
        records.append({"walk": walk, "charge": charge, "far": bool(far), "role": role})
    return records


def zero_point(records):
    """Tank delay of zero pump charge, from a line through the zero and lock cycles."""
    points = [(record["walk"], record["charge"]) for record in records if record["role"] in ("zero", "lock")]
    walks = np.array([walk for walk, _ in points])
    if walks.size < 2 or np.ptp(walks) <= 0:
        raise CyclesError("fewer than two tank delays around the lock point")
    slope, offset = np.polyfit(walks, [charge for _, charge in points], 1)
    if slope <= 0:
        raise CyclesError("the pump charge does not rise with the tank delay")
    return -offset / slope


def edge(records, zero, side):
    """Distance from the zero-charge point at which far sets on one side (+1 lag, -1 lead)."""
    role = "lag" if side > 0 else "lead"
    tested = [record for record in records if record["role"] in ("zero", "lock", role)]
    if not any(record["role"] == role for record in tested):
        raise CyclesError(f"no {role} cycle")
    distance = [max(0.0, side * (record["walk"] - zero)) for record in tested]
    set_at = [d for d, record in zip(distance, tested) if record["far"]]
    if not set_at:
        return REACH_PS
    nearest = min(set_at)
    inside = [d for d, record in zip(distance, tested) if not record["far"] and d < nearest]
    return 0.5 * (max(inside, default=0.0) + nearest)


def figures(records):
    locks = [record for record in records if record["role"] == "lock"]
    if len(locks) != 1:
        raise CyclesError(f"{len(locks)} lock cycles, 1 needed")
    zero = zero_point(records)
    return {
        "far_at_lock": int(locks[0]["far"]),
        "far_lag_ps": edge(records, zero, +1),
        "far_lead_ps": edge(records, zero, -1),
        "zero_walk_ps": zero,
    }


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    name = argv[1] if len(argv) > 1 else "far_cycles.txt"
    try:
        values = figures(read_cycles(folder / name))
    except CyclesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
