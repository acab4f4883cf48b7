"""Tables that ngspice's wrdata writes with wr_vecnames and wr_singlescale."""

import numpy


def read_table(path, columns):
    """Column name to numbers, after checking that every one of columns is there."""
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path} holds no samples")

    # header
    names = lines[0][1]
    for name in columns:
        if name not in names:
            raise ValueError(f"{path} has no column {name}")
    if len(set(names)) != len(names):
        raise ValueError(f"{path} repeats a column name in its header")

    # samples
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise ValueError(f"{path} line {number} has {len(fields)} fields where the header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path} line {number} does not parse: {' '.join(fields)}") from None
    return dict(zip(names, numpy.array(rows).T))
