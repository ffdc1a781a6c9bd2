# ----------------------------------------------------------------------------
# test_record.py: wrdata reader
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from anise_meas import RecordError, read_printed, read_record

HEADER = " time            v(vstore)       v(pg)\n"


def write(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    return path


def test_ngspice_sample(cases):
    record = read_record(cases / "wrdata_rc.txt", ["v(a)", "b"])
    time, source, load = record["time"], record["v(a)"], record["b"]

    # v(a) is a 1 V step with a 1 us linear edge into a 1 us RC
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(4e-6)
    assert np.allclose(source, np.minimum(time / 1e-6, 1.0), atol=1e-9)
    assert load[-1] == pytest.approx(1.0 - (np.e - 1.0) * np.exp(-4.0), abs=2e-3)
    assert np.all(load <= source + 1e-12)


def test_small_record(tmp_path):
    path = write(tmp_path, HEADER + " 0 0 0\n 1e-6 1.2 0.1\n 2e-6 1.3 1.3\n")
    record = read_record(path, ["vstore", "v(pg)"])
    assert list(record) == ["time", "vstore", "v(pg)"]
    assert record["vstore"].tolist() == [0.0, 1.2, 1.3]
    assert record["v(pg)"].tolist() == [0.0, 0.1, 1.3]


def test_repeated_time_keeps_last(tmp_path):
    # wrdata's eight digits can print two close steps as one time
    path = write(tmp_path, HEADER + " 0 0 0\n 1e-6 1.2 0.1\n 1e-6 1.25 0.2\n 2e-6 1.3 1.3\n")
    record = read_record(path, ["vstore", "v(pg)"])
    assert record["time"].tolist() == [0.0, 1e-6, 2e-6]
    assert record["vstore"].tolist() == [0.0, 1.25, 1.3]


@pytest.mark.parametrize(
    "text",
    [
        "",
        HEADER,
        HEADER + " 0 0 0\n",
        HEADER + " 0 0 0\n 1e-6 1.2\n",
        HEADER + " 0 0 0\n 1e-6 1.2 x\n",
        HEADER + " 0 0 0\n 1e-6 nan 0.1\n",
        HEADER + " 0 0 0\n 1e-6 1.2 inf\n",
        HEADER + " 0 0 0\n 0 1.2 0.1\n",
        HEADER + " 0 0 0\n 2e-6 1.2 0.1\n 1e-6 1.3 0.1\n",
        " v(vstore) v(pg)\n 0 0\n 1 1\n",
    ],
    ids=["empty", "header", "one-row", "short-row", "garbled", "nan", "inf",
         "repeated-time", "time-backwards", "no-time"],
)
def test_bad_record(tmp_path, text):
    with pytest.raises(RecordError):
        read_record(write(tmp_path, text), ["v(vstore)", "v(pg)"])


def test_missing_name(tmp_path):
    path = write(tmp_path, HEADER + " 0 0 0\n 1e-6 1.2 0.1\n")
    with pytest.raises(RecordError, match="en"):
        read_record(path, ["v(vstore)", "v(en)"])


def test_missing_file(tmp_path):
    with pytest.raises(RecordError):
        read_record(tmp_path / "absent.txt", ["v(pg)"])


def test_printed_values(tmp_path):
    path = write(tmp_path, "vstore_rise = 1.278100e+00\nvsense_rise = 4.434000e-01\n\n")
    values = read_printed(path, ["vsense_rise", "vstore_rise"])
    assert values == {"vsense_rise": 0.4434, "vstore_rise": 1.2781}


@pytest.mark.parametrize(
    "text",
    [
        "vstore_rise = 1.2781\n",
        "vstore_rise = 1.2781\nvsense_rise = \n",
        "vstore_rise = 1.2781\nvsense_rise = 0.44x\n",
        "vstore_rise = 1.2781\nvsense_rise = nan\n",
        "vstore_rise = 1.2781\nvsense_rise = 0.44\nvsense_rise = 0.45\n",
        "vstore_rise = 1.2781\nvsense_rise 0.44\n",
    ],
    ids=["missing", "empty", "garbled", "nan", "twice", "no-equals"],
)
def test_bad_printed(tmp_path, text):
    with pytest.raises(RecordError):
        read_printed(write(tmp_path, text), ["vstore_rise", "vsense_rise"])
    with pytest.raises(RecordError):
        read_printed(tmp_path / "absent.txt", ["vstore_rise"])


def test_all_columns(tmp_path):
    path = write(tmp_path, " time v(vstore) i(vsrc)\n 0 0 0\n 1e-6 1.2 -1e-7\n")
    record = read_record(path)
    assert list(record) == ["time", "v(vstore)", "i(vsrc)"]
    assert record["i(vsrc)"].tolist() == [0.0, -1e-7]
    with pytest.raises(RecordError):
        read_record(write(tmp_path, " time v(pg) v(pg)\n 0 0 0\n 1e-6 1.2 0.1\n"))
