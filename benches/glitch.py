# ----------------------------------------------------------------------------
# glitch.py: PG on supply ramps from 0 V at 1 and 10 V/ms
# ----------------------------------------------------------------------------
from anise_bench import Bench, figure, main
from anise_meas.boi import peak_while_pg_low_pct
from anise_meas.glitch import peak_ratio_pct

HOLD = 400e-6
TOP = 1.15


def body():
    bench = Bench("glitch")
    code = bench.trim()

    boi_peaks = []
    for slope, name in ((1.0, "1vms"), (10.0, "10vms")):
        t_ramp = TOP / slope * 1e-3
        t_end = t_ramp + HOLD
        stimulus = f"""
vsrc vsrc 0 pwl(0 0 {t_ramp:.6g} {TOP})
een  enx 0 vstore 0 1
"""
        record = bench.simulate(f"ramp{name}", code, stimulus, "0.5u", f"{t_end:.6g}")
        peak = peak_ratio_pct(record["time"], record["v(vstore)"], record["v(pg)"], 0.0, t_end)
        figure(f"pg_peak_{name}_pct", peak)
        boi_peaks.append(peak_while_pg_low_pct(
            record["time"], record["v(vstore)"], record["v(pg)"], record["v(boi)"], 0.0, t_end))
        figure(f"boi_peak_{name}_pct", boi_peaks[-1])

    figure("boi_peak_pct", max(boi_peaks))
    figure("code", code)
    figure("same_die", bench.same_die())


main(body)
