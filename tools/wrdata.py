# =============================================================================
# wrdata.py : numeric columns of an ngspice wrdata file
# =============================================================================

import math


def read_columns(path, count, error, skip=0, minimum=1, order=None):
    """Rows of count finite numbers, or error raised with the file and line.

    skip drops that many header lines. order "rising" demands that the first
    column rise from row to row, and "not falling" that it never fall.
    """
    if order not in (None, "rising", "not falling"):
        raise ValueError(f"unknown order {order!r}")
    rows = []
    try:
        handle = open(path)
    except OSError as problem:
        raise error(f"cannot read {path}: {problem.strerror}")
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if number <= skip or not fields:
                continue
            if len(fields) != count:
                raise error(f"{path}:{number}: expected {count} columns, got {len(fields)}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise error(f"{path}:{number}: not a number: {line.strip()!r}")
            if not all(math.isfinite(value) for value in row):
                raise error(f"{path}:{number}: not finite")
            if rows and order and (row[0] < rows[-1][0] or (order == "rising" and row[0] == rows[-1][0])):
                raise error(f"{path}:{number}: the first column does not rise")
            rows.append(row)
    if len(rows) < minimum:
        raise error(f"{path}: only {len(rows)} rows, fewer than {minimum}")
    return rows
