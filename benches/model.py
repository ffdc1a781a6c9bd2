# ----------------------------------------------------------------------------
# model.py: Verilog-A model against the transistors at one corner
# ----------------------------------------------------------------------------
import math

from anise_bench import (
    HARVEST_LATCHES, HARVEST_STIMULUS, RAMP_FAST, RAMP_SLOW, RAMP_SPLIT, ROOT, TRIM_TEMP,
    Bench, BenchError, figure, main,
)
from anise_meas.boi import boi_thresholds
from anise_meas.boi_record import boi_cycles, boi_over_pg_pct
from anise_meas.harvest import harvest_figures
from anise_meas.model import (
    SLOPE_SLOW, harvest_duration, loop_parameters, model_card, static_thresholds, static_warning,
    supply_on, tau_for_lag, tau_for_warning_lag, trimmed_rise, trimmed_warning, warning_loop,
)
from anise_meas.rails import read_checked
from anise_meas.supply import window_mean
from anise_meas.thresholds import first_rise, ramp_pair
from anise_meas.wake import false_rises, wake_time

# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------

# VSTORE reaches 1.5 V with EN low; the leakage is averaged before EN rises
# and the quiescent current once PG has settled high
T_RAMP        = 100e-6
T_ENABLE      = 1.0e-3
T_END         = 1.6e-3
LEVEL_WAKE    = 1.5
IOFF_WINDOW   = (0.7e-3, 1.0e-3)
IQ_WINDOW     = (1.5e-3, 1.6e-3)
EDGE          = 10e-9

# The BOI bench's ramp, 0.9-1.6-1.15 V at 0.1 V/ms, through the release and
# back through the level. At code 16 the same swing follows at 1 V/ms, so
# the two slopes give the warning comparator's lag.
RAMP_WARNING       = "0 0 0.9m 0.9 1.4m 0.9 8.4m 1.6 12.9m 1.15"
RAMP_WARNING_FAST  = "13.1m 1.15 13.55m 1.6 13.75m 1.6 14.2m 1.15"
RAMP_WARNING_SPLIT = 13.0e-3

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

MODEL_NAME     = "anise_die"
MODEL_NODES    = ("v(vstore)", "v(pg)", "v(en)", "v(boi)")

# The record is sized for 130 cycles of the static window; the lag at about
# 0.3 V/ms widens each swing, so fewer cycles fit and the count must still
# pass 100.
CYCLES_RECORD  = 130
STORE          = 1.2e-9 + 10e-12
I_HARVEST      = 0.5e-6
I_LOAD         = 0.75e-6
PULSE_LOW      = 10e-6
PG_LOW_PCT     = 10.0
BOI_OVER_PG_PCT = 10.0

# Largest excess of BOI over PG, as a percentage of VSTORE, by model run
boi_over_pg = {}


def warning_pair(record, split):
    time, vstore, boi = record["time"], record["v(vstore)"], record["v(boi)"]
    first = time < split
    return (
        boi_thresholds(time[first], vstore[first], boi[first]),
        boi_thresholds(time[~first], vstore[~first], boi[~first]),
    )


def untrimmed_at_corner(bench):
    # The trim ramp at the corner's own temperature; at 27 C it is the trim run.
    if math.isclose(bench.temp, TRIM_TEMP):
        record = bench.trim_record
    else:
        record = bench.untrimmed_ramp("untrimmed", extra=("i(vsrc)",))
    threshold = first_rise(record["time"], record["v(vstore)"], record["v(pg)"])
    return threshold, record


def transistor_warning(bench, tag, code, fast=False):
    points = RAMP_WARNING + (" " + RAMP_WARNING_FAST if fast else "")
    stimulus = f"""
vsrc vsrc 0 pwl({points})
een  enx 0 vstore 0 1
"""
    record = bench.simulate(tag, code, stimulus, "2u", "14.2m" if fast else "12.9m")
    if fast:
        return warning_pair(record, RAMP_WARNING_SPLIT)
    return boi_thresholds(record["time"], record["v(vstore)"], record["v(boi)"])


def transistor_wake(bench, code):
    stimulus = f"""
vsrc vsrc  0 pwl(0 0 {T_RAMP:.6g} {LEVEL_WAKE})
ven  enctl 0 pwl(0 0 {T_ENABLE:.6g} 0 {T_ENABLE + EDGE:.6g} 1)
ben  enx   0 v = v(vstore) * v(enctl)
"""
    record = bench.simulate(
        "wake", code, stimulus, "0.5u", f"{T_END:.6g}", extra=("v(en)", "i(vsrc)")
    )
    time, vstore, pg, en = record["time"], record["v(vstore)"], record["v(pg)"], record["v(en)"]
    t_wake = wake_time(time, en, pg, vstore, T_ENABLE - 50e-6, IQ_WINDOW[0], True)
    ioff = -window_mean(time, record["i(vsrc)"], *IOFF_WINDOW)
    iq = -window_mean(time, record["i(vsrc)"], *IQ_WINDOW)
    return t_wake, iq, ioff


# ----------------------------------------------------------------------------
# Model decks
# ----------------------------------------------------------------------------

def simulate_model(bench, tag, card, stimulus, step, stop, extra=(), bench_state=(), stop_when=None):
    nodes = MODEL_NODES + tuple(extra)
    includes = [f".include {bench.header}", card, f".include {ROOT}/benches/model_fixture.spice"]
    path = bench.write_deck(tag, includes, stimulus, nodes, step, stop, stop_when)
    bench.run(path, mark=False)
    record = read_checked(bench.folder / f"{tag}.txt", nodes, bench_state)
    boi_over_pg[tag] = boi_over_pg_pct(
        record["time"], record["v(vstore)"], record["v(pg)"], record["v(boi)"]
    )
    return record


def model_ramp(bench, card):
    stimulus = f"""
vsrc vsrc 0 pwl({RAMP_SLOW} {RAMP_FAST})
een  enx 0 vstore 0 1
"""
    record = simulate_model(bench, "model_ramp", card, stimulus, "2u", "15.0m")
    return ramp_pair(record["time"], record["v(vstore)"], record["v(pg)"], RAMP_SPLIT)


def model_warning(bench, card):
    stimulus = f"""
vsrc vsrc 0 pwl({RAMP_WARNING})
een  enx 0 vstore 0 1
"""
    record = simulate_model(bench, "model_warning", card, stimulus, "2u", "12.9m")
    return boi_thresholds(record["time"], record["v(vstore)"], record["v(boi)"])


def en_pulse(bench, card, level):
    # EN rises at 200 us on 1.5 V, pulses low for 10 us from PG high at
    # 1.5 V, and again at the window level once VSTORE has come down to it
    events = [(200e-6, 1), (600e-6, 0), (600e-6 + PULSE_LOW, 1),
              (1400e-6, 0), (1400e-6 + PULSE_LOW, 1)]
    points = ["0 0"]
    state = 0
    for time, high in events:
        points += [f"{time:.6g} {state}", f"{time + EDGE:.6g} {high}"]
        state = high
    stimulus = f"""
vsrc vsrc  0 pwl(0 0 100u 1.5 1010u 1.5 1250u {level:.4f})
ven  enctl 0 pwl({" ".join(points)})
ben  enx   0 v = v(vstore) * v(enctl)
"""
    record = simulate_model(bench, "model_pulse", card, stimulus, "0.2u", "1810u")
    time, vstore, pg, en = record["time"], record["v(vstore)"], record["v(pg)"], record["v(en)"]

    t_wake = wake_time(time, en, pg, vstore, 150e-6, 590e-6, True)
    t_back = wake_time(time, en, pg, vstore, 605e-6, 1005e-6, True)
    before = (time > 1380e-6) & (time < 1399e-6)
    if not before.any() or (pg[before] / vstore[before]).min() < 0.9:
        raise BenchError(f"model PG was not high at {level:.3f} V before the EN pulse")
    after = time > 1400e-6 + PULSE_LOW / 2
    peak_pct = 100.0 * float((pg[after] / vstore[after]).max())
    rises = false_rises(time, vstore, pg, 1400e-6, 1810e-6)
    return t_wake, t_back, peak_pct, rises


def long_harvest(bench, card, rise, fall, iq):
    t_stop = harvest_duration(CYCLES_RECORD, rise, fall, STORE, I_HARVEST, I_LOAD, iq)
    stimulus = f"""
cstore vsrc 0 1.2n
bharv  0 vsrc i = {I_HARVEST:g} * (1 - v(stop))
bload  vsrc 0 i = {I_LOAD:g} * 0.5 * (1 + tanh((v(pg) - 0.5 * v(vstore)) / 0.02)) * max(0, min(1, v(vsrc) / 0.1))
bbleed vsrc 0 i = v(vsrc) / 1meg * v(stop)
een    enx 0 vstore 0 1

* latches: the harvester stops once PG is low after t_stop, and the
* record ends once the bleed has taken the store to 10 mV
cstop  stop 0 1p
bstop  0 stop i = 1u * max((time > {t_stop:.6g}) * (v(pg) < 0.5 * v(vstore)), v(stop) > 0.3) * (1 - v(stop))
cdone  done 0 1p
bdone  0 done i = 1u * max((v(stop) > 0.5) * (v(vsrc) < 0.01), v(done) > 0.3) * (1 - v(done))
.ic v(vsrc)=0 v(stop)=0 v(done)=0
"""
    latches = ("v(stop)", "v(done)")
    record = simulate_model(
        bench, "model_harvest", card, stimulus, "2u", f"{t_stop + 20e-3:.6g}",
        extra=latches, bench_state=latches, stop_when="v(done) > 0.5",
    )
    if record["v(done)"][-1] < 0.5:
        raise BenchError("the model harvest record ended before the store was bled to 10 mV")
    time, vstore, pg = record["time"], record["v(vstore)"], record["v(pg)"]
    return harvest_figures(time, vstore, pg), boi_cycles(time, vstore, pg, record["v(boi)"])


def harvest_record(bench, card):
    # The transistor harvest bench's own stimulus, for the overlaid plot
    record = simulate_model(
        bench, "model_record", card, HARVEST_STIMULUS, "0.5u", "40m",
        extra=HARVEST_LATCHES, bench_state=HARVEST_LATCHES, stop_when="v(done) > 0.5",
    )
    if record["v(done)"][-1] < 0.5:
        raise BenchError("the model's harvest bench record ended before the store was bled to 10 mV")


def window_level(rise, fall):
    # 1.26 V where it lies inside the window by 5 mV, else the middle
    if fall + 0.005 < 1.26 < rise - 0.005:
        return 1.26
    return 0.5 * (rise + fall)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def body():
    bench = Bench("model")

    # Transistors: trim, ramps, warning, wake and currents
    code = bench.trim(extra=("i(vsrc)",))
    slow, fast = bench.corner_ramp("ramp", code, fast=True)
    untrimmed, ramp16 = untrimmed_at_corner(bench)
    warning16_slow, warning16_fast = transistor_warning(bench, "warning_untrimmed", 16, fast=True)
    if code == 16:
        warning = warning16_slow
    else:
        warning = transistor_warning(bench, "warning", code)
    t_wake, iq, ioff = transistor_wake(bench, code)
    v_on = supply_on(ramp16["time"], ramp16["v(vstore)"], -ramp16["i(vsrc)"], iq)
    same_die = bench.same_die()

    # Parameters: static thresholds less the lag, the rising one by the law
    static = static_thresholds(slow, fast)
    rise = trimmed_rise(untrimmed, static.delay_rise, code)
    hysteresis = static.rise - static.fall
    loop = loop_parameters(rise, hysteresis)
    tau = tau_for_lag(loop, SLOPE_SLOW * static.delay_rise)

    # Warning: code-16 level and release less the lag, moved to the code
    # by the law
    static16 = static_warning(warning16_slow, warning16_fast)
    boi_level, boi_release = trimmed_warning(static16, code)
    loop_warning = warning_loop(boi_level, boi_release)
    tau_warning = tau_for_warning_lag(loop_warning, SLOPE_SLOW * static16.delay_level)

    card = model_card(MODEL_NAME, loop, tau, loop_warning, tau_warning, t_wake, v_on, iq, ioff)
    (bench.folder / "model_card.spice").write_text(card + "\n")

    # Model runs
    model_slow, model_fast = model_ramp(bench, card)
    model_boi = model_warning(bench, card)
    level = window_level(rise, rise - hysteresis)
    model_wake, model_back, pulse_pct, pulse_rises = en_pulse(bench, card, level)
    harvest, (harvest_boi, boi_edges) = long_harvest(bench, card, rise, rise - hysteresis, iq)
    harvest_record(bench, card)
    boi_peak_tag = max(boi_over_pg, key=boi_over_pg.get)
    boi_peak = boi_over_pg[boi_peak_tag]

    figure("code", code)
    figure("vth_untrimmed_27c_v", bench.v_untrimmed)
    figure("vth_untrimmed_corner_v", untrimmed)
    figure("vth_rise_v", slow.vth_rise)
    figure("vth_fall_v", slow.vth_fall)
    figure("vth_rise_1vms_v", fast.vth_rise)
    figure("vth_fall_1vms_v", fast.vth_fall)
    figure("static_rise_v", static.rise)
    figure("static_fall_v", static.fall)
    figure("delay_rise_us", 1e6 * static.delay_rise)
    figure("delay_fall_us", 1e6 * static.delay_fall)
    figure("t_wake_us", 1e6 * t_wake)
    figure("iq_na", 1e9 * iq)
    figure("ioff_na", 1e9 * ioff)
    figure("v_on_v", v_on)
    figure("same_die", same_die)

    figure("model_rise_law_v", rise)
    figure("model_v_rise_v", loop.v_rise)
    figure("model_hyst_mv", 1e3 * loop.hyst)
    figure("model_width_mv", 1e3 * loop.width)
    figure("model_tau_us", 1e6 * tau)

    figure("model_vth_rise_v", model_slow.vth_rise)
    figure("model_vth_fall_v", model_slow.vth_fall)
    figure("model_vth_rise_1vms_v", model_fast.vth_rise)
    figure("model_vth_fall_1vms_v", model_fast.vth_fall)
    figure("rise_err_mv", 1e3 * abs(model_slow.vth_rise - slow.vth_rise))
    figure("fall_err_mv", 1e3 * abs(model_slow.vth_fall - slow.vth_fall))
    figure("model_wake_us", 1e6 * model_wake)
    figure("model_wake_after_pulse_us", 1e6 * model_back)
    figure("pulse_level_v", level)
    figure("pg_after_en_pulse_pct", pulse_pct)
    figure("harvest_cycles", harvest.cycles_ok)
    figure("harvest_edges", len(harvest.rises) + len(harvest.falls))
    figure("harvest_pg_peak_below_cutoff_pct", harvest.pg_peak_below_cutoff_pct)

    figure("boi_level_untrimmed_v", warning16_slow.level)
    figure("boi_release_untrimmed_v", warning16_slow.release)
    figure("boi_level_untrimmed_1vms_v", warning16_fast.level)
    figure("boi_release_untrimmed_1vms_v", warning16_fast.release)
    figure("boi_delay_level_us", 1e6 * static16.delay_level)
    figure("boi_delay_release_us", 1e6 * static16.delay_release)
    figure("boi_level_v", warning.level)
    figure("boi_release_v", warning.release)
    figure("model_boi_level_law_v", boi_level)
    figure("model_boi_release_law_v", boi_release)
    figure("model_v_warning_v", loop_warning.v_warning)
    figure("model_hyst_warning_mv", 1e3 * loop_warning.hyst)
    figure("model_width_warning_mv", 1e3 * loop_warning.width)
    figure("model_tau_warning_us", 1e6 * tau_warning)
    figure("model_boi_level_v", model_boi.level)
    figure("model_boi_release_v", model_boi.release)
    figure("boi_err_mv", 1e3 * abs(model_boi.level - warning.level))
    figure("boi_release_err_mv", 1e3 * abs(model_boi.release - warning.release))
    figure("harvest_boi_cycles", harvest_boi)
    figure("harvest_boi_edges", boi_edges)
    figure("boi_over_pg_pct", boi_peak)

    # BOI must never be high while PG is low
    if boi_peak >= BOI_OVER_PG_PCT:
        raise BenchError(
            f"model BOI rose {boi_peak:.3g} % of VSTORE above PG in {boi_peak_tag}"
        )

    # PG must stay low after an EN-low pulse inside the window
    if pulse_rises or pulse_pct >= PG_LOW_PCT:
        raise BenchError(
            f"model PG came back high after the EN-low pulse at {level:.3f} V "
            f"({pulse_pct:.3g} % of VSTORE, {pulse_rises} rises)"
        )


main(body)
