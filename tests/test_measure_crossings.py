import pytest

from measure.crossings import crossing_rows, main
from measure.data import MeasureError


def test_rows_keep_corner_bench_and_status(cases):
    rows = crossing_rows(cases / "crossings_root")
    assert [(row["Corner"], row["Bench"]) for row in rows] == [
        ("ff_hot_1v5", "observe"), ("ff_hot_1v5", "stability"),
    ]
    stability = rows[1]
    assert (stability["Worst"], stability["Least"], stability["Greatest"]) == ("41.2", "41.2", "63.5")
    assert stability["Status"].startswith("missed")


def test_missed_row_and_missing_run_fail(cases, capsys):
    assert main([str(cases / "crossings_root"), "observe,stability,startup", "ff_hot_1v5=1.5"]) == 1
    output = capsys.readouterr()
    assert "| ff_hot_1v5 | stability | phase margin of the regulation loop | at least 45 | 41.2 |" in output.out
    assert "ff_hot_1v5/startup left no table" in output.err
    assert "phase margin of the regulation loop: missed" in output.err


def test_all_met_passes(cases, capsys):
    assert main([str(cases / "crossings_met"), "observe", "ff_hot_1v5=1.5"]) == 0
    assert capsys.readouterr().err == ""


def test_garbled_table_fails(cases):
    with pytest.raises(MeasureError, match="cells"):
        crossing_rows(cases / "crossings_garbled")


def test_empty_root_fails(tmp_path):
    with pytest.raises(MeasureError, match="no run"):
        crossing_rows(tmp_path)
