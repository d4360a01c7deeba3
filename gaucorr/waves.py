# ----------------------------------------------------------------------
# waves.py  reader for ngspice wrdata records
# ----------------------------------------------------------------------
"""A record is written with wr_singlescale and wr_vecnames set: one header
line of vector names, then one row of numbers a time point."""

import sys

import numpy as np


class RecordError(ValueError):
    pass


def read(path, needed=()):
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from error
    if not header or not rows:
        raise RecordError(f"{path} holds no data")

    width = len(header)
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise RecordError(f"{path} line {number}: {len(row)} columns, header has {width}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from error
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path} holds a value that is not a number")

    record = {name.lower(): table[:, column] for column, name in enumerate(header)}
    missing = [name for name in needed if name.lower() not in record]
    if missing:
        raise RecordError(f"{path} lacks {', '.join(missing)}")
    return record


def scale(record):
    """The first column, time or frequency, which must rise."""
    axis = next(iter(record.values()))
    if len(axis) < 2 or np.any(np.diff(axis) < 0):
        raise RecordError("the scale of the record does not rise")
    return axis


def crossings(time, signal, level, rising):
    """Times at which the signal crosses level, by linear interpolation."""
    above = signal > level
    edges = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    share = (level - signal[edges]) / (signal[edges + 1] - signal[edges])
    return time[edges] + share * (time[edges + 1] - time[edges])


def command(name, main, errors):
    """Entry point of a bench post: a refused input exits 1 with its reason."""
    try:
        main(sys.argv[1:])
    except (RecordError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
