import numpy as np
import pytest

from measure.data import MeasureError
from measure.signals import (
    at_log_frequency, crossings, first_crossing, highest, lowest, settling_time,
    step_edges, time_mean,
)


def test_time_mean_weights_uneven_steps():
    # 1 for the first 9 us in one long step, 3 for the last 1 us in many short ones
    time = np.concatenate(([0.0, 9e-6], np.linspace(9e-6 + 1e-9, 10e-6, 50)))
    value = np.where(time <= 9e-6, 1.0, 3.0)
    assert time_mean(time, value, 0, 10e-6) == pytest.approx(1.2, rel=1e-3)
    assert time_mean(time, value, 9.5e-6, 10e-6) == pytest.approx(3.0)


def test_time_mean_of_a_ramp_between_samples():
    time = np.array([0.0, 1.0, 4.0])
    value = np.array([0.0, 1.0, 4.0])
    assert time_mean(time, value, 0.5, 3.5) == pytest.approx(2.0)


def test_window_outside_the_trace_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasureError):
        time_mean(time, time, -1.0, 0.5)
    with pytest.raises(MeasureError):
        time_mean(time, time, 0.5, 0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_a_window(order):
    time = np.linspace(0, 1, 11)
    value = order * np.array([0, 5, 0, 0, 1, 2, -1, 0, 0, 0, -7.0])
    assert highest(time, value, 0.25, 0.75) == pytest.approx(max(order * 2, order * -1))
    assert lowest(time, value, 0.25, 0.75) == pytest.approx(min(order * 2, order * -1))


def test_crossings_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 0.0, 2.0])
    assert crossings(time, value, 1.0, +1) == pytest.approx([0.5, 2.5])
    assert crossings(time, value, 1.0, -1) == pytest.approx([1.5])
    assert first_crossing(time, value, 1.0, +1, 1.0, "x") == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        first_crossing(time, value, 1.0, -1, 2.0, "x")


def load_current():
    time = np.linspace(0, 62e-6, 6201)
    current = np.interp(time, [0, 20e-6, 21e-6, 41e-6, 42e-6, 62e-6], [10e-6, 10e-6, 4e-3, 4e-3, 10e-6, 10e-6])
    return time, current


def test_step_edges_start_at_one_percent():
    time, current = load_current()
    rise, fall = step_edges(time, current)
    assert rise == pytest.approx(20.01e-6, abs=1.1e-8)
    assert fall == pytest.approx(41.01e-6, abs=1.1e-8)


def test_step_without_a_falling_edge_fails():
    time, current = load_current()
    with pytest.raises(MeasureError, match="falling"):
        step_edges(time[:3000], current[:3000])
    with pytest.raises(MeasureError, match="rising"):
        step_edges(time, current[::-1] * 0 + 1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_a_decay(sign):
    time = np.linspace(0, 10e-6, 10001)
    value = 1.2 + sign * 0.1 * np.exp(-time / 1e-6)
    # 0.1 exp(-t/tau) = 3 mV at t = tau ln(100/3)
    expected = 1e-6 * np.log(0.1 / 3e-3)
    assert settling_time(time, value, 1.2, 3e-3, 0, 10e-6) == pytest.approx(expected, rel=1e-3)
    assert settling_time(time, value, 1.2, 3e-3, 1e-6, 10e-6) == pytest.approx(expected - 1e-6, rel=1e-3)


def test_settling_counts_the_last_exit():
    time = np.linspace(0, 10, 1001)
    value = np.where((time > 6) & (time < 6.5), 1.0, 0.0)
    assert settling_time(time, value, 0.0, 0.1, 0, 10) == pytest.approx(6.5, abs=0.011)


def test_never_settling_fails():
    time = np.linspace(0, 10, 101)
    with pytest.raises(MeasureError, match="settle"):
        settling_time(time, time, 0.0, 0.1, 0, 10)


def test_log_frequency_interpolation():
    frequency = np.array([1e2, 1e4])
    values = np.array([60.0, 20.0])
    assert at_log_frequency(frequency, values, 1e3) == pytest.approx(40.0)
    with pytest.raises(MeasureError):
        at_log_frequency(frequency, values, 1e5)
