# ----------------------------------------------------------------------------
# trim.py: trimmed thresholds on the 0.1 and 1 V/ms ramps
# ----------------------------------------------------------------------------
from anise_bench import Bench, figure, main


def body():
    bench = Bench("trim")
    code = bench.trim()

    slow, fast = bench.corner_ramp("ramp", code, fast=True)

    figure("code", code)
    figure("vth_untrimmed_27c_v", bench.v_untrimmed)
    figure("vth_rise_v", slow.vth_rise)
    figure("vth_fall_v", slow.vth_fall)
    figure("hyst_mv", 1e3 * (slow.vth_rise - slow.vth_fall))
    figure("pg_edges", slow.edges)
    figure("vth_rise_1vms_v", fast.vth_rise)
    figure("vth_fall_1vms_v", fast.vth_fall)
    figure("pg_edges_1vms", fast.edges)
    figure("same_die", bench.same_die())


main(body)
