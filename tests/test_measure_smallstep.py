import math
import shutil

import numpy as np
import pytest

from conftest import write_wrdata
from measure import benches
from measure.data import MeasureError
from measure.ring import ring

TIME = np.round(np.arange(0, 4e-6 + 1e-13, 0.1e-9), 13)
EDGE = 300e-9


def damped(frequency, damping, amplitude=5e-3):
    """A ring starting at the edge: ringing frequency and damping ratio as given."""
    omega = 2 * math.pi * frequency / math.sqrt(1 - damping**2)
    sigma = damping * omega
    after = np.clip(TIME - EDGE, 0, None)
    return -amplitude * np.exp(-sigma * after) * np.sin(omega * math.sqrt(1 - damping**2) * after)


def expected_cycles(damping):
    """Swings down to a tenth of the first, a half-cycle each."""
    ratio = math.exp(-math.pi * damping / math.sqrt(1 - damping**2))
    return (math.floor(math.log(0.1) / math.log(ratio) + 1e-9) + 1) / 2


def write_smallstep(folder, ring_part, sign=1, load=4e-3, cases=None, extra=None):
    current = np.interp(TIME, [0, EDGE, EDGE + 2e-9, TIME[-1]], [load, load, 1.05 * load, 1.05 * load])
    vout = 1.2 + sign * ring_part
    if sign < 0:
        current = np.interp(TIME, [0, EDGE, EDGE + 2e-9, TIME[-1]], [load, load, 0.95 * load, 0.95 * load])
    columns = {
        "time": TIME, "v(vin)": np.full(TIME.size, 1.8), "v(vout)": vout,
        "v(fb)": vout / 2, "v(gate)": np.full(TIME.size, 0.8), "iload": current,
    }
    columns.update(extra or {})
    write_wrdata(folder / "smallstep.dat", columns)
    if cases is not None:
        shutil.copy(cases / "op_point.dat", folder / "op.dat")


def figures(folder):
    return dict(benches.run("smallstep", folder))


# known answers

@pytest.mark.parametrize("frequency, damping", [(45e6, 0.08), (6.5e6, 0.25), (20e6, 0.5), (20e6, 0.65)])
def test_damped_ring(frequency, damping):
    start = int(np.flatnonzero(TIME >= EDGE)[0])
    measured = ring(TIME, 1.2 + damped(frequency, damping), start)
    assert measured[0] == pytest.approx(frequency, rel=0.01)
    assert measured[1] == pytest.approx(damping, rel=0.02)
    assert measured[2] == expected_cycles(damping)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_of_either_sign(tmp_path, cases, sign):
    write_smallstep(tmp_path, damped(45e6, 0.08), sign=sign, cases=cases)
    result = figures(tmp_path)
    assert result["ring_hz"] == pytest.approx(45e6, rel=0.01)
    assert result["ring_damping"] == pytest.approx(0.08, rel=0.02)
    assert result["ring_cycles"] == expected_cycles(0.08)
    first = np.abs(damped(45e6, 0.08)).max()
    assert result["excursion_mv"] == pytest.approx(first * 1e3, rel=1e-3)


def test_ring_on_a_moving_baseline(tmp_path, cases):
    # the outer loop's recovery, 1 mV with a 300 ns time constant, under a 25 MHz ring
    baseline = -1e-3 * (1 - np.exp(-np.clip(TIME - EDGE, 0, None) / 300e-9))
    write_smallstep(tmp_path, damped(25e6, 0.1) + baseline, cases=cases)
    result = figures(tmp_path)
    assert result["ring_hz"] == pytest.approx(25e6, rel=0.01)
    assert result["ring_damping"] == pytest.approx(0.1, rel=0.05)


def test_growing_ring_has_a_negative_damping(tmp_path, cases):
    write_smallstep(tmp_path, damped(45e6, -0.002, amplitude=1e-3), cases=cases)
    result = figures(tmp_path)
    assert result["ring_hz"] == pytest.approx(45e6, rel=0.01)
    assert result["ring_damping"] == pytest.approx(-0.002, rel=0.05)


def test_overdamped_response_is_no_ring(tmp_path, cases):
    after = np.clip(TIME - EDGE, 0, None)
    droop = -5e-3 * (np.exp(-after / 200e-9) - np.exp(-after / 20e-9))
    write_smallstep(tmp_path, droop, cases=cases)
    result = figures(tmp_path)
    assert result["ring_hz"] == 0
    assert result["ring_damping"] == 1
    assert result["ring_cycles"] == 0
    assert result["excursion_mv"] == pytest.approx(np.abs(droop).max() * 1e3, rel=1e-4)


# failures

def test_missing_data_file_fails(tmp_path, cases):
    shutil.copy(cases / "op_point.dat", tmp_path / "op.dat")
    with pytest.raises(MeasureError, match="smallstep.dat: missing"):
        figures(tmp_path)


def test_missing_operating_point_fails(tmp_path):
    write_smallstep(tmp_path, damped(45e6, 0.08))
    with pytest.raises(MeasureError, match="op.dat: missing"):
        figures(tmp_path)


def test_missing_load_column_fails(tmp_path, cases):
    write_smallstep(tmp_path, damped(45e6, 0.08), cases=cases)
    path = tmp_path / "smallstep.dat"
    lines = [" ".join(line.split()[:-1]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="no column iload"):
        figures(tmp_path)


@pytest.mark.parametrize("damage", ["word", "short_row", "no_header"])
def test_garbled_data_file_fails(tmp_path, cases, damage):
    write_smallstep(tmp_path, damped(45e6, 0.08), cases=cases)
    path = tmp_path / "smallstep.dat"
    lines = path.read_text().splitlines()
    fields = lines[4000].split()
    if damage == "word":
        fields[2] = "1.2V"
    elif damage == "short_row":
        fields = fields[:-1]
    lines[4000] = " ".join(fields)
    if damage == "no_header":
        lines = lines[1:]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_load_without_a_step_fails(tmp_path, cases):
    write_smallstep(tmp_path, damped(45e6, 0.08), cases=cases, extra={"iload": np.full(TIME.size, 4e-3)})
    with pytest.raises(MeasureError, match="no step"):
        figures(tmp_path)


def test_output_moving_before_the_step_fails(tmp_path, cases):
    creep = -2e-3 * np.clip(TIME / EDGE, 0, 1)
    write_smallstep(tmp_path, damped(45e6, 0.08) + creep, cases=cases)
    with pytest.raises(MeasureError, match="not settled"):
        figures(tmp_path)


def test_output_that_never_moves_fails(tmp_path, cases):
    write_smallstep(tmp_path, np.zeros(TIME.size), cases=cases)
    with pytest.raises(MeasureError, match="does not move"):
        figures(tmp_path)
