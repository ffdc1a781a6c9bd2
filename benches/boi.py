# ----------------------------------------------------------------------------
# boi.py: brown-out warning level, release and hysteresis after trim
# ----------------------------------------------------------------------------
from anise_bench import Bench, BenchError, figure, main
from anise_meas.boi import kick_mv
from anise_meas.thresholds import pg_edges


def body():
    bench = Bench("boi")
    code = bench.trim()
    record, warning = bench.warning_ramp(code)
    time, vstore = record["time"], record["v(vstore)"]
    trip = bench.warning_trip(record, warning)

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
