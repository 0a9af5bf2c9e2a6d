import math
import pathlib

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path.name}: empty")

    names = lines[0].split()
    if is_number(names[0]):
        raise MeasureError(f"{path.name}: no header line of vector names")
    if len(set(names)) != len(names):
        # a complex vector is written as two columns under one name
        raise MeasureError(f"{path.name}: repeated column name (complex vector?)")
    if len(lines) < 2:
        raise MeasureError(f"{path.name}: no data rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path.name}:{number}: {len(fields)} values for {len(names)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path.name}:{number}: unreadable number")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path.name}:{number}: value is not finite")
        rows.append(values)
    data = np.array(rows)
    return {name: data[:, k] for k, name in enumerate(names)}


def read_facts(path):
    """Lines 'key value ...' of a bench's text file, as (key, [values]) in order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing")
    facts = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields:
            facts.append((fields[0], fields[1:]))
    return facts


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def column(trace, name, source="data"):
    if name not in trace:
        raise MeasureError(f"{source}: no column {name}")
    return trace[name]


def scale(trace, name, source="data", strict=False):
    """The first column, checked to be the named scale and never to fall."""
    first = next(iter(trace))
    if first != name:
        raise MeasureError(f"{source}: first column is {first}, expected {name}")
    values = trace[first]
    steps = np.diff(values)
    if np.any(steps < 0) or (strict and np.any(steps == 0)) or values[-1] <= values[0]:
        raise MeasureError(f"{source}: {name} does not rise through the file")
    return values
