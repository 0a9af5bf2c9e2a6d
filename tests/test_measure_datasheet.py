import numpy as np
import pytest

from measure.data import MeasureError
from measure.datasheet import limit_text, regulation_table, spec_table, worst


def test_worst_of_a_lower_bound_is_the_least_in_either_order():
    row = {"min": 45}
    assert worst(row, [50.0, 46.0]) == 46.0
    assert worst(row, [46.0, 50.0]) == 46.0


def test_worst_of_an_upper_bound_or_a_range_is_the_greatest():
    assert worst({"max": 150}, [120.0, 140.0]) == 140.0
    assert worst({"max": 150}, [140.0, 120.0]) == 140.0
    assert worst({"min": 3.2, "max": 4.8}, [3.9, 4.3]) == 4.3


def test_limit_text():
    assert limit_text({"min": 45, "unit": "deg"}) == ">= 45 deg"
    assert limit_text({"min": 0.6, "max": 1.0, "unit": "us"}) == ">= 0.6 us, <= 1 us"


def write_sweep(folder, vout_light, vout_full):
    folder.mkdir(parents=True)
    load = np.linspace(0, 4e-3, 81)
    vout = vout_light + (vout_full - vout_light) * load / 4e-3
    lines = [" i-sweep v(vin) v(vout)"] + [f" {i:.6e} 1.8 {v:.9e}" for i, v in zip(load, vout)]
    (folder / "regulation.dat").write_text("\n".join(lines) + "\n")


def test_regulation_known_slopes(tmp_path):
    for corner in ("tt", "ss_cold", "ff_hot"):
        spec = tmp_path / "signoff/bidlo/spec/regulation"
        # 4 mV over 4 mA at 1.5 V; 1.95 V sits 9 mV higher at no load and 4.5 mV at full load
        write_sweep(spec / f"{corner}_vdd_1.5", 1.201, 1.197)
        write_sweep(spec / f"{corner}_vdd_1.95", 1.210, 1.2015)
    table = regulation_table(tmp_path)
    assert "1.000" in table
    assert "20.00" in table


def test_regulation_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasureError):
        regulation_table(tmp_path)


def test_spec_table_without_a_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        spec_table(tmp_path, tmp_path)
