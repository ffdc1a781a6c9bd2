# ----------------------------------------------------------------------------
# plot_mc.py: untrimmed and trimmed threshold histograms
# ----------------------------------------------------------------------------
import csv
import math
import pathlib
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# Columns of the summary CSV and their limits
UNTRIMMED = "trim.vth_untrimmed_27c_v"
RISE      = "vth_rise_trimmed"
FALL      = "vth_fall_trimmed"
LIMITS    = {UNTRIMMED: (1.10, 1.55), RISE: (1.27, 1.35), FALL: (1.20, 1.30)}


def read_summary(path):
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("# Generated"):
        raise SystemExit(f"{path}: not a Monte Carlo summary CSV")
    run = ", ".join(lines[0].split(": ", 1)[-1].split(", ")[:2])
    table = list(csv.DictReader(lines[1:]))
    columns = {}
    for name in (UNTRIMMED, RISE, FALL):
        if not table or name not in table[0]:
            raise SystemExit(f"{path}: no column {name}")
        values = []
        for row in table:
            try:
                value = float(row[name])
            except ValueError:
                continue
            if math.isfinite(value):
                values.append(value)
        if not values:
            raise SystemExit(f"{path}: no value of {name}")
        columns[name] = values
    return run, len(table), columns


def main(summary, output):
    run, samples, columns = read_summary(summary)
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.6, 3.2), dpi=100)

    # untrimmed: code 16 on the trim ramp at 27 C
    left.hist(columns[UNTRIMMED], bins=numpy.arange(1.10, 1.5501, 0.01), color="tab:grey")
    for level in LIMITS[UNTRIMMED]:
        left.axvline(level, color="black", linestyle=":", linewidth=0.8)
    left.set_xlabel("untrimmed rising threshold, code 16, 27 C (V)", fontsize=9)
    left.set_ylabel("samples")

    # trimmed: the 0.1 V/ms ramp at 0 C
    for name, colour, label in ((RISE, "tab:red", "rising"), (FALL, "tab:blue", "falling")):
        right.hist(columns[name], bins=numpy.arange(1.19, 1.3601, 0.0025), color=colour,
                   alpha=0.8, label=label)
        for level in LIMITS[name]:
            right.axvline(level, color=colour, linestyle=":", linewidth=0.8)
    right.set_xlabel("trimmed thresholds, 0 C, 0.1 V/ms (V)", fontsize=9)
    right.legend(loc="upper center", frameon=False, fontsize=8)

    figure.suptitle(f"Monte Carlo, {samples} samples at ss, extracted core and buffer schematic\n"
                    f"run: {run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output} from {summary}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_mc.py SUMMARY.csv OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
