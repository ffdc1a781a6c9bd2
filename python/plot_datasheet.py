# ----------------------------------------------------------------------------
# plot_datasheet.py: datasheet plots from recorded sign-off runs
# ----------------------------------------------------------------------------
import pathlib
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from anise_meas.runfolder import (  # noqa: E402
    record, run_note, slope_series, supply_sweep, temperature_series,
)

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:green", "ff": "tab:red"}
LABELS  = {"tt": "tt, 27 C", "ss": "ss, 0 C", "ff": "ff, 70 C"}
NETLIST = "extracted core, buffer schematic"

# Wake record: EN rises at 0.2 ms on a static 1.5 V, then two 10 us EN-low
# pulses from PG high, at 1.5 V and inside the window
WAKE_TAG   = "en150"
WAKE_END   = 1.8e-3
WAKE_NODES = ("v(vstore)", "v(en)", "v(pg)", "v(xdut.rdy)", "v(xdut.xcore.vref)")

# BOI records: the 0.1 V/ms ramp to 1.6 V and the 15 V/ms discharge from 1.5 V
BOI_NODES = ("v(vstore)", "v(pg)", "v(boi)", "v(xdut.xcore.vref)", "v(xdut.xcore.vsense)",
             "v(xdut.xcore.vwarn)")
BOI_RAMP_END = 7.13e-3
BOI_FALL     = (2.29e-3, 2.345e-3)


def caption(note, what):
    run = textwrap.fill(f"{note.command} ({note.date})", 92)
    return f"{what}, {NETLIST}\n{run}"


def temperature(run, axis, note):
    series = temperature_series(run, CORNERS)
    for corner, (code, temps, rises) in series.items():
        axis.plot(temps, 1e3 * rises, marker="o", color=COLOURS[corner], label=f"{corner}, code {code}")
    for level, style in ((1310, "-"), (1290, ":"), (1330, ":")):
        axis.axhline(level, color="grey", linestyle=style, linewidth=0.8)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("trimmed rising threshold (mV)")
    axis.set_title(caption(note, "Trimmed at 27 C, nominal die"), fontsize=8)


def iq(run, axis, note):
    sweep = supply_sweep(run, "iq", "iq_na", CORNERS)
    for corner, (vdd, current) in sweep.items():
        axis.plot(vdd, current, marker="o", color=COLOURS[corner], label=LABELS[corner])
    axis.set_xlabel("VSTORE (V)")
    axis.set_ylabel("quiescent current (nA)")
    axis.set_ylim(bottom=0)
    axis.set_title(caption(note, "EN high, worse PG state, nominal die"), fontsize=8)


def discharge(run, axis, note):
    series = slope_series(run, CORNERS)
    for corner, (slopes, falls) in series.items():
        axis.semilogx(slopes, falls, marker="o", color=COLOURS[corner], label=LABELS[corner])
    axis.axhline(1.20, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("discharge slope of VSTORE (V/ms)")
    axis.set_ylabel("VSTORE at PG fall (V)")
    axis.set_title(caption(note, "Trimmed at 27 C, nominal die"), fontsize=8)


def wake(run, axes, note):
    wave = record(run, "wake", "tt", WAKE_TAG, WAKE_NODES, until=WAKE_END)
    time_ms = 1e3 * wave["time"]
    upper, lower = axes
    upper.plot(time_ms, wave["v(vstore)"], color="tab:blue", label="VSTORE")
    upper.plot(time_ms, wave["v(en)"], color="tab:grey", linewidth=0.9, label="EN")
    upper.plot(time_ms, wave["v(pg)"], color="tab:red", linewidth=0.9, label="PG")
    upper.set_ylabel("voltage (V)")
    upper.set_title(caption(note, "Wake-up at tt, 27 C, nominal die"), fontsize=8)
    lower.plot(time_ms, wave["v(xdut.rdy)"], color="tab:purple", linewidth=0.9, label="RDY")
    lower.plot(time_ms, wave["v(xdut.xcore.vref)"], color="tab:green", label="VREF")
    lower.set_ylabel("voltage (V)")
    lower.set_xlabel("time (ms)")
    for axis in axes:
        axis.legend(loc="lower right", frameon=False, fontsize=8)


def warning(run, axis, note):
    series = slope_series(run, CORNERS, name="boi_warning", unit="us")
    for corner, (slopes, times) in series.items():
        axis.loglog(slopes, times, marker="o", color=COLOURS[corner], label=LABELS[corner])
    axis.set_xlabel("discharge slope of VSTORE (V/ms)")
    axis.set_ylabel("BOI rise to PG fall (us)")
    axis.set_title(caption(note, "Warning time, trimmed at 27 C, nominal die"), fontsize=8)


def boi(run, axes, note):
    ramp = record(run, "boi", "tt", "warning", BOI_NODES, until=BOI_RAMP_END)
    fall = record(run, "fall", "tt", "fall15", BOI_NODES, until=BOI_FALL[1])
    (ramp_out, fall_out), (ramp_in, fall_in) = axes

    time_ms = 1e3 * ramp["time"]
    ramp_out.plot(time_ms, ramp["v(vstore)"], color="tab:blue", label="VSTORE")
    ramp_out.plot(time_ms, ramp["v(pg)"], color="tab:red", linewidth=2.4, alpha=0.5, label="PG")
    ramp_out.plot(time_ms, ramp["v(boi)"], color="tab:orange", linewidth=0.9, label="BOI")
    ramp_out.set_title("1.33 to 1.6 to 1.30 V at 0.1 V/ms", fontsize=8)
    for name, label, colour in (("vref", "VREF", "tab:green"), ("vsense", "VSENSE", "tab:purple"),
                                ("vwarn", "BOI tap", "tab:brown")):
        ramp_in.plot(time_ms, 1e3 * ramp[f"v(xdut.xcore.{name})"], color=colour, linewidth=0.9, label=label)
    ramp_in.set_xlabel("time (ms)")

    inside = (fall["time"] >= BOI_FALL[0]) & (fall["time"] <= BOI_FALL[1])
    time_us = 1e6 * (fall["time"][inside] - BOI_FALL[0])
    fall_out.plot(time_us, fall["v(vstore)"][inside], color="tab:blue", label="VSTORE")
    fall_out.plot(time_us, fall["v(pg)"][inside], color="tab:red", linewidth=2.4, alpha=0.5, label="PG")
    fall_out.plot(time_us, fall["v(boi)"][inside], color="tab:orange", linewidth=0.9, label="BOI")
    fall_out.set_title("15 V/ms from 1.5 V", fontsize=8)
    for name, label, colour in (("vref", "VREF", "tab:green"), ("vsense", "VSENSE", "tab:purple"),
                                ("vwarn", "BOI tap", "tab:brown")):
        fall_in.plot(time_us, 1e3 * fall[f"v(xdut.xcore.{name})"][inside], color=colour, linewidth=0.9,
                     label=label)
    fall_in.set_xlabel(f"time from {1e3 * BOI_FALL[0]:g} ms (us)")

    ramp_out.set_ylabel("voltage (V)")
    ramp_in.set_ylabel("comparator inputs (mV)")
    for axis in (ramp_out, fall_out, ramp_in, fall_in):
        axis.grid(True, linewidth=0.3)
        axis.legend(loc="lower left", frameon=False, fontsize=7)
    axes[0][0].figure.suptitle(caption(note, "BOI at tt, 27 C, nominal die trimmed at 27 C"), fontsize=8)


PLOTS = {"temperature": temperature, "iq": iq, "discharge": discharge, "wake": wake,
         "warning": warning, "boi": boi}


def main(kind, run, output):
    note = run_note(run)
    if kind == "wake":
        figure, axes = plt.subplots(2, 1, figsize=(7.0, 4.6), dpi=100, sharex=True)
        wake(run, axes, note)
    elif kind == "boi":
        figure, axes = plt.subplots(2, 2, figsize=(8.0, 5.6), dpi=100, sharex="col")
        boi(run, axes, note)
    else:
        figure, axis = plt.subplots(figsize=(6.4, 3.8), dpi=100)
        PLOTS[kind](run, axis, note)
        axis.grid(True, linewidth=0.3)
        axis.legend(frameon=False, fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output} from {run}")


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in PLOTS:
        raise SystemExit(f"usage: plot_datasheet.py {{{','.join(PLOTS)}}} RUN_FOLDER OUTPUT.png")
    try:
        main(*sys.argv[1:])
    except ValueError as error:
        raise SystemExit(f"plot_datasheet.py: {error}") from None
