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


PLOTS = {"temperature": temperature, "iq": iq, "discharge": discharge, "wake": wake}


def main(kind, run, output):
    note = run_note(run)
    if kind == "wake":
        figure, axes = plt.subplots(2, 1, figsize=(7.0, 4.6), dpi=100, sharex=True)
        wake(run, axes, note)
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
