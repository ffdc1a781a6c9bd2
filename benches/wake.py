# ----------------------------------------------------------------------------
# wake.py: EN to valid PG, wake charge, and false PG edges on enable
# ----------------------------------------------------------------------------
from anise_bench import Bench, BenchError, figure, main
from anise_meas import boi
from anise_meas.wake import enable_time, false_rises, ready_time, wake_charge, wake_time

EXTRA = ("v(en)", "i(vsrc)")
EDGE = 10e-9

# VSTORE reaches its level with EN low and holds it, so EN rises on a
# reference that sits in its zero-current state at a static supply
T_RAMP   = 100e-6
T_ENABLE = 200e-6
T_VALID  = 400e-6
T_SETTLE = 100e-6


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
"""
    # 0.5 us a step: the wake charge of the 1.5 V case is 5 % above its
    # 0.2 us figure (failure note on the sign-off's time budget)
    return bench.simulate(tag, code, stimulus, "0.5u", f"{t_end:.6g}", extra=EXTRA)


def window_level(bench, code):
    # A pulse from PG high needs a level inside this die's window at this
    # corner: 1.26 V where it lies inside by 5 mV, else the window's middle.
    # The window is the 0.1 V/ms part of the trim bench's ramp of the same
    # die, a shared run.
    result, _ = bench.corner_ramp("ramp", code, fast=True)
    if result.vth_fall + 0.005 < 1.26 < result.vth_rise - 0.005:
        return 1.26
    return 0.5 * (result.vth_rise + result.vth_fall)


def enable_figures(record, valid_high, t_end):
    """Wake time, charge above the settled current and settled current of one enable."""
    time, vstore, pg = record["time"], record["v(vstore)"], record["v(pg)"]
    t_end = min(t_end, float(time[-1]))
    en, rdy = record["v(en)"], record["v(xdut.rdy)"]
    current = -record["i(vsrc)"]
    settle_from = t_end - T_SETTLE

    start = enable_time(time, en, vstore, 0.0, t_end)
    t_wake = wake_time(time, en, pg, vstore, 0.0, settle_from, valid_high)

    # PG held low is valid only once the reference is ready, so the charge
    # runs to the later of PG settling and RDY rising
    t_valid = max(start + t_wake, ready_time(time, vstore, rdy, start, settle_from))
    charge, settled = wake_charge(time, current, start, t_valid, settle_from, t_end)
    return t_wake, charge, settled


def body():
    bench = Bench("wake")
    code = bench.trim()
    inside = window_level(bench, code)
    wake = []
    charges = {}
    false_edges = 0
    boi_false = 0
    boi_peaks = []

    # EN rising at static VSTORE
    for level, valid_high in ((1.2, False), (1.26, False), (1.5, True), (1.95, True)):
        name = f"{int(round(level * 100))}"
        t_end = T_ENABLE + T_VALID
        supply = f"pwl(0 0 {T_RAMP:.6g} {level})"
        events = [(T_ENABLE, True)]
        if level == 1.5:
            # 10 us EN-low pulse from PG high at 1.5 V, then the same pulse
            # inside the window, reached from PG high
            supply = f"pwl(0 0 {T_RAMP:.6g} 1.5 1010u 1.5 1250u {inside:.4f})"
            events += [(600e-6, False), (610e-6, True), (1400e-6, False), (1410e-6, True)]
            record = run_case(bench, code, f"en{name}", supply, en_pwl(events), 1810e-6)
        else:
            record = run_case(bench, code, f"en{name}", supply, en_pwl(events), t_end)

        time, vstore, pg = record["time"], record["v(vstore)"], record["v(pg)"]
        t_last = float(time[-1])
        boi_peaks.append(boi.peak_while_pg_low_pct(time, vstore, pg, record["v(boi)"], 0.0, t_last))
        if valid_high:
            # VSTORE is static at its level until 1010 us; the 1.5 V record
            # then falls through the warning level, where BOI rises by design
            boi_false += boi.rises(time, vstore, record["v(boi)"], 0.0, min(1010e-6, t_last))
        false_edges += false_rises(time, vstore, pg, 0.0, T_ENABLE)
        if not valid_high:
            false_edges += false_rises(time, vstore, pg, T_ENABLE, t_end)

        t_wake, charge, settled = enable_figures(record, valid_high, t_end)
        wake.append(t_wake)
        charges[name] = charge
        figure(f"i_settled_{name}_na", 1e9 * settled)

        if level == 1.5:
            en = record["v(en)"]
            wake.append(wake_time(time, en, pg, vstore, 605e-6, 1005e-6, True))
            before = pg[(time > 1380e-6) & (time < 1399e-6)]
            if before.size == 0 or before.min() < 0.9 * inside:
                raise BenchError(f"PG was not high at {inside:.3f} V before the EN pulse")
            wake.append(wake_time(time, en, pg, vstore, 1405e-6, 1810e-6, False))
            false_edges += false_rises(time, vstore, pg, 1405e-6, 1810e-6)

    for name, charge in charges.items():
        figure(f"q_wake_{name}_pc", 1e12 * charge)
    figure("q_wake_pc", 1e12 * max(charges.values()))
    figure("t_wake_us", 1e6 * max(wake))
    figure("pg_false_edges", false_edges)
    figure("boi_false_edges", boi_false)
    figure("boi_peak_pct", max(boi_peaks))
    figure("pulse_level_v", inside)
    figure("code", code)
    figure("same_die", bench.same_die())


main(body)
