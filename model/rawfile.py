# ----------------------------------------------------------------------------
# rawfile.py    ngspice binary raw file reader
# ----------------------------------------------------------------------------
"""Reads the real-valued binary raw files that ngspice writes with `write`."""

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def read(path):
    """Vectors of the first plot as {name: array}, names in lower case. Anything short of a whole file raises."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawFileError(f"{path}: no 'Binary:' section (only binary raw files are read)")
    header = data[:marker].decode("latin-1").splitlines()

    fields, names, in_variables = {}, [], False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) >= 3 and words[0].isdigit():
                names.append(words[1].lower())
                continue
            in_variables = False
        key, _, value = line.partition(":")
        if key.strip() == "Variables":
            in_variables = True
        elif value:
            fields[key.strip()] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header has no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise RawFileError(f"{path}: complex data is not read")
    if len(names) != count:
        raise RawFileError(f"{path}: {len(names)} variables listed, header says {count}")

    body = data[marker + len(b"Binary:\n"):]
    expected = count * points * 8
    if points < 2 or len(body) < expected:
        raise RawFileError(f"{path}: {len(body)} data bytes, {expected} expected for {points} points")
    table = np.frombuffer(body[:expected], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds values that are not finite")
    vectors = {name: table[:, index].copy() for index, name in enumerate(names)}
    if np.any(np.diff(vectors[names[0]]) < 0):
        raise RawFileError(f"{path}: scale '{names[0]}' does not rise")
    return vectors
