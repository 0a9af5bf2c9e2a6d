import numpy as np
import pytest

from measure.data import MeasureError
from measure.datasheet import limit_text, number, regulation_table, spec_table, worst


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


@pytest.mark.parametrize("value, unit, text", [
    (54.679, "deg", "54.7"), (18.291, "uA", "18.29"), (1.19899, "V", "1.1990"), (125.46, "mV", "125.5"),
    (0.838063, "us", "0.84"), (1.074e-5, "mV", "< 0.1"), (-3.45, "dB", "-3.5"),
])
def test_figures_round_to_their_unit(value, unit, text):
    assert number(value, unit) == text


def test_figures_without_a_known_unit_keep_three_digits():
    assert number(148.27) == "148"
    assert number(0.0) == "0"
    assert number(2.5e6) == "2.50e+06"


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


def write_system(folder, tau, close=5e-6):
    folder.mkdir(parents=True)
    time = np.linspace(0, 30e-6, 3001)
    enable = np.where(time >= close, 1.8, 0.0)
    vout = np.full_like(time, 1.2)
    # tst_out starts 100 mV low and closes in on vout with time constant tau
    tst_out = np.where(time < close, 1.1, 1.2 - 0.1 * np.exp(-(time - close) / tau))
    lines = [" time v(vin) v(vout) v(tst_out) v(xdut.obs_en)"]
    lines += [f" {t:.9e} 1.8 {v:.9e} {o:.9e} {e:.3f}" for t, v, o, e in zip(time, vout, tst_out, enable)]
    (folder / "system.dat").write_text("\n".join(lines) + "\n")


def test_observe_settling_known_time_constant(tmp_path):
    from measure.datasheet import observe_settling
    write_system(tmp_path / "a", tau=0.5e-6)
    write_system(tmp_path / "b", tau=1e-6)
    # 100 mV to 1 mV takes tau ln(100)
    assert observe_settling(tmp_path / "a") == pytest.approx(0.5e-6 * np.log(100), rel=0.02)
    assert observe_settling(tmp_path / "b") == pytest.approx(1e-6 * np.log(100), rel=0.02)


def test_observe_never_enabled_fails(tmp_path):
    from measure.datasheet import observe_settling
    write_system(tmp_path / "a", tau=0.5e-6, close=40e-6)
    with pytest.raises(MeasureError):
        observe_settling(tmp_path / "a")


def test_model_records_become_rst_tables(tmp_path):
    from measure.datasheet import model_records
    folder = tmp_path / "model_records"
    folder.mkdir()
    (folder / "model_records.md").write_text(
        "First table (mV)\n\n| Edge | tt |\n|---|---|\n| 1 | 121.8 |\n| 2 | 98.8 |\n\n"
        "Second table\nwith a note\n\n| A | B | C |\n|---|---|---|\n| 1 | 2 | 3 |\n")
    (folder / "model_undershoot.png").write_bytes(b"png")
    out = tmp_path / "doc"
    out.mkdir()
    text = model_records(tmp_path, out)
    assert text.count(".. list-table::") == 2
    assert "     - 121.8" in text and "     - 98.8" in text
    assert "Second table\nwith a note" in text
    assert (out / "model_undershoot.png").read_bytes() == b"png"


def test_model_records_missing_fails(tmp_path):
    from measure.datasheet import model_records
    with pytest.raises(MeasureError):
        model_records(tmp_path, tmp_path)
