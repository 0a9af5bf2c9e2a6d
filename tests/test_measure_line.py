import numpy as np
import pytest

from conftest import write_wrdata
from measure import benches
from measure.data import MeasureError

TIME = np.round(np.arange(0, 72e-6 + 1e-13, 10e-9), 13)
SUPPLY = np.interp(TIME, [0, 20e-6, 30e-6, 31e-6, 51e-6, 52e-6, 72e-6], [1.8, 1.5, 1.5, 1.95, 1.95, 1.5, 1.5])
EDGES = "edge 30e-6\nedge 51e-6\n"


def bump(start, height):
    """A triangle of the given height from the edge start, peaking 1 us later and gone 3 us later."""
    return np.interp(TIME, [start, start + 1e-6, start + 3e-6], [0, height, 0], left=0, right=0)


def write_line(folder, rise=0.03, fall=-0.02, facts=EDGES, vout=None, supply=SUPPLY):
    if vout is None:
        # 1 mV higher while vin is high, and the bumps above it
        level = 1.2 + 1e-3 * np.clip((supply - 1.5) / 0.45, 0, None)
        vout = level + bump(30e-6, rise) + bump(51e-6, fall)
    write_wrdata(folder / "line.dat", {
        "time": TIME, "v(vin)": supply, "v(vout)": vout, "v(xdut.fb)": vout / 2,
    })
    if facts is not None:
        (folder / "line.txt").write_text(facts)


def figures(folder):
    return dict(benches.run("line", folder))


def test_line_known_answer(tmp_path):
    write_line(tmp_path)
    result = figures(tmp_path)
    # the rising edge's bump sits on a level that climbs by 1 mV during the edge
    assert result["line_rise_mv"] == pytest.approx(31.0, abs=1e-3)
    assert result["line_fall_mv"] == pytest.approx(21.0, abs=1e-3)
    assert result["line_mv"] == pytest.approx(31.0, abs=1e-3)


def test_line_worst_edge_in_either_order(tmp_path):
    write_line(tmp_path, rise=0.01, fall=-0.04)
    result = figures(tmp_path)
    assert result["line_rise_mv"] == pytest.approx(11.0, abs=1e-3)
    assert result["line_fall_mv"] == pytest.approx(41.0, abs=1e-3)
    assert result["line_mv"] == pytest.approx(41.0, abs=1e-3)


def test_line_deviation_below_the_level_counts_as_a_magnitude(tmp_path):
    # each bump now works against the level's own 1 mV move during the edge
    write_line(tmp_path, rise=-0.025, fall=0.015)
    result = figures(tmp_path)
    assert result["line_rise_mv"] == pytest.approx(24.0, abs=1e-3)
    assert result["line_fall_mv"] == pytest.approx(14.0, abs=1e-3)
    assert result["line_mv"] == pytest.approx(24.0, abs=1e-3)


def test_line_edges_listed_in_either_order(tmp_path):
    write_line(tmp_path, facts="edge 51e-6\nedge 30e-6\n")
    assert figures(tmp_path)["line_mv"] == pytest.approx(31.0, abs=1e-3)


@pytest.mark.parametrize("facts", [
    "", "edge\n", "edge later\n", "edge 30e-6 51e-6\n", "edge 30e-6\nwindow 1e-6 2e-6\n",
    "edge 30e-6\n", "edge 51e-6\n", "edge 30e-6\nedge 40e-6\nedge 51e-6\n", "edge 0.5e-6\nedge 51e-6\n",
    "edge 30e-6\nedge 80e-6\n",
])
def test_line_bad_edges_fail(tmp_path, facts):
    write_line(tmp_path, facts=facts)
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_line_without_its_edges_fails(tmp_path):
    write_line(tmp_path, facts=None)
    with pytest.raises(MeasureError, match="line.txt: missing"):
        figures(tmp_path)


def test_line_small_supply_step_fails(tmp_path):
    supply = np.interp(TIME, [0, 20e-6, 30e-6, 31e-6, 51e-6, 52e-6, 72e-6], [1.8, 1.5, 1.5, 1.7, 1.7, 1.5, 1.5])
    write_line(tmp_path, supply=supply)
    with pytest.raises(MeasureError, match="vin moves"):
        figures(tmp_path)


def test_line_supply_still_moving_before_the_edge_fails(tmp_path):
    supply = np.interp(TIME, [0, 30e-6, 31e-6, 51e-6, 52e-6, 72e-6], [1.8, 1.5, 1.95, 1.95, 1.5, 1.5])
    write_line(tmp_path, supply=supply)
    with pytest.raises(MeasureError, match="not still"):
        figures(tmp_path)


def test_line_output_unsettled_before_the_edge_fails(tmp_path):
    ringing = np.where((TIME > 25e-6) & (TIME < 30e-6), 5e-3 * np.sin(2 * np.pi * TIME / 1e-6), 0.0)
    vout = 1.2 + bump(30e-6, 0.03) + bump(51e-6, -0.02) + ringing
    write_line(tmp_path, vout=vout)
    with pytest.raises(MeasureError, match="not settled"):
        figures(tmp_path)


def test_line_output_past_the_supply_fails(tmp_path):
    vout = 1.2 + bump(30e-6, 0.03) + bump(51e-6, -0.02)
    vout[3000] = 2.5
    write_line(tmp_path, vout=vout)
    with pytest.raises(MeasureError, match="outside"):
        figures(tmp_path)


def test_line_garbled_trace_fails(tmp_path):
    write_line(tmp_path)
    lines = (tmp_path / "line.dat").read_text().splitlines()
    lines[100] = lines[100].replace("e", "q", 1)
    (tmp_path / "line.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        figures(tmp_path)
