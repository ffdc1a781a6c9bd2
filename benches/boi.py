# ----------------------------------------------------------------------------
# boi.py: brown-out warning level, release and hysteresis after trim
# ----------------------------------------------------------------------------
from anise_bench import Bench, BenchError, figure, main
from anise_meas.boi import boi_thresholds, input_at, kick_mv
from anise_meas.thresholds import pg_edges

# 0 to 1.33 V at 1 V/ms, on which PG rises, then 1.33 to 1.6 to 1.30 V at
# 0.1 V/ms: the release lies near 1.41 V and can sit 60 mV higher on a die,
# so the ramp runs past 1.5 V, and BOI's lowest allowed level, 1.34 V, lies
# inside the slow fall. The release must come after the slow ramp has begun.
RAMP = "0 0 1.33m 1.33 1.43m 1.33 4.13m 1.6 7.13m 1.3"
T_SLOW = 1.43e-3
T_END = "7.13m"

# 2 us a step, as on the specification's ramp: with 5 us steps one run of a
# planted fault's thirty stopped on a collapsed time step (failure note on
# the sign-off's time budget)
STEP = "2u"

BEFORE_EDGE = 2e-6


def body():
    bench = Bench("boi")
    code = bench.trim()

    stimulus = f"""
vsrc vsrc 0 pwl({RAMP})
een  enx 0 vstore 0 1
"""
    record = bench.simulate("ramp", code, stimulus, STEP, T_END)
    time, vstore = record["time"], record["v(vstore)"]
    warning = boi_thresholds(time, vstore, record["v(boi)"])

    # The comparator's input at its trip, read 2 us before BOI rises,
    # because BOI's edge moves the tap to the release
    trip = input_at(time, record["v(xdut.xcore.vwarn)"], record["v(xdut.xcore.vref)"],
                    warning.level_time - BEFORE_EDGE)
    if warning.release_time < T_SLOW:
        raise BenchError(f"BOI released at {warning.release:.4f} V, before the slow ramp began")
    pg = pg_edges(time, vstore, record["v(pg)"])
    if [edge.kind for edge in pg] != ["rise"]:
        raise BenchError(f"PG made the edges {[edge.kind for edge in pg]} on the ramp, not one rise")

    # VREF around the tap switching of PG's rise and BOI's edges
    vref = record["v(xdut.xcore.vref)"]
    kick_pg = kick_mv(time, vref, pg[0].time)
    kick_boi = max(kick_mv(time, vref, when) for when in (warning.release_time, warning.level_time))

    figure("boi_level_v", warning.level)
    figure("boi_release_v", warning.release)
    figure("boi_hyst_mv", 1e3 * (warning.release - warning.level))
    figure("boi_edges", warning.edges)
    figure("vref_kick_pg_mv", kick_pg)
    figure("vref_kick_boi_mv", kick_boi)
    figure("boi_trip_mv", 1e3 * trip)
    figure("code", code)
    figure("same_die", bench.same_die())


main(body)
