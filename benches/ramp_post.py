# ----------------------------------------------------------------------------
# ramp_post.py: thresholds and lag from the ramp record
# ----------------------------------------------------------------------------
import os
import pathlib

from anise_bench import NODES, RAMP_SPLIT, figure, main
from anise_meas.rails import read_checked
from anise_meas.thresholds import ramp_pair


def body():
    record = read_checked(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "ramp.txt", NODES)
    slow, fast = ramp_pair(record["time"], record["v(vstore)"], record["v(pg)"], RAMP_SPLIT)

    # The comparator trips a fixed delay late, so its lag grows in
    # proportion to the slope (the discharge bench's falling thresholds from
    # 0.1 to 5 V/ms lie within 0.9 mV of a line), and the 0.1 and 1 V/ms
    # ramps give the lag at 0.1 V/ms as a ninth of their difference.
    lag_rise = (fast.vth_rise - slow.vth_rise) / 9.0
    lag_fall = (slow.vth_fall - fast.vth_fall) / 9.0

    figure("vth_rise_v", slow.vth_rise)
    figure("vth_fall_v", slow.vth_fall)
    figure("hyst_mv", 1e3 * (slow.vth_rise - slow.vth_fall), 4)
    figure("vth_rise_1vms_v", fast.vth_rise)
    figure("vth_fall_1vms_v", fast.vth_fall)
    figure("lag_rise_mv", 1e3 * lag_rise, 3)
    figure("lag_fall_mv", 1e3 * lag_fall, 3)


main(body)
