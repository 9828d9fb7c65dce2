import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _columns(header):
    # A complex vector is written as two columns under the same name, real part first.
    columns = []
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns.append((name, index, True))
            index += 2
        else:
            columns.append((name, index, False))
            index += 1
    return columns


def read(path, names=None, minimum_rows=2):
    """Named vectors of a wrdata file written with wr_singlescale and wr_vecnames, or all of them"""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing file {path}")
    text = path.read_text(errors="replace")
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path.name} is empty")

    # ngspice ends every line with a newline, so a missing one means the last number may be cut short
    if not text.endswith("\n"):
        raise MeasurementError(f"{path.name} is truncated: no newline at the end")

    header = lines[0].split()
    if _is_number(header[0]):
        raise MeasurementError(f"{path.name} has no header of vector names")
    width = len(header)

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            raise MeasurementError(f"{path.name} line {number}: {len(fields)} fields, expected {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path.name} line {number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path.name} line {number}: NaN or infinite value")
        rows.append(values)
    if len(rows) < minimum_rows:
        raise MeasurementError(f"{path.name} has {len(rows)} data lines, at least {minimum_rows} needed")
    table = np.array(rows)

    found = {}
    for name, index, is_complex in _columns(header):
        key = name.lower()
        if is_complex:
            found[key] = table[:, index] + 1j * table[:, index + 1]
        else:
            found[key] = table[:, index]

    if names is None:
        return found
    result = {}
    for name in names:
        if name.lower() not in found:
            raise MeasurementError(f"{path.name} has no column {name}")
        result[name] = found[name.lower()]
    return result


def scale(vectors, name, path):
    # ngspice repeats a time point at some breakpoints, so the earlier copy is dropped
    values = vectors[name]
    if np.iscomplexobj(values):
        raise MeasurementError(f"{Path(path).name}: {name} is complex")
    steps = np.diff(values)
    if np.any(steps < 0):
        raise MeasurementError(f"{Path(path).name}: {name} does not rise monotonically")
    keep = np.concatenate([steps > 0, [True]])
    return {key: vector[keep] for key, vector in vectors.items()}
