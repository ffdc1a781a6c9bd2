# ----------------------------------------------------------------------------
# discharge.py: trimmed falling threshold against discharge slope
# ----------------------------------------------------------------------------
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from anise_bench import Bench, BenchError, figure, main  # noqa: E402
from anise_meas.boi import lead_mv  # noqa: E402
from anise_meas.discharge import CUTOFF, steepest_slope  # noqa: E402
from anise_meas.thresholds import NoCrossing, ramp_thresholds  # noqa: E402

# Discharge slopes in V/ms
SLOPES = (0.1, 0.3, 1.0, 2.0, 3.0, 4.0, 5.0, 10.0, 15.0, 30.0)

# VSTORE reaches 0.9 V, rises at 1 V/ms to 1.5 V and holds, so that PG is
# high on a settled comparator, then falls at the slope to 0.9 V and holds
# there long enough for a late PG edge.
TOP      = 1.5
BOTTOM   = 0.9
T_RISE   = 1.4e-3
T_TOP    = 2.0e-3
T_FALL   = 2.3e-3
T_BOTTOM = 0.3e-3

# VSTORE moves at most 5 mV a step, and a step is never longer than 2 us
STEP_VOLTS = 5e-3
STEP_MAX   = 2e-6


def tag(slope):
    return "fall_" + f"{slope:g}".replace(".", "p")


def body():
    bench = Bench("discharge")
    code = bench.trim()

    falls = []
    for slope in SLOPES:
        t_end_fall = T_FALL + (TOP - BOTTOM) / (slope * 1e3)
        t_end = t_end_fall + T_BOTTOM
        step = min(STEP_MAX, STEP_VOLTS / (slope * 1e3))
        stimulus = f"""
vsrc vsrc 0 pwl(0 0 0.9m {BOTTOM} {T_RISE:.6g} {BOTTOM} {T_TOP:.6g} {TOP} {T_FALL:.6g} {TOP} {t_end_fall:.6g} {BOTTOM} {t_end:.6g} {BOTTOM})
een  enx 0 vstore 0 1
"""
        record = bench.simulate(tag(slope), code, stimulus, f"{step:.4g}", f"{t_end:.6g}")
        result = ramp_thresholds(record["time"], record["v(vstore)"], record["v(pg)"])
        if result.edges != 2:
            raise BenchError(f"{tag(slope)}: PG made {result.edges} edges, not one rise and one fall")
        falls.append(result.vth_fall)
        figure(f"vth_{tag(slope)}_v", result.vth_fall)

        # BOI's warning ahead of PG's fall, in VSTORE and in time. On the
        # steepest falls BOI may not rise before PG falls; that is printed
        # as no warning, not as a lead.
        try:
            lead = lead_mv(record["time"], record["v(vstore)"], record["v(pg)"], record["v(boi)"], T_FALL)
        except NoCrossing:
            figure(f"boi_warned_{tag(slope)}", 0)
            continue
        figure(f"boi_warned_{tag(slope)}", 1)
        figure(f"boi_lead_{tag(slope)}_mv", lead)
        figure(f"boi_warning_{tag(slope)}_us", lead / slope)

    figure("code", code)
    figure("slope_at_cutoff_vms", steepest_slope(SLOPES, falls, CUTOFF), 3)
    figure("same_die", bench.same_die())


main(body)
