"""Reading what a bench wrote, and failing cleanly when it is not there."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def print_figures(produce):
    """Print each (name, text) that produce() gives, or fail with no figure."""
    try:
        results = produce()
    except MeasureError as error:
        fail(str(error))
    for name, text in results:
        print(f"{name} = {text}")


def report(figures):
    """Print each (name, text) that figures(folder) gives for the run folder, or fail with no figure."""
    folder = os.environ.get("SIGNOFF_DIR") or "."
    print_figures(lambda: figures(folder))


def read_values(path, names):
    """A dictionary of the `name value` or `name = value` lines in `path`, each of `names` once."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file not found")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            if "=" in text:
                fields = [field.strip() for field in text.split("=")]
            else:
                fields = text.split()
            if len(fields) != 2 or not all(fields):
                raise MeasureError(f"{path}:{number}: expected a name and a number, found {text!r}")
            name, value_text = fields
            if name not in names:
                raise MeasureError(f"{path}:{number}: unknown name {name!r}")
            if name in values:
                raise MeasureError(f"{path}:{number}: second value for {name}")
            try:
                value = float(value_text)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {text!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is {value_text}")
            values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return values


def read_table(path, header=None, columns=None, minimum_rows=2):
    """The rows of an ngspice wrdata file as a 2-D array, scale first.

    A file written with wr_vecnames opens with the vector names, which must read `header`
    (a complex vector's name stands twice). A file without names gives its column count.
    """
    if (header is None) == (columns is None):
        raise ValueError("give either the header or the column count")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file not found")
    with open(path) as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    if header is not None:
        number, fields = lines.pop(0)
        if tuple(fields) != tuple(header):
            raise MeasureError(f"{path}:{number}: columns are {' '.join(fields)!r}, "
                               f"expected {' '.join(header)!r}")
        columns = len(header)

    rows = []
    for number, fields in lines:
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value that is not finite")
        rows.append(values)
    if len(rows) < minimum_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, expected at least {minimum_rows}")

    table = np.array(rows).reshape(len(rows), columns)
    if np.any(np.diff(table[:, 0]) <= 0):
        scale = header[0] if header is not None else "scale"
        raise MeasureError(f"{path}: {scale} does not increase")
    return table
