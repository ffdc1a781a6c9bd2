# ----------------------------------------------------------------------------
# startup_post.py: time from the supply's final value to RDY and VREF settled
# ----------------------------------------------------------------------------
import os
import pathlib

from anise_bench import NODES, figure, main
from anise_meas.rails import read_checked
from anise_meas.settle import startup_settle


def settle(folder, name):
    record = read_checked(folder / f"startup_{name}.txt", NODES)
    return startup_settle(
        record["time"], record["v(vstore)"], record["v(xdut.rdy)"], record["v(xdut.xcore.vref)"]
    )


def body():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    slow = settle(folder, "1vms")
    fast = settle(folder, "10us")

    figure("settle_us", 1e6 * max(slow.settle, fast.settle), 4)
    figure("settle_1vms_us", 1e6 * slow.settle, 4)
    figure("settle_10us_us", 1e6 * fast.settle, 4)
    figure("rdy_after_vref_us", 1e6 * fast.rdy_after_vref, 4)
    figure("vref_kick_pct", 100 * fast.kick_after_rdy, 4)
    figure("vref_v", fast.vref_final)


main(body)
