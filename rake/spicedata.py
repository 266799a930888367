"""Tables that ngspice writes with wrdata, under wr_singlescale and wr_vecnames."""

import numpy as np

from .measure import MeasurementError


def _rows(path):
    """The header's names and the numbers below them. A missing file or a line that is not numbers raises."""
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise MeasurementError(f"can't read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no data")
    names = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path} has a line that is not numbers") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasurementError(f"{path} has rows of another width than its header")
    return names, rows


def read_table(path, wanted):
    """Columns of a wrdata file by name."""
    names, rows = _rows(path)
    columns = {}
    for name in wanted:
        if name.lower() not in names:
            raise MeasurementError(f"{path} has no column {name}")
        columns[name] = rows[:, names.index(name.lower())]
    return columns


def read_complex(path, wanted):
    """Complex columns of an AC table, where wrdata writes each vector as a real and an imaginary column under one name twice."""
    names, rows = _rows(path)
    columns = {"frequency": rows[:, 0]}
    for name in wanted:
        place = names.index(name.lower()) if name.lower() in names[1:] else 0
        if not place or names[place + 1:place + 2] != [name.lower()]:
            raise MeasurementError(f"{path} has no complex column {name}")
        columns[name] = rows[:, place] + 1j * rows[:, place + 1]
    return columns
