# ----------------------------------------------------------------------------
# iq_post.py: quiescent current by PG state from the iq records
# ----------------------------------------------------------------------------
import os
import pathlib

from anise_bench import NODES, figure, main
from anise_meas.rails import read_checked
from anise_meas.supply import quiescent_figures, window_mean
from anise_meas.thresholds import pg_state

# EN rises at 300 us; the average starts well after PG has settled
T_FROM = 0.9e-3
T_TO   = 1.2e-3


def body():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    runs = []
    for code in (0, 31):
        record = read_checked(folder / f"iq_code{code}.txt", NODES + ("i(vsrc)",))
        time = record["time"]
        state = pg_state(time, record["v(vstore)"], record["v(pg)"], T_FROM, T_TO)
        current = -1e9 * window_mean(time, record["i(vsrc)"], T_FROM, T_TO)
        runs.append((code, state, current))

    for name, value in quiescent_figures(runs).items():
        figure(name, value)


main(body)
