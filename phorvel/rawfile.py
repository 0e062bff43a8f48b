"""ngspice binary raw files (real transient data)."""

from pathlib import Path

import numpy as np


def read(path, partial=False):
    """{vector name (lower case): array} of the last plot in a binary raw file. With PARTIAL, a file that
    ngspice is still writing in batch mode, whose header counts no points yet, is read up to its last whole
    point."""
    data = Path(path).read_bytes()
    plots = {}
    position = 0
    while position < len(data):
        end = data.find(b"Binary:\n", position)
        if end < 0:
            break
        header = data[position:end].decode("latin-1").splitlines()
        count = points = None
        names = []
        flags = ""
        for index, line in enumerate(header):
            key, _, value = line.partition(":")
            key = key.strip().lower()
            if key == "flags":
                flags = value.strip().lower()
            elif key == "no. variables":
                count = int(value)
            elif key == "no. points":
                points = int(value)
            elif key == "variables":
                names = [row.split()[1].lower() for row in header[index + 1:index + 1 + count]]
        if count is None or points is None or len(names) != count:
            raise ValueError(f"{path}: raw header without variables or points")
        if "complex" in flags:
            raise ValueError(f"{path}: complex data is not read here")
        start = end + len(b"Binary:\n")
        if points == 0 and not partial:
            raise ValueError(f"{path}: no points counted, as in a run that has not ended")
        if points == 0:
            points = (len(data) - start) // (count * 8)
            if points < 2:
                raise ValueError(f"{path}: fewer than two points written yet")
        size = count * points * 8
        if start + size > len(data):
            raise ValueError(f"{path}: raw data cut short ({len(data) - start} of {size} bytes)")
        table = np.frombuffer(data[start:start + size], dtype="<f8").reshape(points, count)
        plots = {name: table[:, column].copy() for column, name in enumerate(names)}
        position = start + size
    if not plots:
        raise ValueError(f"{path}: no binary plot")
    return plots
