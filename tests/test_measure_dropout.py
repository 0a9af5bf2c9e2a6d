import numpy as np
import pytest

from conftest import write_wrdata
from measure import benches
from measure.data import MeasureError

US = 1e-6
TIME = np.unique(np.concatenate([
    np.arange(0, 300 * US, 0.05 * US),
    220 * US + np.arange(0, 50e-9, 0.5e-9),
    [300 * US],
]))
DIP_TIMES = (221.0 * US, 222.5 * US)


def ramp(points):
    times, values = zip(*points)
    return np.interp(TIME, np.array(times) * US, values)


def case(release_ns=2, low_vin=1.1, dips=(1.11, 1.15), after_dropout=20e-6, after_release=17.5e-6):
    vin = ramp([(0, 0), (10, 1.8), (70, 1.8), (80, low_vin), (125, low_vin), (135, 1.8), (300, 1.8)])
    release = 220 + release_ns * 1e-3
    load = ramp([(0, 0), (60, 0), (61, 4e-3), (120, 4e-3), (121, 0), (200, 0), (201, 4e-3),
                 (220, 4e-3), (release, 0), (300, 0)])
    idle = ramp([(0, 17e-6), (125, 17e-6), (135, after_dropout), (210, after_dropout), (215, after_release),
                 (300, after_release)])

    vout = np.full(TIME.shape, 1.2)
    vout[(TIME > 80 * US) & (TIME < 121 * US)] = 1.03
    vout += 0.11 * np.exp(-0.5 * ((TIME - 220.1 * US) / (0.05 * US)) ** 2)
    for depth, centre in zip(dips, DIP_TIMES):
        vout -= (1.2 - depth) * np.exp(-0.5 * ((TIME - centre) / (0.2 * US)) ** 2)
    # the output follows the supply up until it regulates
    vout = np.minimum(vout, vin)
    return {"time": TIME, "v(vin)": vin, "isupply": idle + load, "v(vout)": vout, "iload": load}


def figures(folder, columns):
    write_wrdata(folder / "dropout.dat", columns)
    return dict(benches.run("dropout", folder))


# known answers

def test_currents_and_dip(tmp_path):
    result = figures(tmp_path, case())
    assert result["iq_before_ua"] == pytest.approx(17.0, rel=1e-3)
    assert result["iq_dropout_ua"] == pytest.approx(20.0, rel=1e-3)
    assert result["iq_release_ua"] == pytest.approx(17.5, rel=1e-3)
    assert result["iq_dropout_shift_pct"] == pytest.approx(100 * 3 / 17, rel=1e-3)
    assert result["iq_release_shift_pct"] == pytest.approx(100 * 0.5 / 17, rel=1e-3)
    assert result["vout_dropout_shift_mv"] == pytest.approx(0, abs=1e-3)
    assert result["release_peak_v"] == pytest.approx(1.31, abs=2e-4)
    assert result["release_low_v"] == pytest.approx(1.11, abs=2e-4)
    assert result["release_dip_mv"] == pytest.approx(90, abs=0.2)


def test_lower_current_is_a_shift_too(tmp_path):
    result = figures(tmp_path, case(after_dropout=15e-6))
    assert result["iq_dropout_shift_pct"] == pytest.approx(100 * 2 / 17, rel=1e-3)


@pytest.mark.parametrize("dips", [(1.11, 1.15), (1.15, 1.11)])
def test_deeper_dip_in_either_order(tmp_path, dips):
    # the dropout's own 1.03 V comes before the release and is never the release's low
    assert figures(tmp_path, case(dips=dips))["release_low_v"] == pytest.approx(1.11, abs=2e-4)


# inputs that must fail

def test_no_dropout(tmp_path):
    with pytest.raises(MeasureError, match="no dropout"):
        figures(tmp_path, case(low_vin=1.3))


def test_slow_release(tmp_path):
    with pytest.raises(MeasureError, match="release takes"):
        figures(tmp_path, case(release_ns=200))


def test_missing_supply_current(tmp_path):
    columns = case()
    del columns["isupply"]
    with pytest.raises(MeasureError, match="isupply"):
        figures(tmp_path, columns)


def test_garbled_file(tmp_path, cases):
    (tmp_path / "dropout.dat").write_text((cases / "dropout_garbled.dat").read_text())
    with pytest.raises(MeasureError):
        benches.run("dropout", tmp_path)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        benches.run("dropout", tmp_path)
