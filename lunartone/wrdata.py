"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""
from pathlib import Path

import numpy as np


class DataError(ValueError):
    """A bench output file is missing, empty or unreadable."""


def read(path, names=None, min_rows=2):
    """Return {name: array} from a wrdata file; the first column is the scale.

    A complex vector takes two columns under the same name and is returned complex.
    An operating point is one row, so such a file is read with min_rows=1.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 1 + min_rows:
        raise DataError(f"{path}: fewer than {min_rows} data rows")
    header = lines[0].split()
    if not header or any(_is_number(word) for word in header):
        raise DataError(f"{path}: no header of vector names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(header):
            raise DataError(f"{path}:{number}: {len(words)} columns, header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise DataError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    table = np.array(rows)
    if len(table) < min_rows or not np.all(np.isfinite(table)):
        raise DataError(f"{path}: too few rows or a non-finite value")

    data = {"scale": table[:, 0], header[0]: table[:, 0]}
    column = 1
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            data[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            data[name] = table[:, column]
            column += 1

    scale = data["scale"]
    if np.any(np.diff(scale) < 0):
        raise DataError(f"{path}: scale is not monotonic")
    for name in names or ():
        if name not in data:
            raise DataError(f"{path}: no vector {name!r}")
    return data


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True
