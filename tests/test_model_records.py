import numpy as np
import pytest

from model.records import RecordError, peak_to_peak, read_parameters, step_undershoot


def test_undershoot_of_a_known_dip():
    time = np.linspace(0, 40e-6, 4001)
    vout = 1.2 - 0.1 * np.exp(-(((time - 21e-6) / 0.3e-6) ** 2)) + 0.05 * (time < 19e-6)
    assert step_undershoot(time, vout, 20e-6) == pytest.approx(0.1, rel=1e-3)
    assert step_undershoot(time, 2.4 - vout, 20e-6) == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(RecordError):
        step_undershoot(time, vout, 50e-6)


def test_peak_to_peak_of_a_known_sine():
    time = np.linspace(0, 10e-6, 10001)
    vout = 1.2 + 0.004 * np.sin(2 * np.pi * 1e6 * time) + 0.1 * (time < 5e-6)
    assert peak_to_peak(time, vout, 6e-6) == pytest.approx(0.008, rel=1e-3)
    with pytest.raises(RecordError):
        peak_to_peak(time, vout, 9.999e-6)


def test_parameters_file_read_and_garbage_refused(tmp_path):
    good = tmp_path / "parameters.txt"
    good.write_text("cc1 9.8e-13\ncout 1e-10\n")
    assert read_parameters(good) == {"cc1": 9.8e-13, "cout": 1e-10}
    bad = tmp_path / "bad.txt"
    bad.write_text("cc1 9.8e-13 extra\n")
    with pytest.raises(RecordError):
        read_parameters(bad)
    bad.write_text("cc1 one\n")
    with pytest.raises(RecordError):
        read_parameters(bad)
    with pytest.raises(OSError):
        read_parameters(tmp_path / "missing.txt")
