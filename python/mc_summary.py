# ----------------------------------------------------------------------------
# mc_summary.py: Monte Carlo summary from a make mc folder
# ----------------------------------------------------------------------------
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from anise_meas.mc import main  # noqa: E402

sys.exit(main())
