import math

import pytest

from measure.data import MeasureError
from measure.spread import main, summary_rows


def rows_by_key(run):
    return {(group, name): rest for group, name, *rest in summary_rows(run, "regulation", ["vout_min_v", "vout_max_v"])}


def test_known_spread_with_void_samples(cases):
    rows = rows_by_key(cases / "spread_run")
    assert set(rows) == {
        ("tt_vdd_1.5", "vout_min_v"), ("tt_vdd_1.5", "vout_max_v"),
        ("ss_cold_vdd_1.95", "vout_min_v"), ("ss_cold_vdd_1.95", "vout_max_v"),
    }

    count, void, mean, sigma, low, high = rows[("tt_vdd_1.5", "vout_min_v")]
    assert (count, void) == (4, 2)
    assert mean == pytest.approx(1.20)
    assert sigma == pytest.approx(0.01 * math.sqrt(2), rel=1e-6)
    assert (low, high) == (pytest.approx(1.19), pytest.approx(1.21))

    count, void, mean, sigma, low, high = rows[("tt_vdd_1.5", "vout_max_v")]
    assert mean == pytest.approx(1.22)
    assert sigma == pytest.approx(0.02 * math.sqrt(2), rel=1e-6)
    assert high == pytest.approx(1.24)


def test_extremes_in_the_other_order(cases):
    rows = rows_by_key(cases / "spread_run")
    count, void, mean, sigma, low, high = rows[("ss_cold_vdd_1.95", "vout_min_v")]
    assert (count, void) == (2, 0)
    assert (low, high) == (pytest.approx(1.175), pytest.approx(1.185))
    count, void, mean, sigma, low, high = rows[("ss_cold_vdd_1.95", "vout_max_v")]
    assert (low, high) == (pytest.approx(1.222), pytest.approx(1.226))


def test_void_samples_fail_the_command(cases, capsys):
    assert main(["regulation", "vout_min_v,vout_max_v", str(cases / "spread_run")]) == 1
    output = capsys.readouterr()
    assert "| tt_vdd_1.5 | vout_min_v | 4 | 2 | 1.2 |" in output.out
    assert "2 of 4 samples gave no figure" in output.err


def test_garbled_value_fails(cases):
    with pytest.raises(MeasureError, match="unreadable"):
        summary_rows(cases / "spread_garbled", "regulation", ["vout_min_v", "vout_max_v"])


def test_missing_figure_fails(cases):
    with pytest.raises(MeasureError, match="not vout_max_v"):
        summary_rows(cases / "spread_partial", "regulation", ["vout_min_v", "vout_max_v"])


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        summary_rows(tmp_path, "regulation", ["vout_min_v"])
    assert main(["regulation", "vout_min_v", str(tmp_path)]) == 1
