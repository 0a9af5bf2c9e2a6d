import numpy as np
import pytest

from measure.data import MeasureError
from measure.loop import margins, tian_loop_gain

FREQUENCY = np.logspace(0, 9, 181)


def two_pole(gain, first, second):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second))


def two_pole_answer(gain, first, second):
    squares = np.roots([1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2])
    crossover = np.sqrt(squares.real.max())
    margin = 180 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second))
    return margin, crossover


def probe_readings(forward_gain, output_impedance, input_admittance):
    """The four phasors of both injections for a return side -G vb + Zo ia loaded by Yin."""
    loading = output_impedance * input_admittance
    forward_voltage = 1 / (1 + forward_gain + loading)
    return_voltage = forward_voltage - 1
    node = 1 / (input_admittance + (1 + forward_gain) / output_impedance)
    forward_current = input_admittance * node
    return_current = node * (1 + forward_gain) / output_impedance
    return return_voltage, forward_voltage, return_current, forward_current


def test_tian_combination_keeps_the_loading():
    forward_gain = two_pole(1000, 1e3, 1e6)
    input_admittance = 1 / 100e3 + 1j * FREQUENCY * 2 * np.pi * 1e-12
    readings = probe_readings(forward_gain, 100e3, input_admittance)
    expected = forward_gain / (1 + 100e3 * input_admittance)
    assert np.allclose(tian_loop_gain(*readings), expected, rtol=1e-9)


def test_single_pole_margin():
    margin, crossover = margins(FREQUENCY, 1000 / (1 + 1j * FREQUENCY / 1e3))
    assert margin == pytest.approx(90.06, abs=0.05)
    assert crossover == pytest.approx(1e6, rel=5e-3)


def test_two_pole_margin():
    margin, crossover = margins(FREQUENCY, two_pole(500, 1e3, 1e6))
    expected_margin, expected_crossover = two_pole_answer(500, 1e3, 1e6)
    assert margin == pytest.approx(expected_margin, abs=0.1)
    assert crossover == pytest.approx(expected_crossover, rel=5e-3)


@pytest.mark.parametrize("phases, worst", [((-100, -150), (30, 1e5)), ((-150, -100), (30, 1e3))])
def test_worst_of_several_crossings(phases, worst):
    # above 1 below 1 kHz, below 1 up to 10 kHz, above 1 again to 100 kHz, then below
    frequency = np.logspace(2, 6, 401)
    level = np.interp(np.log10(frequency), [2, 2.9, 3.1, 3.9, 4.1, 4.9, 5.1, 6], [20, 2, -2, -2, 2, 2, -2, -20])
    phase = np.interp(np.log10(frequency), [2, 2.9, 3.1, 4.9, 5.1, 6], [-90, phases[0], phases[0], phases[1], phases[1], -180])
    gain = 10 ** (level / 20) * np.exp(1j * np.radians(phase))
    margin, crossover = margins(frequency, gain)
    assert margin == pytest.approx(worst[0], abs=0.5)
    assert crossover == pytest.approx(worst[1], rel=0.02)


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="not negative"):
        margins(FREQUENCY, -two_pole(500, 1e3, 1e6))


def test_loop_without_a_crossover_fails():
    with pytest.raises(MeasureError, match="stays above"):
        margins(FREQUENCY, np.full(FREQUENCY.shape, 1000 + 0j))
    with pytest.raises(MeasureError, match="below 1"):
        margins(FREQUENCY, two_pole(0.5, 1e3, 1e6))


def test_positive_feedback_above_its_pole_fails():
    with pytest.raises(MeasureError, match="not negative"):
        margins(FREQUENCY, -two_pole(1e5, 1e-2, 1e6))


def test_dominant_pole_below_the_sweep():
    margin, _ = margins(FREQUENCY, two_pole(1e5, 1e-2, 1e6))
    assert margin == pytest.approx(two_pole_answer(1e5, 1e-2, 1e6)[0], abs=0.1)
