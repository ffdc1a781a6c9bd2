# ----------------------------------------------------------------------------
# test_runlog.py: operating point check of ngspice logs
# ----------------------------------------------------------------------------

import pytest

from anise_meas import OperatingPointError, check_log


@pytest.mark.parametrize("name", ["op_stepping_failed.log", "op_aborted.log"])
def test_failed_operating_point(cases, name):
    with pytest.raises(OperatingPointError, match="source stepping failed"):
        check_log((cases / name).read_text())


def test_gmin_stepping_completed(cases):
    check_log((cases / "op_gmin_completed.log").read_text())


def test_source_stepping_rescue():
    check_log(
        "Note: Starting dynamic gmin stepping\n"
        "Warning: Dynamic gmin stepping failed\n"
        "Note: Starting true gmin stepping\n"
        "Warning: True gmin stepping failed\n"
        "Note: Starting source stepping\n"
        "Note: Source stepping completed\n"
        "vth_rise_v = 1.3102\n"
    )


@pytest.mark.parametrize(
    "line",
    [
        "Note: Transient op started",
        "Warning: source stepping failed",
        "Error: Transient op failed, timestep too small",
        "tran simulation(s) aborted",
        "Simulation interrupted due to error!",
        "Error on line 12 :",
    ],
)
def test_fatal_lines(line):
    with pytest.raises(OperatingPointError):
        check_log("Circuit: trim\n" + line + "\nvth_rise_v = 1.31\n")


def test_clean_log():
    check_log("Circuit: trim\nNo. of Data Rows : 5000\nvth_rise_v = 1.3102\nhyst_mv = 64.1\n")


def test_bench_stop_condition():
    check_log("Circuit: trim\n\nrun simulation interrupted\nNo. of Data Rows : 509\n")
