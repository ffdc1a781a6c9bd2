# ----------------------------------------------------------------------------
# trim.py: trimmed thresholds on the 0.1 V/ms up-and-down ramp
# ----------------------------------------------------------------------------
from anise_bench import Bench, figure, main
from anise_meas.thresholds import ramp_thresholds


def body():
    bench = Bench("trim")
    code = bench.trim()

    stimulus = """
vsrc vsrc 0 pwl(0 0 0.9m 0.9 1.4m 0.9 7.4m 1.5 13.4m 0.9)
een  enx 0 vstore 0 1
.save v(vstore) v(pg)
.tran 2u 13.4m
"""
    control = """
run
wrdata ramp.txt v(vstore) v(pg)
"""
    bench.run(bench.deck("ramp", code, stimulus, control))
    record = bench.record("ramp", ["v(vstore)", "v(pg)"])
    result = ramp_thresholds(record["time"], record["v(vstore)"], record["v(pg)"])

    figure("code", code)
    figure("vth_untrimmed_27c_v", bench.v_untrimmed)
    figure("vth_rise_v", result.vth_rise)
    figure("vth_fall_v", result.vth_fall)
    figure("hyst_mv", 1e3 * (result.vth_rise - result.vth_fall))
    figure("pg_edges", result.edges)
    figure("same_die", bench.same_die())


main(body)
