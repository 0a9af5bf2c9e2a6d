import numpy as np
import pytest

from conftest import write_wrdata
from measure import benches
from measure.data import MeasureError

TIME = np.round(np.arange(0, 1150e-6 + 1e-13, 50e-9), 13)
LOAD = np.interp(TIME, [0, 70e-6, 1070e-6, 1150e-6], [0, 0, 4e-3, 4e-3])
PULSES = [(10e-6, 40e-6), (1090e-6, 1120e-6)]


def pulses(times, level=1.8):
    """boost_off high between each pair of times, with 10 ns edges."""
    points, values = [0.0], [0.0]
    for rise, fall in times:
        points += [rise, rise + 10e-9, fall, fall + 10e-9]
        values += [0.0, level, level, 0.0]
    points.append(max(points[-1], TIME[-1]) + 1e-6)
    return np.interp(TIME, points, values + [0.0])


def bump(start, height):
    """A triangle of the given height, 50 ns after a pulse's rise, peaking 1 us later and gone 3 us later."""
    start += 50e-9
    return np.interp(TIME, [start, start + 1e-6, start + 3e-6], [0, height, 0], left=0, right=0)


def write_modes(folder, idle=4e-3, loaded=-12e-3, load=LOAD, switch=None, drop=None):
    # 1.203 V at no load, falling to 1.197 V at 4 mA
    vout = 1.203 - 6e-3 * np.clip(load, 0, None) / 4e-3 + bump(10e-6, idle) + bump(1090e-6, loaded)
    columns = {
        "time": TIME, "v(vin)": np.full(TIME.size, 1.8), "v(vout)": vout, "iload": load,
        "v(boost_off)": pulses(PULSES) if switch is None else switch, "v(xdut.fb)": vout / 2,
    }
    if drop:
        del columns[drop]
    write_wrdata(folder / "modes.dat", columns)


def figures(folder):
    return dict(benches.run("modes", folder))


def test_modes_known_answer(tmp_path):
    write_modes(tmp_path)
    result = figures(tmp_path)
    assert result["mode_mv"] == pytest.approx(15.0, abs=1e-3)
    assert result["toggle_mv"] == pytest.approx(12.0, abs=1e-3)


def test_modes_worst_in_either_order(tmp_path):
    write_modes(tmp_path, idle=-12e-3, loaded=4e-3)
    result = figures(tmp_path)
    assert result["mode_mv"] == pytest.approx(9.0, abs=1e-3)
    assert result["toggle_mv"] == pytest.approx(12.0, abs=1e-3)


def test_modes_counts_the_load_regulation(tmp_path):
    write_modes(tmp_path, idle=0.0, loaded=0.0)
    result = figures(tmp_path)
    assert result["mode_mv"] == pytest.approx(3.0, abs=1e-3)
    assert result["toggle_mv"] == pytest.approx(0.0, abs=1e-3)


def test_modes_with_the_load_sign_swapped_fails(tmp_path):
    write_modes(tmp_path, load=-LOAD)
    with pytest.raises(MeasureError, match="not from 0 to 4 mA"):
        figures(tmp_path)


def test_modes_short_ramp_fails(tmp_path):
    write_modes(tmp_path, load=LOAD / 2)
    with pytest.raises(MeasureError, match="not from 0 to 4 mA"):
        figures(tmp_path)


@pytest.mark.parametrize("times, message", [
    ([(10e-6, 40e-6)], "at 4 mA"),
    ([(1090e-6, 1120e-6)], "at no load"),
    ([(500e-6, 530e-6), (1090e-6, 1120e-6)], "at no load"),
    ([], "never rises"),
    ([(10e-6, 40e-6), (1090e-6, 1200e-6)], "never passes"),
])
def test_modes_without_both_toggles_fails(tmp_path, times, message):
    write_modes(tmp_path, switch=pulses(times))
    with pytest.raises(MeasureError, match=message):
        figures(tmp_path)


def test_modes_toggle_at_the_start_fails(tmp_path):
    write_modes(tmp_path, switch=pulses([(0.5e-6, 40e-6), (1090e-6, 1120e-6)]))
    with pytest.raises(MeasureError, match="microsecond"):
        figures(tmp_path)


def test_modes_missing_column_fails(tmp_path):
    write_modes(tmp_path, drop="v(boost_off)")
    with pytest.raises(MeasureError, match="boost_off"):
        figures(tmp_path)


def test_modes_garbled_trace_fails(tmp_path):
    write_modes(tmp_path)
    lines = (tmp_path / "modes.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e", "q", 1)
    (tmp_path / "modes.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="unreadable number"):
        figures(tmp_path)


def test_modes_output_past_the_supply_fails(tmp_path):
    write_modes(tmp_path, idle=0.7)
    with pytest.raises(MeasureError, match="outside"):
        figures(tmp_path)
