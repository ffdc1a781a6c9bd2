# ----------------------------------------------------------------------------
# test_runfolder.py: figures read back from recorded runs
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from anise_meas.runfolder import (
    RunFolderError, figures, record, run_note, slope_series, split_where, supply_sweep,
    temperature_series,
)

NOTE = "command = signoff sim signoff/anise.toml iq --corner tt\ndate = 2026-12-23\nstatus = 0\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def iq_run(tmp_path, points):
    for where, value in points.items():
        write(tmp_path / "spec" / "iq" / where / "post.log", f"iq_code0_na = 1\niq_na = {value}\n")
    write(tmp_path / "run.txt", NOTE)
    return tmp_path


# ----------------------------------------------------------------------------
# Run note
# ----------------------------------------------------------------------------

def test_note(tmp_path):
    write(tmp_path / "run.txt", NOTE)
    note = run_note(tmp_path)
    assert note.command == "signoff sim signoff/anise.toml iq --corner tt"
    assert (note.date, note.status) == ("2026-12-23", 0)


@pytest.mark.parametrize(
    "text",
    [
        "",
        "command = signoff sim x\nstatus = 0\n",
        "command = signoff sim x\ndate = 23.12.2026\nstatus = 0\n",
        "command = signoff sim x\ndate = 2026-12-23\nstatus = none\n",
        "command signoff sim x\ndate = 2026-12-23\nstatus = 0\n",
    ],
)
def test_bad_note(tmp_path, text):
    write(tmp_path / "run.txt", text)
    with pytest.raises(RunFolderError):
        run_note(tmp_path)


def test_missing_note(tmp_path):
    with pytest.raises(RunFolderError):
        run_note(tmp_path)


# ----------------------------------------------------------------------------
# Figures and sweeps
# ----------------------------------------------------------------------------

@pytest.mark.parametrize(
    "where, corner, value",
    [("tt", "tt", None), ("ss_hv", "ss_hv", None), ("tt_vdd_1.5", "tt", 1.5), ("ff_lv_vdd_1.95", "ff_lv", 1.95)],
)
def test_where(where, corner, value):
    assert split_where(where) == (corner, value)


def test_bad_where():
    with pytest.raises(RunFolderError):
        split_where("tt vdd 1.5")


def test_supply_sweep(tmp_path):
    # folders listed out of supply order, and a corner not asked for
    run = iq_run(tmp_path, {"tt_vdd_1.95": 110, "tt_vdd_1.2": 90, "tt_vdd_1.5": 99, "ss_vdd_1.2": 75, "ss_vdd_1.5": 80,
                            "ff_vdd_1.2": 120})
    sweep = supply_sweep(run, "iq", "iq_na", ["tt", "ss"])
    assert sorted(sweep) == ["ss", "tt"]
    assert sweep["tt"][0].tolist() == [1.2, 1.5, 1.95]
    assert sweep["tt"][1].tolist() == [90, 99, 110]
    assert sweep["ss"][1].tolist() == [75, 80]


def test_sweep_missing_corner(tmp_path):
    run = iq_run(tmp_path, {"tt_vdd_1.2": 90, "tt_vdd_1.5": 99})
    with pytest.raises(RunFolderError):
        supply_sweep(run, "iq", "iq_na", ["tt", "ss"])


def test_sweep_missing_figure(tmp_path):
    run = iq_run(tmp_path, {"tt_vdd_1.2": 90, "tt_vdd_1.5": 99})
    write(tmp_path / "spec" / "iq" / "tt_vdd_1.5" / "post.log", "iq_code0_na = 1\n")
    with pytest.raises(RunFolderError):
        supply_sweep(run, "iq", "iq_na", ["tt"])


def test_garbled_log(tmp_path):
    run = iq_run(tmp_path, {"tt_vdd_1.2": 90, "tt_vdd_1.5": 99})
    write(tmp_path / "spec" / "iq" / "tt_vdd_1.5" / "post.log", "iq_na = 99\nbench failed: no record\n")
    with pytest.raises(RunFolderError):
        supply_sweep(run, "iq", "iq_na", ["tt"])
    with pytest.raises(RunFolderError):
        figures(run, "iq", "tt_vdd_1.5")


def test_missing_run(tmp_path):
    with pytest.raises(RunFolderError):
        supply_sweep(tmp_path, "iq", "iq_na", ["tt"])
    with pytest.raises(RunFolderError):
        figures(tmp_path, "trim_tc", "tt")


def test_temperature_series(tmp_path):
    write(tmp_path / "spec" / "trim_tc" / "tt" / "command.log",
          "code = 15\nvth_rise_70c_v = 1.3103\nvth_rise_0c_v = 1.3136\nvth_rise_27c_v = 1.3105\ndrift_cold_mv = 3.06\n")
    code, temps, rises = temperature_series(tmp_path, ["tt"])["tt"]
    assert code == 15
    assert temps.tolist() == [0.0, 27.0, 70.0]
    assert rises.tolist() == [1.3136, 1.3105, 1.3103]


def test_temperature_series_short(tmp_path):
    write(tmp_path / "spec" / "trim_tc" / "tt" / "command.log", "code = 15\nvth_rise_27c_v = 1.3105\n")
    with pytest.raises(RunFolderError):
        temperature_series(tmp_path, ["tt"])


def test_slope_series(tmp_path):
    write(tmp_path / "spec" / "discharge" / "ss" / "command.log",
          "vth_fall_10_v = 1.13\nvth_fall_0p1_v = 1.243\nvth_fall_1_v = 1.232\ncode = 19\nslope_at_cutoff_vms = 3.4\n")
    slopes, falls = slope_series(tmp_path, ["ss"])["ss"]
    assert slopes.tolist() == [0.1, 1.0, 10.0]
    assert falls.tolist() == [1.243, 1.232, 1.13]


def test_warning_series(tmp_path):
    write(tmp_path / "spec" / "discharge" / "tt" / "command.log",
          "vth_fall_1_v = 1.23\nboi_warning_fall_15_us = 11.2\nboi_warning_fall_0p1_us = 1600\n"
          "boi_lead_fall_15_mv = 168\nboi_warning_fall_1_us = 160\n")
    slopes, warning = slope_series(tmp_path, ["tt"], name="boi_warning", unit="us")["tt"]
    assert slopes.tolist() == [0.1, 1.0, 15.0]
    assert warning.tolist() == [1600.0, 160.0, 11.2]


def test_warning_series_missing(tmp_path):
    write(tmp_path / "spec" / "discharge" / "tt" / "command.log",
          "vth_fall_1_v = 1.23\nvth_fall_15_v = 1.1\nboi_warning_fall_15_us = 11.2\n")
    with pytest.raises(RunFolderError):
        slope_series(tmp_path, ["tt"], name="boi_warning", unit="us")


def test_record(tmp_path):
    write(tmp_path / "spec" / "wake" / "tt" / "en150.txt", " time v(vstore) v(pg)\n 0 0 0\n 1e-6 1.5 0\n 2e-6 1.5 1.5\n")
    wave = record(tmp_path, "wake", "tt", "en150", ["v(vstore)", "v(pg)"])
    assert np.array_equal(wave["v(pg)"], [0.0, 0.0, 1.5])
    assert record(tmp_path, "wake", "tt", "en150", ["v(pg)"], until=2e-6)["time"][-1] == 2e-6
    with pytest.raises(RunFolderError):
        record(tmp_path, "wake", "tt", "en150", ["v(pg)"], until=3e-6)
    with pytest.raises(RunFolderError):
        record(tmp_path, "wake", "tt", "en150", ["v(en)"])
    with pytest.raises(RunFolderError):
        record(tmp_path, "wake", "tt", "en120", ["v(pg)"])
