# ======================================================================
# records.py  Reader for the transient records of the benches
# ======================================================================

import io
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    pass


class Record:
    def __init__(self, path, columns):
        self.path = Path(path)
        self.columns = columns

    def __contains__(self, name):
        return name in self.columns

    def __getitem__(self, name):
        return self.columns[name]

    @property
    def time(self):
        return self.columns["time"]

    @property
    def end(self):
        return float(self.time[-1])

    def at(self, name, times):
        return np.interp(times, self.time, self.columns[name])


def read_record(path, required=(), optional=()):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"record {path} does not exist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"record {path} cannot be read ({error.__class__.__name__})")

    # ngspice ends every row with a newline. A record without a final
    # newline was cut while a row was being written.
    if not text.strip():
        raise RecordError(f"record {path} is empty")
    if not text.endswith("\n"):
        raise RecordError(f"record {path} is truncated inside its last row")

    # Header
    lines = text.split("\n")[:-1]
    names = lines[0].split()
    if "time" not in names:
        raise RecordError(f"record {path} has no time column in its first line")
    if len(set(names)) != len(names):
        raise RecordError(f"record {path} names a column twice")
    missing = [name for name in required if name not in names]
    if missing:
        raise RecordError(f"record {path} lacks column {', '.join(missing)} "
                          f"(it holds {', '.join(names)})")

    # Rows
    numbers = [number for number, line in enumerate(lines[1:], start=2) if line.strip()]
    if len(numbers) < 2:
        raise RecordError(f"record {path} holds fewer than two rows")
    body = "\n".join(lines[1:])
    try:
        table = np.loadtxt(io.StringIO(body), dtype=float, comments=None, ndmin=2)
    except ValueError:
        table = None
    if table is None or table.shape[1] != len(names):
        raise RecordError(f"record {path} is garbled at {_first_bad_row(lines, len(names))}")
    columns = {name: table[:, index] for index, name in enumerate(names)}

    # Values
    present = [name for name in optional if name in columns]
    for name in ["time", *required, *present]:
        bad = np.flatnonzero(~np.isfinite(columns[name]))
        if bad.size:
            raise RecordError(f"record {path} holds a value that is not finite in column "
                              f"{name} at line {numbers[bad[0]]}")
    steps = np.diff(columns["time"])
    if np.any(steps < 0):
        number = numbers[int(np.flatnonzero(steps < 0)[0]) + 1]
        raise RecordError(f"record {path} goes back in time at line {number}")
    if columns["time"][-1] <= columns["time"][0]:
        raise RecordError(f"record {path} spans no time")

    return Record(path, columns)


def _first_bad_row(lines, width):
    rows = [(number, line.split()) for number, line in enumerate(lines[1:], start=2)
            if line.strip()]
    for position, (number, fields) in enumerate(rows):
        where = "its last row" if position == len(rows) - 1 else f"line {number}"
        if len(fields) != width:
            return f"{where}, which has a field count of {len(fields)} for {width} columns"
        for field in fields:
            try:
                float(field)
            except ValueError:
                return f"{where}, which holds a value that is not a number"
    return "a row that cannot be read"
