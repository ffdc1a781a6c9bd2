# ----------------------------------------------------------------------------
# trim.py: trimmed thresholds on the 0.1 V/ms up-and-down ramp
# ----------------------------------------------------------------------------
from anise_bench import Bench, figure, main


def body():
    bench = Bench("trim")
    code = bench.trim()

    result = bench.corner_ramp("ramp", code)

    figure("code", code)
    figure("vth_untrimmed_27c_v", bench.v_untrimmed)
    figure("vth_rise_v", result.vth_rise)
    figure("vth_fall_v", result.vth_fall)
    figure("hyst_mv", 1e3 * (result.vth_rise - result.vth_fall))
    figure("pg_edges", result.edges)
    figure("same_die", bench.same_die())


main(body)
