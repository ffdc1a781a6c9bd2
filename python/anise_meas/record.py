# ----------------------------------------------------------------------------
# record.py: reader for ngspice wrdata records
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np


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


def read_record(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by "time" and by each requested name.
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
