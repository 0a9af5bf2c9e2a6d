import numpy as np
import pytest

from conftest import write_wrdata
from measure.data import MeasureError, read_facts, read_wrdata, scale


def test_reads_columns_by_name(tmp_path):
    path = tmp_path / "trace.dat"
    write_wrdata(path, {"time": [0, 1e-6, 3e-6], "v(vin)": [1.8, 1.8, 1.8], "isupply": [1e-6, 2e-6, -3e-6]})
    trace = read_wrdata(path)
    assert list(trace) == ["time", "v(vin)", "isupply"]
    assert np.allclose(trace["isupply"], [1e-6, 2e-6, -3e-6], rtol=1e-9, atol=0)


def test_reads_an_operating_point(cases):
    trace = read_wrdata(cases / "op_point.dat")
    assert trace["v(vout)"][0] == pytest.approx(1.1999202)
    assert trace["v(xdut.xcore.gate)"][0] == pytest.approx(0.801926238)


def test_complex_columns_fail(cases):
    with pytest.raises(MeasureError, match="repeated"):
        read_wrdata(cases / "complex_gain.dat")


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    (" 0.0 1.0\n 1.0 2.0\n", "header"),
    (" time v(vout)\n", "no data"),
    (" time v(vout)\n 0 1.2\n 1e-6\n", "values for"),
    (" time v(vout)\n 0 1.2\n 1e-6 abc\n", "unreadable"),
    (" time v(vout)\n 0 1.2\n 1e-6 nan\n", "not finite"),
])
def test_garbled_files_fail(tmp_path, text, reason):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=reason):
        read_wrdata(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_wrdata(tmp_path / "none.dat")
    with pytest.raises(MeasureError, match="missing"):
        read_facts(tmp_path / "none.txt")


def test_facts_keep_their_order(tmp_path):
    path = tmp_path / "system.txt"
    path.write_text("window 3.0e-05 4.0e-05 load4m\n\nstep 2e-5 3e-5\n")
    assert read_facts(path) == [("window", ["3.0e-05", "4.0e-05", "load4m"]), ("step", ["2e-5", "3e-5"])]


def test_scale_must_come_first_and_rise(tmp_path):
    path = tmp_path / "trace.dat"
    write_wrdata(path, {"v(vin)": [1.8, 1.8], "time": [0, 1e-6]})
    with pytest.raises(MeasureError, match="first column"):
        scale(read_wrdata(path), "time")
    write_wrdata(path, {"time": [0, 2e-6, 1e-6]})
    with pytest.raises(MeasureError, match="does not rise"):
        scale(read_wrdata(path), "time")
    write_wrdata(path, {"frequency": [1, 10, 10]})
    with pytest.raises(MeasureError, match="does not rise"):
        scale(read_wrdata(path), "frequency", strict=True)
