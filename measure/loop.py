import numpy as np

from .data import MeasureError

# A negative-feedback return ratio starts near 0 degrees, or near -90 when its
# dominant pole lies below the sweep. A wrong sign starts near 180 or +90.
START_PHASE = (-135.0, 45.0)


def tian_loop_gain(return_voltage, forward_voltage, return_current, forward_current):
    """Loop gain from the two injections of Tian's probe at one break.

    The voltage run drives the series source (forward side minus return side)
    and gives the two node voltages. The current run drives the shunt source
    into the node between the two sides and gives the current that leaves it
    towards each side. The combination is exact for a bilateral break, so the
    loading of the ladder's tap by the amplifier's input is kept.
    """
    voltage_ratio = -return_voltage / forward_voltage
    current_ratio = return_current / forward_current
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margins(frequency, gain):
    """Phase margin in degrees and its crossover in Hz, the worst over every unity crossing."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("loop gain frequencies must be positive and rising")
    if np.any(gain == 0):
        raise MeasureError("loop gain is zero at some frequency")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    start = (phase[0] + 180) % 360 - 180
    if not START_PHASE[0] <= start <= START_PHASE[1]:
        raise MeasureError(
            f"loop gain starts at {start:.1f} degrees, so the feedback is not negative"
        )
    phase += start - phase[0]

    level = 20 * np.log10(np.abs(gain))
    if level[0] <= 0:
        raise MeasureError(f"loop gain is {level[0]:.1f} dB at {frequency[0]:.3g} Hz, below 1")
    sign = level > 0
    found = np.flatnonzero(sign[:-1] != sign[1:])
    if not found.size:
        raise MeasureError(f"loop gain stays above 1 up to {frequency[-1]:.3g} Hz")

    worst = None
    log_frequency = np.log10(frequency)
    for k in found:
        share = level[k] / (level[k] - level[k + 1])
        crossover = 10 ** (log_frequency[k] + share * (log_frequency[k + 1] - log_frequency[k]))
        margin = 180 + phase[k] + share * (phase[k + 1] - phase[k])
        if worst is None or margin < worst[0]:
            worst = (float(margin), float(crossover))
    return worst
