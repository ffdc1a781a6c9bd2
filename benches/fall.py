# ----------------------------------------------------------------------------
# fall.py: PG and BOI on a 15 V/ms discharge of the store after trim
# ----------------------------------------------------------------------------
from anise_bench import Bench, figure, main
from anise_meas.boi import delay_us, lead_mv
from anise_meas.thresholds import ramp_thresholds

# 1 V/ms up to 1.5 V, held, then 15 V/ms down to 0.9 V
TOP      = 1.5
BOTTOM   = 0.9
SLOPE    = 15.0
T_RISE   = 1.4e-3
T_TOP    = 2.0e-3
T_FALL   = 2.3e-3
T_BOTTOM = 0.2e-3

# At most 5 mV of VSTORE a step on the fall
STEP = f"{5e-3 / (SLOPE * 1e3):.4g}"


def body():
    bench = Bench("fall")
    code = bench.trim()

    t_end_fall = T_FALL + (TOP - BOTTOM) / (SLOPE * 1e3)
    t_end = t_end_fall + T_BOTTOM
    stimulus = f"""
vsrc vsrc 0 pwl(0 0 0.9m {BOTTOM} {T_RISE:.6g} {BOTTOM} {T_TOP:.6g} {TOP} {T_FALL:.6g} {TOP} {t_end_fall:.6g} {BOTTOM} {t_end:.6g} {BOTTOM})
een  enx 0 vstore 0 1
"""
    record = bench.simulate("fall15", code, stimulus, STEP, f"{t_end:.6g}")
    time, vstore = record["time"], record["v(vstore)"]
    pg, boi = record["v(pg)"], record["v(boi)"]
    tap, vref = record["v(xdut.xcore.vwarn)"], record["v(xdut.xcore.vref)"]

    # The delay runs from the warning tap crossing VREF plus the comparator's
    # trip on the 0.1 V/ms warning ramp of the same die, so its offset is not
    # counted as delay; the ramp is the boi bench's, a shared run
    ramp, warning = bench.warning_ramp(code)
    trip = bench.warning_trip(ramp, warning)
    figure("boi_lead_15vms_mv", lead_mv(time, vstore, pg, boi, T_FALL))
    figure("boi_delay_15vms_us", delay_us(time, vstore, tap, vref, boi, T_FALL, trip))
    figure("boi_trip_mv", 1e3 * trip)
    figure("vth_fall_15vms_v", ramp_thresholds(time, vstore, pg).vth_fall)
    figure("code", code)
    figure("same_die", bench.same_die())


main(body)
