# ----------------------------------------------------------------------------
# boi.py: brown-out warning level, release and lead on a fast discharge
# ----------------------------------------------------------------------------
from anise_bench import Bench, BenchError, figure, main
from anise_meas.boi import boi_thresholds, delay_us, input_at, kick_mv, lead_mv
from anise_meas.thresholds import pg_edges, ramp_thresholds

# 0 to 0.9 V at 1 V/ms, then 0.9 to 1.6 to 1.15 V at 0.1 V/ms: the warning
# release lies near 1.41 V and can sit 60 mV higher on a die, so the ramp
# runs past 1.5 V.
RAMP = "0 0 0.9m 0.9 1.4m 0.9 8.4m 1.6 12.9m 1.15"

# The discharge bench's shape: 1 V/ms up to 1.5 V, held, then 15 V/ms down
# to 0.9 V, at most 5 mV of VSTORE a step
TOP      = 1.5
BOTTOM   = 0.9
SLOPE    = 15.0
T_RISE   = 1.4e-3
T_TOP    = 2.0e-3
T_FALL   = 2.3e-3
T_BOTTOM = 0.2e-3

BEFORE_EDGE = 2e-6


def body():
    bench = Bench("boi")
    code = bench.trim()

    stimulus = f"""
vsrc vsrc 0 pwl({RAMP})
een  enx 0 vstore 0 1
"""
    record = bench.simulate("ramp", code, stimulus, "2u", "12.9m")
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

    t_end_fall = T_FALL + (TOP - BOTTOM) / (SLOPE * 1e3)
    t_end = t_end_fall + T_BOTTOM
    stimulus = f"""
vsrc vsrc 0 pwl(0 0 0.9m {BOTTOM} {T_RISE:.6g} {BOTTOM} {T_TOP:.6g} {TOP} {T_FALL:.6g} {TOP} {t_end_fall:.6g} {BOTTOM} {t_end:.6g} {BOTTOM})
een  enx 0 vstore 0 1
"""
    step = 5e-3 / (SLOPE * 1e3)
    fast = bench.simulate("fall15", code, stimulus, f"{step:.4g}", f"{t_end:.6g}")
    time, vstore = fast["time"], fast["v(vstore)"]
    lead = lead_mv(time, vstore, fast["v(pg)"], fast["v(boi)"], T_FALL)
    delay = delay_us(time, vstore, fast["v(xdut.xcore.vwarn)"], fast["v(xdut.xcore.vref)"],
                     fast["v(boi)"], T_FALL, trip)
    pg_fall = ramp_thresholds(time, vstore, fast["v(pg)"]).vth_fall

    figure("boi_level_v", warning.level)
    figure("boi_release_v", warning.release)
    figure("boi_hyst_mv", 1e3 * (warning.release - warning.level))
    figure("boi_edges", warning.edges)
    figure("vth_rise_v", window.vth_rise)
    figure("vth_fall_v", window.vth_fall)
    figure("boi_lead_15vms_mv", lead)
    figure("vref_kick_pg_mv", kick_pg)
    figure("vref_kick_boi_mv", kick_boi)
    figure("boi_trip_mv", 1e3 * trip)
    figure("boi_delay_15vms_us", delay)
    figure("vth_fall_15vms_v", pg_fall)
    figure("code", code)
    figure("same_die", bench.same_die())


main(body)
