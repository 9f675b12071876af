# ----------------------------------------------------------------------------
# spicedata.py  reads ngspice wrdata tables
# ----------------------------------------------------------------------------
"""Tables written by ``wrdata`` with ``wr_singlescale`` and ``wr_vecnames`` set."""

from pathlib import Path

import numpy as np


class DataError(ValueError):
    """A table is missing, empty or not what the bench wrote."""


def read_table(path, needed=()):
    """Columns of a wrdata file by lower-case name, each a float array."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")
    names = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise DataError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise DataError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: non-finite value")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in needed if name not in columns]
    if missing:
        raise DataError(f"{path}: missing columns {', '.join(missing)}")
    return columns
