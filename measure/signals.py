import math

import numpy as np

from .data import MeasureError


def clip(t, y, start, end):
    """Samples inside [start, end] with interpolated end points."""
    if not t[0] <= start < end <= t[-1]:
        raise MeasureError(
            f"window {start:.4g} to {end:.4g} s is not inside the trace ({t[0]:.4g} to {t[-1]:.4g} s)"
        )
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(end, t, y)]))
    return times, values


def time_mean(t, y, start, end):
    """Mean of the piecewise-linear trace over [start, end], weighted by time."""
    times, values = clip(t, y, start, end)
    area = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    return float(area / (end - start))


def lowest(t, y, start, end):
    return float(clip(t, y, start, end)[1].min())


def highest(t, y, start, end):
    return float(clip(t, y, start, end)[1].max())


def crossings(t, y, level, direction):
    """Interpolated times at which y passes level, rising (+1) or falling (-1)."""
    above = (y - level) * direction > 0
    found = np.flatnonzero(~above[:-1] & above[1:])
    times = []
    for k in found:
        share = (level - y[k]) / (y[k + 1] - y[k])
        times.append(float(t[k] + share * (t[k + 1] - t[k])))
    return times


def first_crossing(t, y, level, direction, after, what):
    for time in crossings(t, y, level, direction):
        if time >= after:
            return time
    raise MeasureError(f"{what} never passes {level:.4g} after {after:.4g} s")


def step_edges(t, current, share=0.01):
    """Starts of the rising and the following falling edge of a current step.

    Each start is the first sample that has moved by share of the step, the
    step being the highest value less the first one.
    """
    low = current[0]
    step = current.max() - low
    if step <= 0:
        raise MeasureError("load current has no rising step")
    high = low + step
    moved = np.flatnonzero(current - low >= share * step)
    rise = moved[0]
    top = rise + np.flatnonzero(current[rise:] >= high - share * step)[0]
    fallen = np.flatnonzero(high - current[top:] >= share * step)
    if not fallen.size:
        raise MeasureError("load current has no falling edge after its rise")
    return float(t[rise]), float(t[top + fallen[0]])


def settling_time(t, y, target, band, start, end):
    """Time from start at which y enters target +- band for the last time before end."""
    times, values = clip(t, y, start, end)
    error = np.abs(values - target)
    outside = np.flatnonzero(error > band)
    if not outside.size:
        return 0.0
    k = outside[-1]
    if k == len(times) - 1:
        raise MeasureError(
            f"does not settle within +-{band:.3g} of {target:.6g} by {end:.4g} s"
        )
    level = target + math.copysign(band, values[k] - target)
    share = (level - values[k]) / (values[k + 1] - values[k])
    return float(times[k] + share * (times[k + 1] - times[k]) - start)


def at_log_frequency(frequency, values, point):
    """values interpolated linearly in log frequency."""
    if not frequency[0] <= point <= frequency[-1]:
        raise MeasureError(
            f"{point:.4g} Hz is outside the sweep ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)"
        )
    return float(np.interp(math.log10(point), np.log10(frequency), values))
