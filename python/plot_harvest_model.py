# ----------------------------------------------------------------------------
# plot_harvest_model.py: transistor and model harvest records overlaid
# ----------------------------------------------------------------------------
import datetime
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from anise_meas.record import read_record  # noqa: E402


def run_of(folder, record_name):
    """Record, corner and UTC date of one bench run folder."""
    folder = pathlib.Path(folder)
    record = folder / record_name
    if not record.is_file():
        raise SystemExit(f"no {record_name} in {folder}")
    header = (folder / "header.spice").read_text() if (folder / "header.spice").is_file() else ""
    corner = re.match(r"\*\s*(\S+)", header)
    if not corner:
        raise SystemExit(f"no corner in {folder / 'header.spice'}")
    stamp = datetime.datetime.fromtimestamp(record.stat().st_mtime, datetime.timezone.utc)
    return record, corner.group(1), stamp.strftime("%Y-%m-%d")


def main(harvest_folder, model_folder, output):
    transistor_path, corner, transistor_date = run_of(harvest_folder, "harvest.txt")
    model_path, model_corner, model_date = run_of(model_folder, "model_record.txt")
    if model_corner != corner:
        raise SystemExit(f"the harvest run is at {corner} and the model run at {model_corner}")
    names = ["v(vstore)", "v(pg)", "v(boi)"]
    transistors = read_record(transistor_path, names)
    model = read_record(model_path, names)

    figure, (axis, lower) = plt.subplots(
        2, 1, figsize=(7.0, 4.6), dpi=110, sharex=True, gridspec_kw={"height_ratios": (3, 1.3)}
    )

    # VSTORE and PG
    axis.plot(1e3 * transistors["time"], transistors["v(vstore)"], color="tab:blue",
              label="VSTORE, transistors")
    axis.plot(1e3 * transistors["time"], transistors["v(pg)"], color="tab:red", linewidth=0.9,
              label="PG, transistors")
    axis.plot(1e3 * model["time"], model["v(vstore)"], color="black", linestyle="--",
              linewidth=0.8, label="VSTORE, model")
    axis.plot(1e3 * model["time"], model["v(pg)"], color="tab:orange", linestyle="--",
              linewidth=0.8, label="PG, model")
    for level, style in ((1.31, "--"), (1.20, ":")):
        axis.axhline(level, color="grey", linestyle=style, linewidth=0.6)
    axis.set_ylabel("voltage (V)")
    axis.set_ylim(-0.05, 1.75)
    axis.legend(loc="upper right", frameon=False, fontsize=7, ncol=2)
    axis.set_title(
        f"Harvest record at {corner}: extracted core and buffer schematic against the model",
        fontsize=9,
    )

    # BOI
    lower.plot(1e3 * transistors["time"], transistors["v(boi)"], color="tab:green", linewidth=0.9,
               label="BOI, transistors")
    lower.plot(1e3 * model["time"], model["v(boi)"], color="tab:olive", linestyle="--",
               linewidth=0.8, label="BOI, model")
    lower.set_xlabel("time (ms)")
    lower.set_ylabel("voltage (V)")
    lower.set_ylim(-0.05, 1.75)
    lower.legend(loc="upper right", frameon=False, fontsize=7, ncol=2)

    figure.text(
        0.01, 0.01,
        f"signoff sim signoff/anise.toml harvest --corner {corner} ({transistor_date}) and "
        f"model --corner {corner} ({model_date})",
        fontsize=6, color="dimgrey",
    )
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output)
    print(f"wrote {output} from {transistor_path} and {model_path}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_harvest_model.py HARVEST_RUN MODEL_RUN OUTPUT.png")
    main(*sys.argv[1:])
