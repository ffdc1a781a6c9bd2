# ----------------------------------------------------------------------------
# core_trip_post.py: trip point and RDY lead of the core alone
# ----------------------------------------------------------------------------
import os
import pathlib

import numpy as np

from anise_bench import figure, main
from anise_meas.rails import read_checked
from anise_meas.thresholds import NoCrossing, pg_edges

NODES = ("v(vstore)", "v(cmpo)", "v(rdy)", "v(xcore.vref)", "v(xcore.vsense)")

# Start of the 0.1 V/ms ramp at 0.9 V; CMPO must be low there
SLOW_START = 1.4e-3


def first_edge(time, vstore, signal, name):
    for edge in pg_edges(time, vstore, signal):
        if edge.kind == "rise":
            return edge
    raise NoCrossing(f"{name} never rises")


def body():
    record = read_checked(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "core_trip.txt", NODES)
    time, vstore = np.asarray(record["time"]), np.asarray(record["v(vstore)"])
    slow = time >= SLOW_START
    trip = first_edge(time[slow], vstore[slow], np.asarray(record["v(cmpo)"])[slow], "CMPO")
    ready = first_edge(time, vstore, record["v(rdy)"], "RDY")

    figure("vth_rise_v", trip.vstore)
    figure("rdy_lead_ms", 1e3 * (trip.time - ready.time), 4)


main(body)
