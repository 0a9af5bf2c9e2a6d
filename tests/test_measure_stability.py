import shutil
import subprocess

import numpy as np
import pytest

from conftest import write_wrdata
from measure import benches
from measure.data import MeasureError
from test_measure_loop import FREQUENCY, probe_readings, two_pole, two_pole_answer

READINGS = ["return_v", "forward_v", "return_i", "forward_i"]
LOADING = np.full(FREQUENCY.shape, 1 / 100e3)


def break_columns(name, forward_gain):
    """Probe columns of one break for a forward gain loaded by 100 kohm on both sides."""
    columns = {}
    for reading, value in zip(READINGS, probe_readings(forward_gain, 100e3, LOADING)):
        columns[f"{name}_{reading}_re"] = value.real
        columns[f"{name}_{reading}_im"] = value.imag
    return columns


def write_breaks(folder, gate_gain, fb_gain, cases):
    shutil.copy(cases / "op_point.dat", folder / "op.dat")
    columns = {"frequency": FREQUENCY}
    columns.update(break_columns("gate", gate_gain))
    columns.update(break_columns("fb", fb_gain))
    write_wrdata(folder / "stability.dat", columns)


def figures(folder):
    return dict(benches.run("stability", folder))


# known answers

def test_margin_at_each_break(tmp_path, cases):
    write_breaks(tmp_path, two_pole(1000, 1e3, 1e5), two_pole(1000, 1e3, 1e6), cases)
    result = figures(tmp_path)
    gate_margin, gate_crossover = two_pole_answer(500, 1e3, 1e5)
    fb_margin, fb_crossover = two_pole_answer(500, 1e3, 1e6)
    assert result["pm_gate_deg"] == pytest.approx(gate_margin, abs=0.2)
    assert result["crossover_gate_hz"] == pytest.approx(gate_crossover, rel=5e-3)
    assert result["pm_fb_deg"] == pytest.approx(fb_margin, abs=0.2)
    assert result["crossover_fb_hz"] == pytest.approx(fb_crossover, rel=5e-3)


@pytest.mark.parametrize("gate_pole, fb_pole, worse", [(1e5, 1e6, "gate"), (1e6, 1e5, "fb")])
def test_worse_break_is_picked(tmp_path, cases, gate_pole, fb_pole, worse):
    write_breaks(tmp_path, two_pole(1000, 1e3, gate_pole), two_pole(1000, 1e3, fb_pole), cases)
    result = figures(tmp_path)
    margin, crossover = two_pole_answer(500, 1e3, 1e5)
    assert result["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert result["crossover_hz"] == pytest.approx(crossover, rel=5e-3)
    assert result["pm_deg"] == result[f"pm_{worse}_deg"]
    assert result["crossover_hz"] == result[f"crossover_{worse}_hz"]


def test_worst_crossing_at_the_gate(tmp_path, cases):
    # above 1 below 1 kHz, below 1 up to 10 kHz, above 1 again to 100 kHz, then below
    log_frequency = np.log10(FREQUENCY)
    level = np.interp(log_frequency, [0, 2.9, 3.1, 3.9, 4.1, 4.9, 5.1, 9], [40, 2, -2, -2, 2, 2, -2, -80])
    phase = np.interp(log_frequency, [0, 2.9, 3.1, 4.9, 5.1, 9], [-90, -100, -100, -150, -150, -270])
    # doubled, because the probe's 100 kohm on both sides halves the loop gain
    gate_gain = 2 * 10 ** (level / 20) * np.exp(1j * np.radians(phase))
    write_breaks(tmp_path, gate_gain, two_pole(1000, 1e3, 1e6), cases)
    result = figures(tmp_path)
    assert result["pm_gate_deg"] == pytest.approx(30, abs=0.5)
    assert result["crossover_gate_hz"] == pytest.approx(1e5, rel=0.03)
    assert result["pm_deg"] == result["pm_gate_deg"]


def test_two_break_deck_through_the_post(tmp_path, cases):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to run the two-break case"
    subprocess.run([ngspice, "-b", str(cases / "two_break_loop.sp")], cwd=tmp_path,
                   capture_output=True, check=True)
    shutil.copy(cases / "op_point.dat", tmp_path / "op.dat")
    result = figures(tmp_path)
    gate_margin, gate_crossover = two_pole_answer(500, 1e3, 1e5)
    fb_margin, fb_crossover = two_pole_answer(500, 1e3, 1e6)
    assert result["pm_gate_deg"] == pytest.approx(gate_margin, abs=0.2)
    assert result["crossover_gate_hz"] == pytest.approx(gate_crossover, rel=5e-3)
    assert result["pm_fb_deg"] == pytest.approx(fb_margin, abs=0.2)
    assert result["crossover_fb_hz"] == pytest.approx(fb_crossover, rel=5e-3)
    assert result["pm_deg"] == result["pm_gate_deg"]


# failures

@pytest.mark.parametrize("inverted", ["gate", "fb"])
def test_positive_feedback_at_either_break_fails(tmp_path, cases, inverted):
    gains = {"gate": two_pole(1000, 1e3, 1e5), "fb": two_pole(1000, 1e3, 1e6)}
    gains[inverted] = -gains[inverted]
    write_breaks(tmp_path, gains["gate"], gains["fb"], cases)
    with pytest.raises(MeasureError, match=f"broken at {inverted}: .*not negative"):
        figures(tmp_path)


def test_missing_data_file_fails(tmp_path, cases):
    shutil.copy(cases / "op_point.dat", tmp_path / "op.dat")
    with pytest.raises(MeasureError, match="stability.dat: missing"):
        figures(tmp_path)


def test_missing_operating_point_fails(tmp_path, cases):
    write_breaks(tmp_path, two_pole(1000, 1e3, 1e5), two_pole(1000, 1e3, 1e6), cases)
    (tmp_path / "op.dat").unlink()
    with pytest.raises(MeasureError, match="op.dat: missing"):
        figures(tmp_path)


def test_single_break_file_fails(tmp_path, cases):
    # the earlier bench's layout: one break, columns without a prefix
    shutil.copy(cases / "op_point.dat", tmp_path / "op.dat")
    columns = {"frequency": FREQUENCY}
    for reading, value in zip(READINGS, probe_readings(two_pole(1000, 1e3, 1e6), 100e3, LOADING)):
        columns[reading + "_re"] = value.real
        columns[reading + "_im"] = value.imag
    write_wrdata(tmp_path / "stability.dat", columns)
    with pytest.raises(MeasureError, match="no column gate_return_v_re"):
        figures(tmp_path)


@pytest.mark.parametrize("damage", ["word", "short_row", "nan", "no_header"])
def test_garbled_data_file_fails(tmp_path, cases, damage):
    write_breaks(tmp_path, two_pole(1000, 1e3, 1e5), two_pole(1000, 1e3, 1e6), cases)
    path = tmp_path / "stability.dat"
    lines = path.read_text().splitlines()
    fields = lines[50].split()
    if damage == "word":
        fields[3] = "overflow"
    elif damage == "short_row":
        fields = fields[:-2]
    elif damage == "nan":
        fields[9] = "nan"
    lines[50] = " ".join(fields)
    if damage == "no_header":
        lines = lines[1:]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        figures(tmp_path)
