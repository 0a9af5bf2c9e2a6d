import numpy as np
import pytest

from measure.benches import system_error
from measure.check import checked_nets, operating_check
from measure.data import MeasureError


def startup_trace():
    time = np.linspace(0, 20e-6, 201)
    vin = np.clip(time / 10e-6, 0, 1) * 1.8
    vout = np.minimum(vin, 1.2)
    return {
        "time": time,
        "v(vin)": vin,
        "v(vout)": vout,
        "v(xdut.fb)": vout / 2,
        "vref": np.full_like(time, 0.6),
    }


def test_reference_ahead_of_the_supply_passes():
    trace = startup_trace()
    assert "vref" not in checked_nets(trace)
    operating_check(trace, "startup.dat")


def test_output_above_the_supply_fails():
    trace = startup_trace()
    trace["v(vout)"] = trace["v(vin)"] + 0.2
    with pytest.raises(MeasureError, match="v\\(vout\\)"):
        operating_check(trace, "startup.dat")


def test_net_below_ground_fails():
    trace = startup_trace()
    trace["v(xdut.fb)"] = trace["v(xdut.fb)"] - 0.15
    with pytest.raises(MeasureError, match="v\\(xdut.fb\\)"):
        operating_check(trace, "startup.dat")


def operating_point(vout):
    return {"vin": np.array([1.8]), "v(vin)": np.array([1.8]), "v(vout)": np.array([vout]),
            "v(xdut.xcore.gate)": np.array([0.8])}


def test_false_operating_point_fails():
    with pytest.raises(MeasureError, match="outside"):
        operating_check(operating_point(300.0), "op.dat", settled=True)


@pytest.mark.parametrize("vout, good", [(1.2, True), (1.39, True), (1.45, False), (0.95, False)])
def test_settled_output_range(vout, good):
    # 1.45 V lies inside vin + 0.1 V, so only the 1.0 to 1.4 V rule can catch it
    if good:
        operating_check(operating_point(vout), "op.dat", settled=True)
    else:
        with pytest.raises(MeasureError, match="1.0 to 1.4"):
            operating_check(operating_point(vout), "op.dat", settled=True)


def test_transient_output_range_is_not_applied():
    trace = startup_trace()
    operating_check(trace, "startup.dat", settled=False)
    with pytest.raises(MeasureError):
        operating_check(trace, "startup.dat", settled=True)


def test_missing_supply_or_nets_fail():
    trace = startup_trace()
    del trace["v(vin)"]
    with pytest.raises(MeasureError, match="v\\(vin\\)"):
        operating_check(trace, "startup.dat")
    with pytest.raises(MeasureError, match="no checked net"):
        operating_check({"time": np.zeros(2), "v(vin)": np.ones(2)}, "startup.dat")


def test_open_observe_switch_does_not_count_the_test_pin():
    time = np.linspace(0, 10e-6, 101)
    vin = np.full_like(time, 1.8)
    vout = np.full_like(time, 1.205)
    tester = np.full_like(time, 0.0)
    switch = np.where(time > 6e-6, 1.8, 0.0)
    tester[time > 6e-6] = 1.19
    windows = [(1e-6, 4e-6), (7e-6, 9e-6)]
    assert system_error(time, vin, vout, tester, switch, windows) == pytest.approx(0.010)
    switch[:] = 1.8
    assert system_error(time, vin, vout, tester, switch, windows) == pytest.approx(1.2)
