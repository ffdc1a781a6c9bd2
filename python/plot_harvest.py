# ----------------------------------------------------------------------------
# plot_harvest.py: harvest record plot for the datasheet
# ----------------------------------------------------------------------------
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from anise_meas.record import read_record  # noqa: E402


def main(run_folder, output):
    records = sorted(pathlib.Path(run_folder).rglob("harvest.txt"))
    if not records:
        raise SystemExit(f"no harvest record under {run_folder}")
    record = read_record(records[0], ["v(vstore)", "v(pg)"])
    time_ms = 1e3 * record["time"]

    figure, axis = plt.subplots(figsize=(7.0, 3.2), dpi=110)
    axis.plot(time_ms, record["v(vstore)"], label="VSTORE", color="tab:blue")
    axis.plot(time_ms, record["v(pg)"], label="PG", color="tab:red", linewidth=0.9)
    for level, style in ((1.31, "--"), (1.20, ":")):
        axis.axhline(level, color="grey", linestyle=style, linewidth=0.8)
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("voltage (V)")
    axis.set_ylim(-0.05, 1.6)
    axis.legend(loc="upper right", frameon=False)
    axis.set_title("Harvest record, tt, 27 C, extracted core and buffer schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output} from {records[0]}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_harvest.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
