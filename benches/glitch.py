# ----------------------------------------------------------------------------
# glitch.py: PG and BOI on supply ramps from 0 V and at a low static VSTORE
# ----------------------------------------------------------------------------
from anise_bench import Bench, figure, main
from anise_meas.boi import peak_while_pg_low_pct
from anise_meas.glitch import peak_ratio_pct

HOLD = 400e-6
TOP = 1.15

# Both ends of the datasheet's load: a CMOS input and 2 pF, and the CMOS
# input alone, which leaves PG and BOI only the macro's own capacitance
LOADS = (("2pf", "2p"), ("cmos", "0"))

# Static case: VSTORE held where no bias has started, long enough for every
# node to settle on its leakage. The solver may take 20 ms steps in the hold.
STATIC = 0.15
STATIC_HOLD = 2.0
STATIC_END = 0.1


def body():
    bench = Bench("glitch")
    code = bench.trim()

    # Ramps at 1 and 10 V/ms, each load
    boi_peaks = []
    for slope, name in ((1.0, "1vms"), (10.0, "10vms")):
        t_ramp = TOP / slope * 1e-3
        t_end = t_ramp + HOLD
        stimulus = f"""
vsrc vsrc 0 pwl(0 0 {t_ramp:.6g} {TOP})
een  enx 0 vstore 0 1
"""
        pg_peaks = []
        for load, cap in LOADS:
            record = bench.simulate(f"ramp{name}_{load}", code, stimulus, "0.5u", f"{t_end:.6g}",
                                    load_cap=cap)
            time, vstore = record["time"], record["v(vstore)"]
            pg_peaks.append(peak_ratio_pct(time, vstore, record["v(pg)"], 0.0, t_end))
            boi_peaks.append(peak_while_pg_low_pct(
                time, vstore, record["v(pg)"], record["v(boi)"], 0.0, t_end))
            figure(f"pg_peak_{name}_{load}_pct", pg_peaks[-1])
            figure(f"boi_peak_{name}_{load}_pct", boi_peaks[-1])
        figure(f"pg_peak_{name}_pct", max(pg_peaks))

    figure("boi_peak_pct", max(boi_peaks))

    # Static VSTORE, CMOS input alone
    t_ramp = STATIC * 1e-3
    t_end = t_ramp + STATIC_HOLD
    stimulus = f"""
vsrc vsrc 0 pwl(0 0 {t_ramp:.6g} {STATIC})
een  enx 0 vstore 0 1
"""
    record = bench.simulate("static", code, stimulus, "10u", f"{t_end:.6g}", load_cap="0",
                            tmax="20m")
    time, vstore = record["time"], record["v(vstore)"]
    figure("pg_static_pct", peak_ratio_pct(time, vstore, record["v(pg)"], t_end - STATIC_END, t_end))
    figure("boi_static_pct", peak_ratio_pct(time, vstore, record["v(boi)"], t_end - STATIC_END, t_end))

    figure("code", code)
    figure("same_die", bench.same_die())


main(body)
