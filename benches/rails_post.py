# ----------------------------------------------------------------------------
# rails_post.py: rail check of a plain deck's records
# ----------------------------------------------------------------------------
import os
import pathlib
import sys

from anise_bench import NODES, main
from anise_meas.rails import check_rails
from anise_meas.record import read_record


def body():
    if len(sys.argv) < 2:
        raise ValueError("usage: rails_post.py RECORD...")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    for name in sys.argv[1:]:
        checked = check_rails(read_record(folder / name), NODES)
        print(f"{name}: {len(checked)} nodes inside the rails", file=sys.stderr)


main(body)
