# ----------------------------------------------------------------------------
# wake.py: EN to valid PG, and false PG edges on enable
# ----------------------------------------------------------------------------
from anise_bench import Bench, BenchError, figure, main
from anise_meas.wake import false_rises, wake_time

NAMES = ["v(vstore)", "v(en)", "v(pg)"]
EDGE = 10e-9

# Every case ramps VSTORE from 0 V with EN low and holds it before the first
# event: a static start let the kit's res_xhigh_po land on a false operating
# point (sense tap at -20.6 kV, ss sample 8 at 1.95 V) that sank 2.3 mA.
RAMP = 100e-6
HOLD = 300e-6


def en_pwl(events):
    # events: (time, high) pairs; EN starts low and follows VSTORE when high
    points = ["0 0"]
    state = 0
    for time, high in events:
        points.append(f"{time:.6g} {state}")
        state = 1 if high else 0
        points.append(f"{time + EDGE:.6g} {state}")
    return "pwl(" + " ".join(points) + ")"


def run_case(bench, code, tag, supply, en, t_end):
    stimulus = f"""
vsrc vsrc 0 {supply}
ven  enctl 0 {en}
ben  enx 0 v = v(vstore) * v(enctl)
.save v(vstore) v(en) v(pg)
.tran 0.2u {t_end:.6g} uic
"""
    control = f"""
run
wrdata {tag}.txt v(vstore) v(en) v(pg)
"""
    bench.run(bench.deck(tag, code, stimulus, control))
    record = bench.record(tag, NAMES)
    return record["time"], record["v(vstore)"], record["v(en)"], record["v(pg)"]


def window_level(bench, code):
    # A pulse from PG high needs a level inside this die's window at this
    # corner: 1.26 V where it lies inside by 5 mV, else the window's middle.
    result = bench.corner_ramp("window", code)
    if result.vth_fall + 0.005 < 1.26 < result.vth_rise - 0.005:
        return 1.26
    return 0.5 * (result.vth_rise + result.vth_fall)


def body():
    bench = Bench("wake")
    code = bench.trim()
    inside = window_level(bench, code)
    wake = []
    false_edges = 0

    # EN rising at static VSTORE, from the reference's zero-current state
    start = HOLD + 50e-6
    for level, valid_high in ((1.2, False), (1.26, False), (1.5, True), (1.95, True)):
        tag = f"en{int(round(level * 100))}"
        t_end = start + 400e-6
        time, vstore, en, pg = run_case(
            bench, code, tag, f"pwl(0 0 {RAMP:.6g} {level})", en_pwl([(start, True)]), t_end
        )
        wake.append(wake_time(time, en, pg, vstore, HOLD, t_end, valid_high))
        if not valid_high:
            false_edges += false_rises(time, vstore, pg, HOLD, t_end)

    # 10 us EN-low pulse from PG high at 1.5 V
    t_end = HOLD + 800e-6
    time, vstore, en, pg = run_case(
        bench, code, "pulse150", f"pwl(0 0 {RAMP:.6g} 1.5)",
        en_pwl([(HOLD + 20e-6, True), (HOLD + 400e-6, False), (HOLD + 410e-6, True)]), t_end,
    )
    wake.append(wake_time(time, en, pg, vstore, HOLD + 405e-6, t_end, True))

    # The same pulse inside the window, reached from PG high
    t_end = HOLD + 1100e-6
    fall = f"{HOLD + 300e-6:.6g} 1.5 {HOLD + 540e-6:.6g} {inside:.4f}"
    time, vstore, en, pg = run_case(
        bench, code, "pulse126", f"pwl(0 0 {RAMP:.6g} 1.5 {fall})",
        en_pwl([(HOLD + 20e-6, True), (HOLD + 700e-6, False), (HOLD + 710e-6, True)]), t_end,
    )
    before = pg[(time > HOLD + 680e-6) & (time < HOLD + 699e-6)]
    if before.size == 0 or before.min() < 0.9 * inside:
        raise BenchError(f"PG was not high at {inside:.3f} V before the EN pulse")
    wake.append(wake_time(time, en, pg, vstore, HOLD + 705e-6, t_end, False))
    false_edges += false_rises(time, vstore, pg, HOLD + 705e-6, t_end)

    figure("t_wake_us", 1e6 * max(wake))
    figure("pg_false_edges", false_edges)
    figure("pulse_level_v", inside)
    figure("code", code)
    figure("same_die", bench.same_die())


main(body)
