# ----------------------------------------------------------------------------
# harvest.py: charge and discharge cycles of the 1.2 nF store
# ----------------------------------------------------------------------------
import numpy

from anise_bench import HARVEST_LATCHES, HARVEST_STIMULUS, Bench, BenchError, figure, main
from anise_meas.harvest import harvest_figures


def body():
    bench = Bench("harvest")
    code = bench.trim()
    # 2 us a step is under 1 mV of VSTORE at the harvester's 0.4 V/ms; the
    # solver's own steps are shorter around PG's edges
    record = bench.simulate(
        "harvest", code, HARVEST_STIMULUS, "2u", "40m",
        extra=HARVEST_LATCHES, bench_state=HARVEST_LATCHES, stop_when="v(done) > 0.5",
    )
    time = record["time"]
    if record["v(done)"][-1] < 0.5:
        raise BenchError("the record ended before the store was bled to 10 mV")
    sagged = numpy.flatnonzero(record["v(low)"] > 0.5)
    if sagged.size == 0:
        raise BenchError("the store never sagged to 0.3 V")
    result = harvest_figures(
        time, record["v(vstore)"], record["v(pg)"], need_rise_after=time[sagged[0]]
    )

    figure("cycles_ok", result.cycles_ok)
    figure("pg_peak_below_cutoff_pct", result.pg_peak_below_cutoff_pct)
    figure("code", code)
    figure("same_die", bench.same_die())


main(body)
