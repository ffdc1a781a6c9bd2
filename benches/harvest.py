# ----------------------------------------------------------------------------
# harvest.py: charge and discharge cycles of the 1.2 nF store
# ----------------------------------------------------------------------------
import numpy

from anise_bench import Bench, BenchError, figure, main
from anise_meas.harvest import harvest_figures

# Harvester and PG-switched load give about +0.3 and -0.3 V/ms on the store.
# After 6 ms (three or more cycles) the harvester stops while PG is low and
# a 1 Mohm bleed takes the store to 0.3 V. The harvester then resumes, PG
# must rise normally and fall once more, and the harvester stops again while
# PG is low. The bleed then takes the store to 10 mV, which ends the run.
# The load, like a processor, draws nothing at 0 V. The latches are bench
# state: currents into 1 pF that only ever charge.
STIMULUS = """
cstore vsrc 0 1.2n
bharv  0 vsrc i = 0.5u * max(0, min(1, (1 - v(stop1)) + v(low) * (1 - v(stop2))))
bload  vsrc 0 i = 0.75u * 0.5 * (1 + tanh((v(pg) - 0.5 * v(vstore)) / 0.02)) * max(0, min(1, v(vsrc) / 0.1))
bbleed vsrc 0 i = v(vsrc) / 1meg * max(0, min(1, v(stop1) * (1 - v(low)) + v(stop2)))
een    enx 0 vstore 0 1

* state latches: once past 0.3 a latch holds itself and settles at 1 in
* microseconds, so a condition that ends early cannot leave it half set
cstop1 stop1 0 1p
bstop1 0 stop1 i = 1u * max((time > 6m) * (v(pg) < 0.5 * v(vstore)), v(stop1) > 0.3) * (1 - v(stop1))
clow   low 0 1p
blow   0 low i = 1u * max((v(stop1) > 0.5) * (v(vsrc) < 0.3), v(low) > 0.3) * (1 - v(low))
crose  rose 0 1p
brose  0 rose i = 1u * max((v(low) > 0.5) * (v(pg) > 0.5 * v(vstore)), v(rose) > 0.3) * (1 - v(rose))
cstop2 stop2 0 1p
bstop2 0 stop2 i = 1u * max((v(rose) > 0.5) * (v(pg) < 0.5 * v(vstore)), v(stop2) > 0.3) * (1 - v(stop2))
cdone  done 0 1p
bdone  0 done i = 1u * max((v(stop2) > 0.5) * (v(vsrc) < 0.01), v(done) > 0.3) * (1 - v(done))
.ic v(vsrc)=0 v(stop1)=0 v(low)=0 v(rose)=0 v(stop2)=0 v(done)=0
"""

# latch states run from 0 to 1 V whatever VSTORE is, so they are bench
# nodes outside the rail check
LATCHES = ("v(low)", "v(done)")


def body():
    bench = Bench("harvest")
    code = bench.trim()
    record = bench.simulate(
        "harvest", code, STIMULUS, "0.5u", "40m",
        extra=LATCHES, bench_state=LATCHES, stop_when="v(done) > 0.5",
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
