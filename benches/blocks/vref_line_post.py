# ----------------------------------------------------------------------------
# vref_line_post.py: VREF line error below 1.5 V
# ----------------------------------------------------------------------------
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "python"))
from anise_meas.record import read_record

names = ["v(vstore)", "v(vref)", "v(vbp)", "v(rdy)", "v(xvref.vg3)", "v(xvref.vg5)", "v(xvref.mid)", "v(xvref.vg1)"]
record = read_record(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "vref_line.txt", names)
time, vstore, vref = record["time"], record["v(vstore)"], record["v(vref)"]

# every node inside the rails
for name in names[1:]:
    if np.any(record[name] < -0.1) or np.any(record[name] > vstore + 0.1):
        sys.exit(f"{name} leaves the rails")

# falling ramp only
falling = time > 3.0e-3
vstore, vref = vstore[falling], vref[falling]
order = np.argsort(vstore)
vref_15 = float(np.interp(1.5, vstore[order], vref[order]))
vref_195 = float(np.interp(1.94, vstore[order], vref[order]))
error = np.abs(vref - vref_15)

# lowest VSTORE with the error within 1 mV everywhere above it
bad = vstore[error > 1e-3]
low_ok = float(bad.max()) if bad.size else float(vstore.min())
above = vstore >= 1.15
print(f"vref_15_v = {vref_15:.5f}")
print(f"line_195_mv = {1e3 * (vref_195 - vref_15):.3f}")
print(f"line_err_115_mv = {1e3 * float(error[above].max()):.3f}")
print(f"vref_ok_from_v = {low_ok:.4f}")
