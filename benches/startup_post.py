# ----------------------------------------------------------------------------
# startup_post.py: time from the supply's final value to RDY and VREF settled
# ----------------------------------------------------------------------------
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))
from anise_meas.record import read_record
from anise_meas.settle import startup_settle

names = ["v(vstore)", "v(xdut.rdy)", "v(xdut.xcore.vref)"]
record = read_record(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "startup.txt", names)
result = startup_settle(record["time"], record["v(vstore)"], record["v(xdut.rdy)"], record["v(xdut.xcore.vref)"])

print(f"settle_us = {1e6 * result.settle:.4g}")
print(f"rdy_after_vref_us = {1e6 * result.rdy_after_vref:.4g}")
print(f"vref_v = {result.vref_final:.5g}")
