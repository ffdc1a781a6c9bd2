# ----------------------------------------------------------------------------
# ramp_post.py: thresholds and lag from the ramp record
# ----------------------------------------------------------------------------
import math
import os
import pathlib

from anise_bench import NODES, RAMP_SPLIT, figure, main
from anise_meas.rails import read_checked
from anise_meas.thresholds import ramp_pair


def body():
    record = read_checked(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "ramp.txt", NODES)
    slow, fast = ramp_pair(record["time"], record["v(vstore)"], record["v(pg)"], RAMP_SPLIT)

    # A first stage that integrates trips late by a lag that grows with the
    # square root of the slope, so two slopes give the lag at 0.1 V/ms.
    lag = (fast.vth_rise - slow.vth_rise) / (math.sqrt(10.0) - 1.0)

    figure("vth_rise_v", slow.vth_rise)
    figure("vth_fall_v", slow.vth_fall)
    figure("hyst_mv", 1e3 * (slow.vth_rise - slow.vth_fall), 4)
    figure("vth_rise_1vms_v", fast.vth_rise)
    figure("vth_fall_1vms_v", fast.vth_fall)
    figure("lag_estimate_mv", 1e3 * lag, 3)


main(body)
