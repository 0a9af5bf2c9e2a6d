import shutil

import numpy as np
import pytest

from conftest import write_wrdata
from measure import benches
from measure.data import MeasureError
from test_measure_loop import probe_readings

READINGS = ["return_v", "forward_v", "return_i", "forward_i"]
FREQUENCY = np.logspace(-2, 8, 101)


def write_loop(folder, cases, forward_gain):
    shutil.copy(cases / "op_point.dat", folder / "op.dat")
    columns = {"frequency": FREQUENCY}
    # 100 kohm on both sides halve the forward gain
    loading = np.full(FREQUENCY.shape, 1 / 100e3)
    for reading, value in zip(READINGS, probe_readings(forward_gain, 100e3, loading)):
        columns[f"{reading}_re"] = value.real
        columns[f"{reading}_im"] = value.imag
    write_wrdata(folder / "bias_loop.dat", columns)
    return dict(benches.run("bias_loop", folder))


def one_pole(gain, pole):
    return gain / (1 + 1j * FREQUENCY / pole)


@pytest.mark.parametrize("gain, regenerative", [(6.0, 0), (-6.0, 1), (0.5, 0), (-0.5, 0)])
def test_signed_gain(tmp_path, cases, gain, regenerative):
    result = write_loop(tmp_path, cases, one_pole(gain, 150.0))
    assert result["bias_regenerative"] == regenerative
    assert result["bias_gain"] == pytest.approx(gain / 2, rel=1e-3)
    assert result["bias_gain_db"] == pytest.approx(20 * np.log10(abs(gain) / 2), abs=0.01)
    assert abs(result["bias_phase_deg"]) == pytest.approx(0 if gain > 0 else 180, abs=0.1)


def test_sweep_above_the_pole(tmp_path, cases):
    with pytest.raises(MeasureError, match="plateau"):
        write_loop(tmp_path, cases, one_pole(6.0, 1e-3))


def test_missing_file(tmp_path, cases):
    shutil.copy(cases / "op_point.dat", tmp_path / "op.dat")
    with pytest.raises(MeasureError, match="missing"):
        benches.run("bias_loop", tmp_path)
