"""Reader of ngspice wrdata files"""

import math
import pathlib

import numpy as np


class WrdataError(Exception):
    """A wrdata file is missing, empty or garbled."""


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_named(path, error=WrdataError):
    """Return (names, table) of a file written with wr_vecnames and wr_singlescale.

    Every row must hold one finite number under each name. error is the
    exception class raised, so each caller keeps its own.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    with open(path) as handle:
        names = handle.readline().split()
        if not names or any(_is_number(name) for name in names):
            raise error(f"{path}: first line holds no vector names (wrdata needs wr_vecnames)")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names):
                raise error(f"{path}:{number}: garbled, {len(fields)} fields under "
                            f"{len(names)} names")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise error(f"{path}:{number}: garbled, not a number in '{line.strip()}'") from None
            if not all(math.isfinite(value) for value in values):
                raise error(f"{path}:{number}: garbled, value not finite")
            rows.append(values)
    if not rows:
        raise error(f"{path}: empty, no data rows")
    return names, np.array(rows)


def read_columns(path, error=WrdataError):
    """Return {lower-case name: column} of a named wrdata file; a repeated name keeps its first column."""
    names, table = read_named(path, error)
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name.lower(), table[:, index])
    return columns


def read_table(path, columns, error=WrdataError):
    """Return a wrdata file with exactly `columns` numeric columns as an array.

    A first line of vector names is skipped. Any other line that is not
    `columns` finite numbers raises, as does a missing or almost empty file or
    a first column (time) that runs backwards.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")

    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if number == 1 and not any(_is_number(field) for field in fields):
                continue
            if len(fields) != columns:
                raise error(f"{path}:{number}: {len(fields)} columns, expected {columns}"
                            " (wrdata needs wr_singlescale)")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise error(f"{path}:{number}: not a number in '{line.strip()}'") from None
            if not all(math.isfinite(value) for value in values):
                raise error(f"{path}:{number}: value is not finite")
            rows.append(values)

    if len(rows) < 2:
        raise error(f"{path}: {len(rows)} data rows, too few to measure")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise error(f"{path}: time runs backwards")
    return table
