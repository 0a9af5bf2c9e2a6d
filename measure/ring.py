import math

import numpy as np

from .data import MeasureError

# Turning points must stand this share of the first excursion apart, so that the
# solver's own wiggles are never taken for a ring. A ring damped above about 0.7
# shows no fourth turning point at this share and reads as none.
TURN_SHARE = 1e-4
# turning points counted as the ring, by height against the first
RING_SHARE = 0.1
# the ring ends where a half-cycle strays this far from the first
SPACING_SHARE = 0.5


def turning_points(y, start, threshold):
    """Indices of the confirmed maxima and minima of y from index start on.

    A maximum counts once y has fallen threshold below it, and a minimum once
    y has risen threshold above it. The first is the extreme of the first move
    from y[start] by more than threshold.
    """
    points = []
    direction = 0
    extreme = start
    for k in range(start + 1, len(y)):
        if direction == 0:
            if abs(y[k] - y[start]) >= threshold:
                direction = 1 if y[k] > y[start] else -1
                extreme = k
        elif (y[k] - y[extreme]) * direction > 0:
            extreme = k
        elif (y[extreme] - y[k]) * direction >= threshold:
            points.append(extreme)
            direction = -direction
            extreme = k
    return points


def refined(t, y, k):
    """Time and value of the vertex of the parabola through samples k - 1, k and k + 1."""
    if k == 0 or k == len(y) - 1:
        return float(t[k]), float(y[k])
    times, values = t[k - 1:k + 2], y[k - 1:k + 2]
    curve = np.polyfit(times - t[k], values, 2)
    if curve[0] == 0:
        return float(t[k]), float(y[k])
    offset = -curve[1] / (2 * curve[0])
    if not times[0] - t[k] <= offset <= times[2] - t[k]:
        return float(t[k]), float(y[k])
    return float(t[k] + offset), float(np.polyval(curve, offset))


def ring(t, y, start):
    """Frequency in Hz, damping ratio and cycles above a tenth of the first peak, after index start.

    Each turning point after the first is measured by its height above the
    chord of its two neighbours, which a straight baseline (the slower loop's
    recovery) leaves unchanged and a damped ring shrinks by the same ratio
    every half-cycle. The damping comes from that logarithmic decrement, over
    the heights down to a tenth of the first (two at least) while the
    half-cycles stay regular. With fewer than two such heights there is no
    ring, and the result is 0 Hz, damping 1 and 0 cycles.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    excursion = float(np.abs(y[start:] - y[start]).max())
    if excursion == 0:
        raise MeasureError("the output does not move after the step")

    found = [refined(t, y, k) for k in turning_points(y, start, TURN_SHARE * excursion)]
    times = np.array([time for time, _ in found])
    values = np.array([value for _, value in found])
    heights = np.abs(values[:-2] - 2 * values[1:-1] + values[2:]) / 2
    spacing = np.diff(times)

    regular = 0
    while regular < heights.size and abs(spacing[regular + 1] / spacing[0] - 1) <= SPACING_SHARE:
        regular += 1
    if regular < 2:
        return 0.0, 1.0, 0.0
    counted = 0
    while counted < regular and heights[counted] >= RING_SHARE * heights[0]:
        counted += 1
    used = max(counted, 2)

    # height k sits on turning point k + 1 and decays as exp(-sigma t)
    omega = math.pi * (used + 1) / (times[used + 1] - times[0])
    sigma = -np.polyfit(times[1:used + 1], np.log(heights[:used]), 1)[0]
    damping = sigma / math.hypot(sigma, omega)
    return omega / (2 * math.pi), float(damping), counted / 2
