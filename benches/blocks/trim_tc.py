# ----------------------------------------------------------------------------
# trim_tc.py: trimmed rising threshold at 0, 27 and 70 C
# ----------------------------------------------------------------------------
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from anise_bench import Bench, figure, main  # noqa: E402

TEMPS = (0, 27, 70)


def body():
    bench = Bench("trim_tc")
    code = bench.trim()

    rise = {}
    for temp in TEMPS:
        ramp = bench.corner_ramp(f"ramp_{temp}c", code, temp=temp)
        rise[temp] = ramp.vth_rise

    figure("code", code)
    for temp in TEMPS:
        figure(f"vth_rise_{temp}c_v", rise[temp])
    figure("drift_cold_mv", 1e3 * (rise[0] - rise[27]))
    figure("drift_hot_mv", 1e3 * (rise[70] - rise[27]))
    figure("drift_worst_mv", 1e3 * max(abs(rise[0] - rise[27]), abs(rise[70] - rise[27])))
    figure("vth_rise_lowest_v", min(rise.values()))
    figure("vth_rise_highest_v", max(rise.values()))
    figure("same_die", bench.same_die())


main(body)
