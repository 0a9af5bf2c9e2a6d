import math

import numpy as np
import pytest

from model.fit import (
    FitError, corner_frequency, ekv, ekv_inverse, error_pct, fit_capacitance, fit_line, fit_pass,
    fit_replica, fit_source_driven, replica_current, sigmoid, softplus,
)


def test_ekv_limits_and_inverse():
    assert ekv(-20) == pytest.approx(math.exp(-20), rel=1e-6)
    assert ekv(40) == pytest.approx(400, rel=1e-6)
    share = np.array([1e-6, 0.3, 5.0, 2e3])
    assert ekv(ekv_inverse(share)) == pytest.approx(share, rel=1e-9)


def test_line_recovers_a_bias_law():
    replica = np.geomspace(5e-9, 8e-6, 12)
    tail = 0.38e-6 + 6 * replica
    offset, slope = fit_line("tail", replica, tail, 0.01)
    assert offset == pytest.approx(0.38e-6, rel=1e-6)
    assert slope == pytest.approx(6, rel=1e-6)


def test_line_fails_on_a_bend_and_on_garbage():
    x = np.linspace(1, 10, 10)
    with pytest.raises(FitError):
        fit_line("bent", x, x ** 3, 0.15)
    with pytest.raises(FitError):
        fit_line("nan", x, np.where(x > 5, np.nan, x), 0.15)
    with pytest.raises(FitError):
        fit_line("short", [1, 2], [1, 2], 0.15)
    with pytest.raises(FitError):
        fit_line("unequal", x, x[:-1], 0.15)


@pytest.mark.parametrize("order", [1, -1])
def test_pass_law_recovered_in_either_order(order):
    vsg = np.linspace(0.5, 1.1, 13)[::order]
    current = 5e-3 * ekv((vsg - 0.95) / 0.06) * 1.3
    found = fit_pass(vsg, current, factor=np.full(vsg.size, 1.3))
    assert found["vt"] == pytest.approx(0.95, abs=0.01)
    assert found["ut"] == pytest.approx(0.06, rel=0.03)
    assert found["is"] == pytest.approx(5e-3, rel=0.1)
    assert found["error"] < 0.01


def test_pass_law_rejects_a_falling_current_and_a_negative_one():
    vsg = np.linspace(0.5, 1.1, 13)
    with pytest.raises(FitError):
        fit_pass(vsg, np.exp(-vsg * 40))
    current = 5e-3 * ekv((vsg - 0.95) / 0.06)
    current[3] = -current[3]
    with pytest.raises(FitError):
        fit_pass(vsg, current)


def test_source_driven_law_recovered():
    u = np.linspace(-8, 6, 12)
    current = 2e-5 * ekv(u)
    gm = current * sigmoid(u / 2) / (0.035 * softplus(u / 2))
    found = fit_source_driven("cascode", current, gm)
    assert found["ut"] == pytest.approx(0.035, rel=0.05)
    assert found["is"] == pytest.approx(2e-5, rel=0.15)


def test_source_driven_law_fails_on_a_doubled_gm():
    u = np.linspace(-8, 6, 12)
    current = 2e-5 * ekv(u)
    gm = current * sigmoid(u / 2) / (0.035 * softplus(u / 2))
    gm[6:] *= 2
    with pytest.raises(FitError):
        fit_source_driven("cascode", current, gm)


def test_replica_law_recovered():
    current = np.geomspace(5e-6, 8e-3, 13)
    replica = replica_current(current, 3e-3, 0.9, 8e-6)
    found = fit_replica(current, replica)
    assert found["power"] == pytest.approx(0.9, abs=0.02)
    assert found["limit"] == pytest.approx(8e-6, rel=0.15)
    assert replica_current(current, found["scale"], found["power"], found["limit"]) == pytest.approx(replica, rel=0.04)


def test_capacitance_law_recovered_and_swapped_edge_caught():
    v = np.linspace(0.4, 1.2, 17)
    c = 0.6e-12 + 0.6e-12 * sigmoid((v - 0.75) / 0.12)
    found = fit_capacitance("gate", v, c)
    assert found["low"] == pytest.approx(0.6e-12, rel=0.05)
    assert found["high"] == pytest.approx(1.2e-12, rel=0.05)
    assert found["centre"] == pytest.approx(0.75, abs=0.02)
    falling = fit_capacitance("gate", v, c[::-1])
    assert falling["low"] > falling["high"]


def test_corner_frequency_of_a_single_pole():
    frequency = np.geomspace(1e3, 1e9, 121)
    magnitude = 1 / np.abs(1 + 1j * frequency / 5e5)
    assert corner_frequency("pole", frequency, magnitude) == pytest.approx(5e5, rel=0.01)
    with pytest.raises(FitError):
        corner_frequency("flat", frequency, np.ones_like(frequency))
    with pytest.raises(FitError):
        corner_frequency("falling scale", frequency[::-1], magnitude)


@pytest.mark.parametrize("model, reference, expected", [(150, 125, 20), (100, 125, 20), (125, 100, 25), (100, 200, 50)])
def test_error_against_the_transistors_in_both_orders(model, reference, expected):
    assert error_pct(model, reference) == pytest.approx(expected)


@pytest.mark.parametrize("model, reference", [(100, 0), (100, -5), (float("nan"), 100), (-1, 100)])
def test_error_refuses_figures_that_cannot_compare(model, reference):
    with pytest.raises(FitError):
        error_pct(model, reference)
