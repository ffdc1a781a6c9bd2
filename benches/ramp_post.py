# ----------------------------------------------------------------------------
# ramp_post.py: thresholds and lag from the ramp record
# ----------------------------------------------------------------------------
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))
from anise_meas.record import read_record
from anise_meas.thresholds import ramp_thresholds

# slow ramps end and the 1 V/ms ramps start at 13.4 ms
SPLIT = 13.4e-3

record = read_record(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "ramp.txt", ["v(vstore)", "v(pg)"])
time, vstore, pg = record["time"], record["v(vstore)"], record["v(pg)"]
slow = time < SPLIT
fast = ~slow
slow_result = ramp_thresholds(time[slow], vstore[slow], pg[slow])
fast_result = ramp_thresholds(time[fast], vstore[fast], pg[fast])

# A first stage that integrates trips late by a lag that grows with the
# square root of the slope, so two slopes give the lag at 0.1 V/ms.
lag = (fast_result.vth_rise - slow_result.vth_rise) / (math.sqrt(10.0) - 1.0)

print(f"vth_rise_v = {slow_result.vth_rise:.5f}")
print(f"vth_fall_v = {slow_result.vth_fall:.5f}")
print(f"hyst_mv = {1e3 * (slow_result.vth_rise - slow_result.vth_fall):.2f}")
print(f"vth_rise_1vms_v = {fast_result.vth_rise:.5f}")
print(f"vth_fall_1vms_v = {fast_result.vth_fall:.5f}")
print(f"lag_estimate_mv = {1e3 * lag:.2f}")
