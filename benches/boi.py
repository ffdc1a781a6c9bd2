# ----------------------------------------------------------------------------
# boi.py: brown-out warning level, release and hysteresis after trim
# ----------------------------------------------------------------------------
from anise_bench import Bench, BenchError, figure, main
from anise_meas.boi import boi_thresholds, input_at, kick_mv
from anise_meas.thresholds import pg_edges, ramp_thresholds

# 0 to 1.2 V at 1 V/ms, below the lowest trimmed rising threshold, then 1.2
# to 1.6 to 1.15 V at 0.1 V/ms: the warning release lies near 1.41 V and can
# sit 60 mV higher on a die, so the ramp runs past 1.5 V, and it ends below
# PG's falling threshold so that PG's window is checked too.
RAMP = "0 0 1.2m 1.2 1.5m 1.2 5.5m 1.6 10m 1.15"
T_END = "10m"

# 5 us a step is 0.5 mV of VSTORE; the thresholds are interpolated between
# steps and moved by under 0.05 mV against 2 us steps (ss, nominal die)
STEP = "5u"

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
    window = ramp_thresholds(time, vstore, record["v(pg)"])
    if window.edges != 2:
        raise BenchError(f"PG made {window.edges} edges on the ramp, not one rise and one fall")

    # VREF around the tap switching of PG's and BOI's edges
    vref = record["v(xdut.xcore.vref)"]
    pg_times = [edge.time for edge in pg_edges(time, vstore, record["v(pg)"])]
    kick_pg = max(kick_mv(time, vref, when) for when in pg_times)
    kick_boi = max(kick_mv(time, vref, when) for when in (warning.release_time, warning.level_time))

    figure("boi_level_v", warning.level)
    figure("boi_release_v", warning.release)
    figure("boi_hyst_mv", 1e3 * (warning.release - warning.level))
    figure("boi_edges", warning.edges)
    figure("vth_rise_v", window.vth_rise)
    figure("vth_fall_v", window.vth_fall)
    figure("vref_kick_pg_mv", kick_pg)
    figure("vref_kick_boi_mv", kick_boi)
    figure("boi_trip_mv", 1e3 * trip)
    figure("code", code)
    figure("same_die", bench.same_die())


main(body)
