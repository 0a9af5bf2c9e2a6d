import shutil

import numpy as np
import pytest

from conftest import write_wrdata
from measure import benches
from measure.data import MeasureError

HOLD = 300e-6
TIME = np.round(np.arange(0, HOLD + 182e-6 + 1e-13, 50e-9), 13)
RISE = HOLD + 100e-6
DELAY = RISE + 0.2e-6
LOAD = np.interp(
    TIME,
    [0, HOLD, HOLD + 1e-6, RISE, RISE + 1e-6, HOLD + 141e-6, HOLD + 142e-6, TIME[-1]],
    [0, 0, 10e-6, 10e-6, 4e-3, 4e-3, 10e-6, 10e-6],
)


def dip(start, depth, low=2e-6, gone=10e-6):
    """A drop of the given depth from start, lowest low later and gone after gone."""
    return np.interp(TIME, [start, start + low, start + gone], [0, depth, 0], left=0, right=0)


def power_up(end=110e-6, final=1.2):
    """vout rising linearly from 10 us to final at end, then flat."""
    return np.interp(TIME, [0, 10e-6, end], [0, 0, final])


def write_open_bias(folder, vout=None, supply=None, load=LOAD):
    if vout is None:
        loaded = np.interp(TIME, [RISE + 12e-6, RISE + 20e-6], [0, -0.01], left=0, right=-0.01)
        loaded[TIME > HOLD + 142e-6] = 0
        vout = power_up() + loaded - dip(DELAY, 0.275)
    if supply is None:
        supply = np.where(TIME < 110e-6, 50e-6, 2.5e-6) + load
    write_wrdata(folder / "open_bias.dat", {
        "time": TIME, "v(vin)": np.full(TIME.size, 1.8), "v(vout)": vout, "isupply": supply,
        "iload": load, "v(xdut.fb)": vout / 2,
    })


def open_bias(folder):
    return dict(benches.run("open_bias", folder))


def test_open_bias_known_answer(tmp_path):
    write_open_bias(tmp_path)
    result = open_bias(tmp_path)
    # 1% of 1.2 V is reached 99 us into the 100 us ramp
    assert result["regulated_us"] == pytest.approx(109.0, abs=1e-3)
    assert result["vout_v"] == pytest.approx(1.2, abs=1e-9)
    assert result["isupply_ua"] == pytest.approx(2.5, abs=1e-6)
    assert result["undershoot_mv"] == pytest.approx(275.0, abs=0.1)
    assert result["loaded_v"] == pytest.approx(1.19, abs=1e-6)


def test_open_bias_undershoot_is_the_drop_not_the_rise(tmp_path):
    vout = power_up() - dip(DELAY, 0.1) + dip(DELAY + 20e-6, 0.3)
    write_open_bias(tmp_path, vout=vout)
    assert open_bias(tmp_path)["undershoot_mv"] == pytest.approx(100.0, abs=0.1)


@pytest.mark.parametrize("first, second", [(0.2, 0.08), (0.08, 0.2)])
def test_open_bias_deepest_dip_in_either_order(tmp_path, first, second):
    vout = power_up() - dip(DELAY, first) - dip(DELAY + 20e-6, second)
    write_open_bias(tmp_path, vout=vout)
    assert open_bias(tmp_path)["undershoot_mv"] == pytest.approx(200.0, abs=0.1)


def test_open_bias_slow_power_up_reads_later(tmp_path):
    write_open_bias(tmp_path, vout=power_up(end=210e-6) - dip(DELAY, 0.275))
    assert open_bias(tmp_path)["regulated_us"] == pytest.approx(208.0, abs=1e-3)


def test_open_bias_output_that_never_regulates_fails(tmp_path):
    write_open_bias(tmp_path, vout=power_up(final=0.6))
    with pytest.raises(MeasureError, match="does not regulate"):
        open_bias(tmp_path)


def test_open_bias_output_still_rising_at_the_load_fails(tmp_path):
    write_open_bias(tmp_path, vout=power_up(end=HOLD - 5e-6))
    with pytest.raises(MeasureError, match="before the load"):
        open_bias(tmp_path)


def test_open_bias_load_from_the_start_fails(tmp_path):
    write_open_bias(tmp_path, load=LOAD + 10e-6)
    with pytest.raises(MeasureError, match="first sample"):
        open_bias(tmp_path)


def test_open_bias_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="open_bias.dat: missing"):
        open_bias(tmp_path)


def test_open_bias_garbled_file_fails(tmp_path, cases):
    shutil.copy(cases / "open_bias_garbled" / "open_bias.dat", tmp_path)
    with pytest.raises(MeasureError, match="unreadable number"):
        open_bias(tmp_path)


SWEEP = np.round(np.arange(0, 200e-3 + 1e-12, 0.5e-3), 10)


def write_overload(folder, vout=None, no_load=1.2):
    if vout is None:
        # flat to 60 mA, then 1 V/A down, as far as 0.1 V
        vout = np.clip(no_load - np.clip(SWEEP - 60e-3, 0, None), 0.1, None)
    write_wrdata(folder / "overload.dat", {
        "i-sweep": SWEEP, "v(vin)": np.full(SWEEP.size, 1.8), "v(vout)": vout, "iload": SWEEP,
        "v(xdut.gate)": np.full(SWEEP.size, 0.5),
    })


def overload(folder):
    return dict(benches.run("overload", folder))


def test_overload_known_answer(tmp_path):
    write_overload(tmp_path)
    assert overload(tmp_path)["drop_30mv_ma"] == pytest.approx(90.0, abs=1e-6)


def test_overload_drop_is_from_the_no_load_level(tmp_path):
    # a 20 mV droop up to 60 mA leaves 10 mV for the steep part
    vout = np.clip(1.2 - 0.02 * np.clip(SWEEP / 60e-3, 0, 1) - np.clip(SWEEP - 60e-3, 0, None), 0.1, None)
    write_overload(tmp_path, vout=vout)
    assert overload(tmp_path)["drop_30mv_ma"] == pytest.approx(70.0, abs=1e-6)


def test_overload_output_that_never_drops_fails(tmp_path):
    write_overload(tmp_path, vout=np.full(SWEEP.size, 1.2))
    with pytest.raises(MeasureError, match="never falls 30 mV"):
        overload(tmp_path)


def test_overload_false_point_at_no_load_fails(tmp_path):
    write_overload(tmp_path, no_load=1.1)
    with pytest.raises(MeasureError, match="false operating point"):
        overload(tmp_path)


def test_overload_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="overload.dat: missing"):
        overload(tmp_path)


def test_overload_garbled_file_fails(tmp_path, cases):
    shutil.copy(cases / "overload_garbled" / "overload.dat", tmp_path)
    with pytest.raises(MeasureError, match="overload.dat:3"):
        overload(tmp_path)


SHORT_TIME = np.round(np.arange(0, 60e-6 + 1e-13, 20e-9), 13)
CONDUCTANCE = np.interp(SHORT_TIME, [0, 20e-6, 21e-6, 60e-6], [0, 0, 1, 1])


def write_short(folder, current=None, conductance=CONDUCTANCE):
    if current is None:
        current = np.interp(SHORT_TIME, [0, 20e-6, 20.5e-6, 22e-6, 60e-6], [0, 0, 0.14, 0.125, 0.125])
    vout = np.where(conductance > 0, np.minimum(current / np.maximum(conductance, 1e-9), 1.2), 1.2)
    write_wrdata(folder / "short.dat", {
        "time": SHORT_TIME, "v(vin)": np.full(SHORT_TIME.size, 1.8), "v(vout)": vout,
        "isupply": current + 0.3e-3, "ishort": current, "conductance": conductance,
    })


def short(folder):
    return dict(benches.run("short", folder))


def test_short_known_answer(tmp_path):
    write_short(tmp_path)
    result = short(tmp_path)
    assert result["short_ma"] == pytest.approx(125.0, abs=1e-6)
    assert result["short_peak_ma"] == pytest.approx(140.0, abs=1e-6)
    assert result["supply_short_ma"] == pytest.approx(125.3, abs=1e-6)


def test_short_not_fully_on_fails(tmp_path):
    write_short(tmp_path, conductance=np.interp(SHORT_TIME, [0, 20e-6, 60e-6], [0, 0, 1]))
    with pytest.raises(MeasureError, match="not fully on"):
        short(tmp_path)


def test_short_current_still_moving_fails(tmp_path):
    current = np.interp(SHORT_TIME, [0, 20e-6, 21e-6, 60e-6], [0, 0, 0.1, 0.13])
    write_short(tmp_path, current=current)
    with pytest.raises(MeasureError, match="still moves"):
        short(tmp_path)


def test_short_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="short.dat: missing"):
        short(tmp_path)
