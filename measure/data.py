"""Readers for wrdata tables and the deck's run.log."""
import math
import os
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """Input that no figure can be taken from."""


class Table:
    """Columns of one wrdata file, looked up by vector name."""

    def __init__(self, path, names, values):
        self.path = Path(path)
        self.names = names
        self.values = values

    def column(self, name):
        key = name.lower()
        for index, label in enumerate(self.names):
            if label.lower() == key:
                return self.values[:, index]
        raise MeasureError(f"{self.path}: no column {name} (has {' '.join(self.names)})")


def read_table(path, columns=()):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [(number, line.split()) for number, line in
             enumerate(path.read_text(errors="replace").splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header
    names = lines[0][1]
    if all(_is_number(name) for name in names):
        raise MeasureError(f"{path}: first line holds numbers, not vector names")
    lowered = [name.lower() for name in names]
    if len(set(lowered)) != len(lowered):
        raise MeasureError(f"{path}: repeated vector name in header")
    if len(lines) == 1:
        raise MeasureError(f"{path}: header without data")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not numeric: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)

    table = Table(path, names, np.array(rows, dtype=float))
    for name in columns:
        table.column(name)
    return table


def check_time(path, time):
    """Time must rise, with ties allowed."""
    # Ties are allowed because wrdata prints nine digits, and two steps a few fs
    # apart late in a run can share a printed time.
    if len(time) < 2 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasureError(f"{path}: time column is not monotonic")


def check_sweep(path, sweep):
    """A sweep must be strictly monotonic in either direction."""
    steps = np.diff(sweep)
    if len(sweep) < 2 or not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError(f"{path}: sweep column is not monotonic")


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_log_values(path, names):
    """Last `name = number` of each name in run.log, as a dict."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    values = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
        found = pattern.findall(text)
        if not found:
            raise MeasureError(f"{path}: no value for {name}")
        if not re.fullmatch(_NUMBER, found[-1]):
            raise MeasureError(f"{path}: {name} = {found[-1]} is not a number")
        values[name] = float(found[-1])
    return values


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def run_folder(given=None):
    """The folder a bench wrote into: the one given, else $SIGNOFF_DIR."""
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no data folder: give --dir or set SIGNOFF_DIR")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    return folder
