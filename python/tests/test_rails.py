# ----------------------------------------------------------------------------
# test_rails.py: saved nodes against the supply rails
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from anise_meas import (
    RailError, RecordError, check_level, check_rails, check_sweep, read_checked, read_record,
)

TIME = np.linspace(0.0, 1e-3, 101)
VSTORE = np.minimum(TIME / 0.5e-3, 1.0) * 1.5


def record(**nodes):
    columns = {"time": TIME, "v(vstore)": VSTORE}
    columns.update({f"v({name})": values for name, values in nodes.items()})
    return columns


def test_ngspice_divider(cases):
    path = cases / "wrdata_divider.txt"
    checked = check_rails(read_record(path), required=["v(tap)", "i(vsrc)"])
    assert checked == ["v(vstore)", "v(tap)"]

    # the tap of the 1:1 divider ends at half the supply
    data = read_checked(path, ["v(tap)"])
    assert data["v(tap)"][-1] == pytest.approx(0.5 * data["v(vstore)"][-1], rel=1e-4)
    assert data["i(vsrc)"][-1] == pytest.approx(-1.5 / 2e6, rel=0.05)


def test_tap_at_minus_20_kv(cases):
    data = read_record(cases / "wrdata_divider.txt")
    data["v(tap)"][60] = -2.06e4
    with pytest.raises(RailError, match=r"v\(tap\) = -20600"):
        check_rails(data, ["v(tap)"])


@pytest.mark.parametrize("offset, good", [(0.05, True), (0.09, True), (0.11, False), (0.15, False)])
def test_margin_above_vstore(offset, good):
    data = record(pg=VSTORE + offset)
    if good:
        assert check_rails(data) == ["v(vstore)", "v(pg)"]
    else:
        with pytest.raises(RailError, match="pg"):
            check_rails(data)


@pytest.mark.parametrize("level, good", [(-0.05, True), (-0.09, True), (-0.11, False), (-0.15, False)])
def test_margin_below_ground(level, good):
    data = record(cmpo=np.full_like(TIME, level))
    if good:
        check_rails(data)
    else:
        with pytest.raises(RailError, match="cmpo"):
            check_rails(data)


def test_vstore_taken_at_the_same_time():
    # 0.8 V is inside the rails once VSTORE has risen, not during the ramp
    data = record(vref=np.full_like(TIME, 0.8))
    with pytest.raises(RailError, match=r"VSTORE = 0 V at 0 s"):
        check_rails(data)
    late = TIME >= 0.5e-3
    assert check_rails({name: values[late] for name, values in data.items()})


def test_bench_state_left_out():
    data = record(done=np.ones_like(TIME))
    with pytest.raises(RailError, match="done"):
        check_rails(data)
    assert check_rails(data, bench_state=["v(done)"]) == ["v(vstore)"]


def test_missing_column():
    with pytest.raises(RailError, match=r"v\(xdut.rdy\)"):
        check_rails(record(pg=0.0 * TIME), required=["v(pg)", "v(xdut.rdy)"])
    with pytest.raises(RailError, match="vstore"):
        check_rails({"time": TIME, "v(pg)": 0.0 * TIME})


@pytest.mark.parametrize("name", ["vsense", "@m.xdut[id]", "v(a,b)"])
def test_unknown_column(name):
    data = record()
    data[name] = 0.0 * TIME
    with pytest.raises(RailError, match="neither"):
        check_rails(data)


def test_garbled_column():
    data = record(pg=0.0 * TIME)
    data["v(pg)"][3] = np.nan
    with pytest.raises(RailError, match="not finite"):
        check_rails(data)
    data["v(pg)"] = np.zeros(5)
    with pytest.raises(RailError, match="short"):
        check_rails(data)


def test_garbled_file(tmp_path, cases):
    lines = (cases / "wrdata_divider.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e-01", "e-0x", 1)
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        read_checked(path, ["v(tap)"])
    with pytest.raises(RecordError):
        read_checked(tmp_path / "absent.txt", ["v(tap)"])


def test_operating_point_level():
    assert check_level("vsense", 0.45, 1.3) == 0.45
    assert check_level("vsense", 1.35, 1.3) == 1.35
    for value in (-0.15, 1.45, -2.06e4, float("nan")):
        with pytest.raises(RailError):
            check_level("vsense", value, 1.3)


def test_sweep_extremes():
    assert check_sweep("vsense", 0.345, -0.654) == (0.345, -0.654)
    assert check_sweep("vsense", -0.09, 0.09) == (-0.09, 0.09)
    for lowest, over in ((-0.11, -0.6), (-2.06e4, -0.6), (0.3, 0.11), (0.3, float("inf"))):
        with pytest.raises(RailError):
            check_sweep("vsense", lowest, over)
