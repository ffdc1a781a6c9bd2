# ----------------------------------------------------------------------------
# noise_post.py: rail check of the noise bench's operating points
# ----------------------------------------------------------------------------
import os
import pathlib
import sys

from anise_bench import main
from anise_meas.rails import check_level, check_sweep
from anise_meas.record import read_printed

NAMES = ["tap_sweep_low", "tap_sweep_over", "vstore_rise", "vsense_rise", "vref_rise",
         "vstore_fall", "vsense_fall", "vref_fall"]


def body():
    values = read_printed(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "noise_taps.txt", NAMES)
    check_sweep("VSENSE", values["tap_sweep_low"], values["tap_sweep_over"])
    for tap in ("rise", "fall"):
        for node in ("vsense", "vref"):
            check_level(f"{node}_{tap}", values[f"{node}_{tap}"], values[f"vstore_{tap}"])
    print("noise taps inside the rails", file=sys.stderr)


main(body)
