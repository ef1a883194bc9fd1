"""Reading what the benches write with ngspice's wrdata, and printing figures."""

import math
import os
import sys

import numpy as np


class MeasureError(RuntimeError):
    """A figure that cannot be taken from the data at hand."""


def run_dir():
    """The folder of the current run: $SIGNOFF_DIR under signoff, else the working folder."""
    return os.environ.get("SIGNOFF_DIR", os.getcwd())


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    The scale comes first. A vector written as two columns of the same name is complex.
    Returns a dict of numpy arrays, keyed by the names in the header.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"no data rows in {path}")
    names, rows = lines[0], lines[1:]
    try:
        table = np.array([[float(x) for x in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"unparsed row in {path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise MeasureError(f"rows of {path} do not match its {len(names)} columns")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"non-finite value in {path}")

    vectors = {}
    column = 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    return vectors


def vector(vectors, name, path=""):
    if name not in vectors:
        raise MeasureError(f"no vector {name} in {path or 'the data'}")
    return vectors[name]


def log_crossing(frequency, magnitude, level):
    """First frequency at which magnitude falls below level, interpolated in log-log.

    Returns (frequency, index of the first point below, share of the way from the point before).
    """
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise MeasureError(f"the response never falls below {level:g} within the sweep")
    index = below[0]
    if index == 0:
        raise MeasureError(f"the response is already below {level:g} at the lowest frequency")
    log_f = np.log10(frequency[index - 1 : index + 1])
    log_m = np.log10(magnitude[index - 1 : index + 1]) - np.log10(level)
    share = log_m[0] / (log_m[0] - log_m[1])
    return float(10 ** (log_f[0] + share * (log_f[1] - log_f[0]))), int(index), float(share)


def report(figures, stream=None):
    """Print figures as 'name = number'; a missing or non-finite figure is an error."""
    stream = stream or sys.stdout
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"figure {name} has no finite value")
        stream.write(f"{name} = {value:.6g}\n")


def main_guard(function):
    """Run a post script; any measurement error exits non-zero with its reason."""
    try:
        function()
    except MeasureError as error:
        sys.stderr.write(f"measure: {error}\n")
        sys.exit(1)
