# ngspice wrdata reader

from pathlib import Path

import numpy as np

SCALES = ("time", "v-sweep", "i-sweep", "frequency")


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: file is empty")

    # check header
    names = lines[0]
    if names[0] not in SCALES:
        raise ValueError(f"{path}: header must start with a scale ({', '.join(SCALES)}), found {names[0]!r}")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in header")
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two data rows")

    # parse rows
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric value") from None
    data = np.array(rows)

    # check values
    if not np.all(np.isfinite(data)):
        row = np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0] + 2
        raise ValueError(f"{path}:{row}: nan or inf value")
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = np.flatnonzero(steps <= 0)[0] + 3
        raise ValueError(f"{path}:{row}: {names[0]} does not increase")
    return {name: data[:, column] for column, name in enumerate(names)}
