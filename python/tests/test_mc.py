# ----------------------------------------------------------------------------
# test_mc.py: Monte Carlo summary
# ----------------------------------------------------------------------------

import math

import pytest

from anise_meas import summarise
from anise_meas.mc import McError, analyse, main, margin, read_values

LIMITS = {
    "vth_rise_v": (1.27, 1.35),
    "iq_na":      (None, 300.0),
}


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

def test_fraction_and_stats():
    rows = [
        {"vth_rise_v": 1.30, "iq_na": 150.0},
        {"vth_rise_v": 1.36, "iq_na": 140.0},
        {"vth_rise_v": 1.28, "iq_na": 310.0},
        {"vth_rise_v": 1.27, "iq_na": 300.0},
    ]
    summary = summarise(rows, LIMITS)
    assert summary.samples == 4
    assert summary.passing == 2
    assert summary.fraction == pytest.approx(0.5)
    rise = summary.figures["vth_rise_v"]
    assert (rise.minimum, rise.maximum) == (1.27, 1.36)
    assert rise.mean == pytest.approx(1.3025)
    assert rise.sigma == pytest.approx(0.040311, abs=1e-6)
    assert (rise.met, rise.fraction) == (3, 0.75)
    assert (rise.worst, rise.worst_sample) == (1.36, 1)
    iq = summary.figures["iq_na"]
    assert (iq.maximum, iq.worst, iq.worst_sample, iq.met) == (310.0, 310.0, 2, 3)


@pytest.mark.parametrize("limit, values, worst", [
    ((1.27, 1.35), [1.30, 1.34], 1.34),
    ((1.27, 1.35), [1.30, 1.28], 1.28),
    ((40.0, None), [67.0, 41.0], 41.0),
    ((None, 200.0), [103.0, 190.0], 190.0),
    ((None, 200.0), [250.0, 190.0], 250.0),
])
def test_worst_in_both_orders(limit, values, worst):
    for order in (values, values[::-1]):
        stats = summarise([{"x": value} for value in order], {"x": limit}).figures["x"]
        assert stats.worst == worst
        assert stats.worst_sample == order.index(worst)


def test_margin_sign():
    assert margin(1.30, (1.27, 1.35)) == pytest.approx(0.03)
    assert margin(1.36, (1.27, 1.35)) == pytest.approx(-0.01)
    assert margin(39.0, (40.0, None)) == pytest.approx(-1.0)
    assert margin(5.0, (None, None)) == math.inf


def test_failed_and_missing_are_misses():
    rows = [
        {"vth_rise_v": 1.30, "iq_na": 150.0},
        {"vth_rise_v": None, "iq_na": 150.0},
        {"iq_na": 150.0},
        {"vth_rise_v": math.nan, "iq_na": 150.0},
    ]
    summary = summarise(rows, LIMITS)
    assert summary.passing == 1
    assert summary.fraction == pytest.approx(0.25)
    rise = summary.figures["vth_rise_v"]
    assert (rise.count, rise.met, rise.samples) == (1, 1, 4)
    assert summary.figures["iq_na"].count == 4


def test_gating_leaves_out_stretch():
    rows = [{"rise": 1.30, "rise_20mv": 1.335}, {"rise": 1.31, "rise_20mv": 1.31}]
    limits = {"rise": (1.27, 1.35), "rise_20mv": (1.29, 1.33)}
    summary = summarise(rows, limits, gating=["rise"])
    assert summary.passing == 2
    assert summary.figures["rise_20mv"].met == 1
    with pytest.raises(ValueError):
        summarise(rows, limits, gating=["fall"])


def test_figure_without_values():
    summary = summarise([{"iq_na": None}], {"iq_na": (None, 300.0)})
    assert summary.fraction == 0.0
    assert math.isnan(summary.figures["iq_na"].mean)


def test_empty():
    with pytest.raises(ValueError):
        summarise([], LIMITS)


# ----------------------------------------------------------------------------
# A run folder as signoff sim leaves it
# ----------------------------------------------------------------------------

CONFIG = """
[[bench]]
name = "trim"
command = "python3 benches/trim.py"

[[bench]]
name = "glitch"
command = "python3 benches/glitch.py"

[[bench]]
name = "iq"
deck = "benches/iq.sp"

[[spec]]
name = "vth_rise_trimmed"
figure = "trim.vth_rise_v"
min = 1.27
max = 1.35
unit = "V"
corners = ["tt", "ss", "ff"]

[[spec]]
name = "hysteresis"
figure = "trim.hyst_mv"
min = 40
unit = "mV"
corners = ["tt", "ss", "ff"]

[[spec]]
name = "pg_low_ramp_1vms"
figure = "glitch.pg_peak_1vms_pct"
max = 10
unit = "%"
corners = ["tt", "ss", "ff"]

[[spec]]
name = "iq"
figure = "iq.iq_na"
max = 300
unit = "nA"
corners = ["tt"]
"""

TRIM = [
    (1.3037, 67.2, -0.0921),
    (1.3600, 66.0, -0.0927),
    (1.3163, 68.0, -0.0915),
]
IQ = [68.8, 67.1, 69.0]


def write_run(root, trim=TRIM, iq=IQ):
    config = root / "anise.toml"
    config.write_text(CONFIG)
    values = ["row,where,value,unit,netlist"]
    for index, (rise, hyst, mark) in enumerate(trim, start=1):
        values.append(f"vth_rise_trimmed,ss sample {index},{rise},V,schematic")
        values.append(f"hysteresis,ss sample {index},{hyst},mV,schematic")
        run = root / "trim" / "spec" / "trim" / f"ss_sample_{index}"
        run.mkdir(parents=True)
        (run / "header.spice").write_text(f"* ss sample {index}\n.option seed={index} reltol=1e-4\n")
        (run / "command.log").write_text(
            f"code = 18\nvth_rise_v = {rise}\nhyst_mv = {hyst}\nsame_die = 1\n"
        )
        (run / "trim.mark").write_text(f"die_mark = {mark}\n")
        (run / "cells.spice").write_text("* The cells of bench trim\n.subckt anise_core\n")
    (root / "trim" / "spec" / "values.csv").write_text("\n".join(values) + "\n")

    values = ["row,where,value,unit,netlist"]
    for index, (_, _, mark) in enumerate(trim, start=1):
        values.append(f"pg_low_ramp_1vms,ss sample {index},0.78,%,schematic")
        run = root / "glitch" / "spec" / "glitch" / f"ss_sample_{index}"
        run.mkdir(parents=True)
        (run / "header.spice").write_text(f"* ss sample {index}\n.option seed={index} reltol=1e-4\n")
        (run / "command.log").write_text("pg_peak_1vms_pct = 0.78\ncode = 18\nsame_die = 1\n")
        (run / "trim.mark").write_text(f"die_mark = {mark}\n")
        (run / "cells.spice").write_text("* The cells of bench glitch\n.subckt anise_core\n")
    (root / "glitch" / "spec" / "values.csv").write_text("\n".join(values) + "\n")

    values = ["row,where,value,unit,netlist"]
    for index, current in enumerate(iq, start=1):
        values.append(f"iq,ss sample {index},{current},nA,schematic")
        run = root / "iq" / "spec" / "iq" / f"ss_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.sp").write_text(f"* iq\n.option seed={index} vntol=3e-5\n")
        (run / "post.log").write_text(f"iq_na = {current}\n")
        (run / "cells.spice").write_text("* The cells of bench iq\n.subckt anise_core\n")
    (root / "iq" / "spec" / "values.csv").write_text("\n".join(values) + "\n")
    return config


def run_analyse(root, config, samples=3):
    return analyse(root, config, ["trim", "glitch", "iq"], "ss", samples)


def test_run_known_answer(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    config = write_run(tmp_path)
    rows, run, summary, gating, labels = run_analyse(tmp_path, config)
    assert gating == ["vth_rise_trimmed", "hysteresis", "pg_low_ramp_1vms", "sample_complete"]
    assert summary.passing == 2
    rise = summary.figures["vth_rise_trimmed"]
    assert (rise.met, rise.worst, rise.worst_sample) == (2, 1.36, 1)
    assert summary.figures["hysteresis"].mean == pytest.approx(67.066667)
    assert summary.figures["iq"].met == 3
    assert [sample.problems for sample in run] == [[], [], []]
    assert run[2].extras["iq.iq_na"] == 69.0
    assert run[0].extras["die_mark"] == -0.0921


def test_errored_sample_is_a_failure(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    config = write_run(tmp_path)
    values = tmp_path / "trim" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("hysteresis,ss sample 3,68.0", "hysteresis,ss sample 3,error"))
    log = tmp_path / "trim" / "spec" / "trim" / "ss_sample_3" / "command.log"
    log.write_text("code = 18\nvth_rise_v = 1.3163\nbench failed: ngspice exited 1\n")
    _, run, summary, _, _ = run_analyse(tmp_path, config)
    assert summary.passing == 1
    assert summary.samples == 3
    assert summary.figures["hysteresis"].count == 2
    assert any("'error'" in problem for problem in run[2].problems)
    assert any("unparsed" in problem for problem in run[2].problems)


def test_missing_value_is_a_failure(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    config = write_run(tmp_path)
    values = tmp_path / "trim" / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines()
                                if "hysteresis,ss sample 1," not in line) + "\n")
    _, run, summary, _, _ = run_analyse(tmp_path, config)
    assert summary.passing == 1
    assert "hysteresis: no value" in run[0].problems


def test_wrong_seed_and_die_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    config = write_run(tmp_path)
    header = tmp_path / "iq" / "spec" / "iq" / "ss_sample_1" / "run.sp"
    header.write_text(".option seed=7\n")
    (header.parent / "cells.spice").write_text("* The cells of bench iq\n.subckt anise_cmp\n")
    glitch = tmp_path / "glitch" / "spec" / "glitch" / "ss_sample_3"
    (glitch / "trim.mark").write_text("die_mark = -0.0930\n")
    (glitch / "command.log").write_text("pg_peak_1vms_pct = 0.78\ncode = 17\nsame_die = 1\n")
    _, run, summary, _, _ = run_analyse(tmp_path, config)
    assert summary.passing == 0
    assert "iq: seed 7, not 1" in run[0].problems
    assert "benches simulated different cells" in run[0].problems
    assert any("different dies" in problem for problem in run[2].problems)
    assert any("different codes" in problem for problem in run[2].problems)


def test_missing_sample_folder_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    config = write_run(tmp_path)
    _, run, summary, _, _ = run_analyse(tmp_path, config, samples=4)
    assert summary.samples == 4
    assert summary.passing == 2
    assert "trim: no run folder" in run[3].problems
    assert "vth_rise_trimmed: no value" in run[3].problems


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\n",
    "row,where,value,unit,netlist\nhysteresis,ss sample 1,67.2,mV\n",
    "row,where,value,unit,netlist\nhysteresis,tt sample 1,67.2,mV,schematic\n",
    "row,where,value,unit,netlist\nhysteresis,ss,67.2,mV,schematic\n",
    "row,where,value,unit,netlist\nhysteresis,ss sample 1,67.2,mV,schematic\n"
    "hysteresis,ss sample 1,67.3,mV,schematic\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(McError):
        read_values(path, "ss")


def test_missing_values_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    config = write_run(tmp_path)
    (tmp_path / "iq" / "spec" / "values.csv").unlink()
    with pytest.raises(McError):
        run_analyse(tmp_path, config)


def test_values_disagreeing_with_log_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    config = write_run(tmp_path)
    log = tmp_path / "trim" / "spec" / "trim" / "ss_sample_2" / "command.log"
    log.write_text(log.read_text().replace("vth_rise_v = 1.36", "vth_rise_v = 1.26"))
    with pytest.raises(McError):
        run_analyse(tmp_path, config)


def test_main_writes_summary(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    config = write_run(tmp_path)
    (tmp_path / "date").write_text("2026-12-23 22:30 UTC\n")
    (tmp_path / "times").write_text("trim 60.0 100.0 2.0\nCommand exited with non-zero status 1\n"
                                    "iq 10.0 20.0 1.0\n")
    (tmp_path / "status").write_text("trim 1\niq 0\n")
    arguments = [str(config), str(tmp_path), "--corner", "ss", "--samples", "3",
                 "--benches", "trim", "glitch", "iq", "--jobs", "4", "--command", "make mc",
                 "--markdown", str(tmp_path / "mc.md"), "--csv", str(tmp_path / "mc.csv")]
    assert main(arguments) == 0
    text = (tmp_path / "mc.md").read_text()
    assert "2 of 3 samples" in text
    assert "sample 2: vth_rise_trimmed = 1.36 V (1.27 to 1.35)" in text
    lines = (tmp_path / "mc.csv").read_text().splitlines()
    assert lines[0].startswith("# Generated")
    assert len(lines) == 5

    (tmp_path / "times").write_text("trim sixty\n")
    assert main(arguments) == 1
