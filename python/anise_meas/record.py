# ----------------------------------------------------------------------------
# record.py: reader for ngspice wrdata records
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

PRINTED_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class RecordError(ValueError):
    """A simulation record that cannot be measured."""


def _column(header, name):
    key = name.lower()
    if key in header:
        return header[key]

    # ngspice names node voltages v(node)
    wrapped = f"v({key})"
    if wrapped in header:
        return header[wrapped]
    raise RecordError(f"no vector {name!r} in record (has {', '.join(header)})")


def read_record(path, names=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by "time" and by each requested name, or
    by every column's own name when names is None.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"cannot read record {path}: {error}") from None

    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise RecordError(f"record {path} is empty")

    # header
    vectors = [word.lower() for word in lines[0].split()]
    if not vectors or vectors[0] != "time":
        raise RecordError(f"record {path} does not start with a time column")
    header = {name: index for index, name in enumerate(vectors)}
    if len(header) != len(vectors):
        raise RecordError(f"record {path} names a column twice")
    if names is None:
        columns = {name: index for name, index in header.items() if index > 0}
    else:
        columns = {name: _column(header, name) for name in names}

    # rows
    if len(lines) < 3:
        raise RecordError(f"record {path} has {len(lines) - 1} rows, at least 2 are needed")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise RecordError(f"record {path}: {error}") from None
    if data.shape[1] != len(vectors):
        raise RecordError(f"record {path}: {data.shape[1]} columns, expected {len(vectors)}")

    # sanity
    if not np.all(np.isfinite(data)):
        raise RecordError(f"record {path} holds NaN or inf")
    # wrdata prints eight digits, so steps far below a microsecond near a fast
    # edge can print as one time; the last of such a run is kept
    time = data[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        raise RecordError(f"record {path}: time runs backwards")
    keep = np.append(step > 0, True)
    data = data[keep]
    if len(data) < 2:
        raise RecordError(f"record {path}: fewer than 2 distinct times")
    time = data[:, 0]

    record = {"time": time}
    for name, index in columns.items():
        record[name] = data[:, index].copy()
    return record


def read_printed(path, names):
    """Values of "name = number" lines that an ngspice print wrote to a file.

    Every requested name must appear exactly once with a finite number.
    """
    path = Path(path)
    found = read_figures(path)

    values = {}
    for name in names:
        key = name.lower()
        if key not in found:
            raise RecordError(f"{path}: no value of {name}")
        if not np.isfinite(found[key]):
            raise RecordError(f"{path}: {name} is {found[key]}")
        values[name] = found[key]
    return values


def read_figures(path):
    """Every "name = number" line of a file, keyed by lower-case name.

    A line of any other form, or a name printed twice, fails the read.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from None

    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = PRINTED_LINE.match(line)
        if not match:
            raise RecordError(f"{path}: cannot read line {line.strip()!r}")
        name = match.group(1).lower()
        if name in found:
            raise RecordError(f"{path}: {name} is printed twice")
        try:
            found[name] = float(match.group(2))
        except ValueError:
            raise RecordError(f"{path}: {name} = {match.group(2)!r} is no number") from None
    if not found:
        raise RecordError(f"{path} holds no figure")
    return found
