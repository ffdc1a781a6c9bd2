# ----------------------------------------------------------------------------
# rails.py: saved node voltages against the supply rails
# ----------------------------------------------------------------------------

import re

import numpy as np

from .record import RecordError, read_record

# The kit's res_xhigh_po has false solutions hundreds of volts away, and a
# run that visits one can still print plausible figures, so a node outside
# -0.1 V .. VSTORE + 0.1 V at any time point voids the run.
RAIL_MARGIN = 0.1

_VOLTAGE = re.compile(r"^v\([^(),]+\)$")
_CURRENT = re.compile(r"^(i\([^()]+\)|\S+#branch)$")


class RailError(RecordError):
    """A node left the supply rails, so the run is no figure."""


def _kind(name):
    if _VOLTAGE.match(name):
        return "voltage"
    if _CURRENT.match(name):
        return "current"
    raise RailError(f"column {name!r} is neither a node voltage nor a current")


def check_rails(record, required=(), bench_state=(), vstore="v(vstore)", margin=RAIL_MARGIN):
    """Check every node voltage of a record against -margin .. VSTORE + margin.

    Currents and the named bench-state columns (latches of the testbench,
    not nodes of the macro) are left out. Every required name must be in
    the record. Returns the names checked.
    """
    names = [name for name in record if name != "time"]
    for name in list(required) + list(bench_state) + [vstore]:
        if name not in record:
            raise RailError(f"the record has no column {name}")
    supply = np.asarray(record[vstore], dtype=float)
    time = np.asarray(record["time"], dtype=float)

    checked = []
    for name in names:
        if _kind(name) != "voltage" or name in bench_state:
            continue
        values = np.asarray(record[name], dtype=float)
        if values.shape != supply.shape or not np.all(np.isfinite(values)):
            raise RailError(f"column {name} is short or not finite")
        below = values < -margin
        above = values > supply + margin
        outside = np.flatnonzero(below | above)
        if outside.size:
            index = outside[0]
            raise RailError(
                f"{name} = {values[index]:.6g} V with VSTORE = {supply[index]:.6g} V "
                f"at {time[index]:.6g} s, outside {-margin:g} V .. VSTORE + {margin:g} V"
            )
        checked.append(name)
    return checked


def read_checked(path, required, bench_state=(), vstore="v(vstore)"):
    """Read a whole wrdata record and check its rails; returns every column."""
    record = read_record(path)
    check_rails(record, required, bench_state, vstore)
    return record


def check_level(name, value, vstore, margin=RAIL_MARGIN):
    """Check one operating-point voltage against the rails of its VSTORE."""
    if not (np.isfinite(value) and np.isfinite(vstore)):
        raise RailError(f"{name} = {value} V at VSTORE = {vstore} V is not finite")
    if value < -margin or value > vstore + margin:
        raise RailError(
            f"{name} = {value:.6g} V at VSTORE = {vstore:.6g} V, "
            f"outside {-margin:g} V .. VSTORE + {margin:g} V"
        )
    return value


def check_sweep(name, lowest, highest_over_vstore, margin=RAIL_MARGIN):
    """Check a DC sweep's lowest value and its largest excess over VSTORE."""
    if not (np.isfinite(lowest) and np.isfinite(highest_over_vstore)):
        raise RailError(f"{name}: the sweep's extremes are not finite")
    if lowest < -margin:
        raise RailError(f"{name} falls to {lowest:.6g} V on the sweep, below {-margin:g} V")
    if highest_over_vstore > margin:
        raise RailError(
            f"{name} rises {highest_over_vstore:.6g} V above VSTORE on the sweep, more than {margin:g} V"
        )
    return lowest, highest_over_vstore
