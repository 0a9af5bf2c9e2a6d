import math

import numpy as np


class FitError(Exception):
    pass


def softplus(x):
    return np.logaddexp(0.0, x)


def sigmoid(x):
    return 0.5 * (1 + np.tanh(x / 2))


def ekv(u):
    """EKV interpolation: exp(u) in weak inversion, (u/2)^2 in strong inversion."""
    return softplus(np.asarray(u, dtype=float) / 2) ** 2


def ekv_inverse(share):
    """u for which ekv(u) equals share."""
    root = np.sqrt(share)
    return 2 * np.where(root > 30, root, np.log(np.expm1(np.minimum(root, 30))))


def checked(name, *arrays, least=3, positive=()):
    """Float arrays of one length, finite, with at least least points; those named in positive above zero."""
    out = []
    for k, array in enumerate(arrays):
        try:
            values = np.asarray(array, dtype=float).ravel()
        except (TypeError, ValueError):
            raise FitError(f"{name}: unreadable values")
        if values.size != np.asarray(arrays[0]).size:
            raise FitError(f"{name}: columns of unequal length")
        if values.size < least:
            raise FitError(f"{name}: {values.size} points, at least {least} needed")
        if not np.all(np.isfinite(values)):
            raise FitError(f"{name}: a value is not finite")
        if k in positive and np.any(values <= 0):
            raise FitError(f"{name}: a value that must be positive is not")
        out.append(values)
    return out


def fit_line(name, x, y, tolerance):
    """y = offset + slope x, least squares in relative error; every point within tolerance of its own y."""
    x, y = checked(name, x, y, positive=(1,))
    if np.ptp(x) <= 0:
        raise FitError(f"{name}: x does not vary")
    basis = np.column_stack([np.ones_like(x), x]) / y[:, None]
    (offset, slope), *_ = np.linalg.lstsq(basis, np.ones_like(y), rcond=None)
    worst = float(np.max(np.abs(offset + slope * x - y) / y))
    if worst > tolerance:
        raise FitError(f"{name}: straight line misses by {worst:.1%}")
    return float(offset), float(slope)


def fit_replica(current, replica, tolerance=0.1):
    """Replica current law r = a I^b / sqrt(1 + (a I^b / limit)^2), fitted in log current.

    The power b below 1 takes the replica's own drain voltage, which differs from
    the pass device's, and limit is the bias block's clamp. Returns a, b, limit
    and the worst relative error.
    """
    current, replica = checked("replica", current, replica, least=4, positive=(0, 1))
    x, y = np.log(current), np.log(replica)
    best = None
    limits = np.log(np.geomspace(replica.max() * 0.5, replica.max() * 100, 80))
    for power in np.linspace(0.6, 1.2, 61):
        centre = np.mean(y - power * x)
        levels = np.linspace(centre - 1, centre + 3, 161)
        free = levels[:, None, None] + power * x[None, None, :]
        model = free - 0.5 * np.logaddexp(0, 2 * (free - limits[None, :, None]))
        error = np.max(np.abs(model - y), axis=2)
        i, j = np.unravel_index(int(np.argmin(error)), error.shape)
        if best is None or error[i, j] < best[0]:
            best = (float(error[i, j]), math.exp(levels[i]), float(power), math.exp(limits[j]))
    error, scale, power, limit = best
    worst = math.expm1(error)
    if worst > tolerance:
        raise FitError(f"replica: current law misses by {worst:.1%}")
    return {"scale": scale, "power": power, "limit": limit, "error": worst}


def replica_current(current, scale, power, limit):
    free = scale * np.asarray(current, dtype=float) ** power
    return free / np.sqrt(1 + (free / limit) ** 2)


def fit_pass(vsg, current, factor=None, tolerance=0.12):
    """Pass device law I = is ekv((vsg - vt) / ut) factor, fitted in log current.

    factor holds the known Early and dropout terms at each point (default 1).
    Returns is, vt, ut and the worst relative error.
    """
    vsg, current = checked("pass device", vsg, current, least=4, positive=(1,))
    factor = np.ones_like(vsg) if factor is None else checked("pass device factor", factor, positive=(0,))[0]
    target = np.log(current / factor)

    def search(vts, uts):
        best = None
        for ut in uts:
            shape = np.log(ekv((vsg[None, :] - vts[:, None]) / ut))
            level = np.mean(target[None, :] - shape, axis=1)
            error = np.max(np.abs(target[None, :] - shape - level[:, None]), axis=1)
            k = int(np.argmin(error))
            if best is None or error[k] < best[0]:
                best = (float(error[k]), float(vts[k]), float(ut), float(level[k]))
        return best

    best = search(np.linspace(vsg.min() - 0.6, vsg.max() + 0.3, 181), np.geomspace(0.01, 0.2, 61))
    for step in (0.01, 0.002):
        _, vt, ut, _ = best
        best = search(np.linspace(vt - 5 * step, vt + 5 * step, 41), np.geomspace(ut * (1 - 5 * step), ut * (1 + 5 * step), 41))
    error, vt, ut, level = best
    worst = math.expm1(error)
    if worst > tolerance:
        raise FitError(f"pass device: EKV law misses the current by {worst:.1%}")
    return {"is": math.exp(level), "vt": vt, "ut": ut, "error": worst}


def fit_source_driven(name, current, gm, tolerance=0.15):
    """EKV law I = is ekv(u), u = v / ut, fitted to a transistor's current and transconductance.

    gm over I is sigmoid(u/2) / (ut softplus(u/2)), so points across the inversion
    levels give both is and ut. Returns is, ut and the worst relative error of gm.
    """
    current, gm = checked(name, current, gm, positive=(0, 1))
    ratio = np.log(gm / current)

    def predicted(is_, ut):
        u = ekv_inverse(current / is_)
        return np.log(sigmoid(u / 2) / (ut * softplus(u / 2)))

    best = None
    for ut in np.geomspace(0.01, 0.3, 120):
        for is_ in np.geomspace(current.min() * 1e-3, current.max() * 1e3, 120):
            error = float(np.max(np.abs(predicted(is_, ut) - ratio)))
            if best is None or error < best[0]:
                best = (error, is_, ut)
    error, is_, ut = best
    worst = math.expm1(error)
    if worst > tolerance:
        raise FitError(f"{name}: EKV law misses gm by {worst:.1%}")
    return {"is": float(is_), "ut": float(ut), "error": worst}


def fit_capacitance(name, v, c, tolerance=0.1):
    """C(v) = low + (high - low) sigmoid((v - centre) / width), by least squares.

    Returns low, high, centre, width and the worst error over the largest C.
    """
    v, c = checked(name, v, c, least=4)
    if np.max(c) <= 0:
        raise FitError(f"{name}: no positive capacitance")
    best = None
    span = max(np.ptp(v), 1e-3)
    for width in np.geomspace(span / 200, span, 60):
        for centre in np.linspace(v.min() - span / 2, v.max() + span / 2, 121):
            shape = sigmoid((v - centre) / width)
            basis = np.column_stack([1 - shape, shape])
            (low, high), *_ = np.linalg.lstsq(basis, c, rcond=None)
            error = float(np.max(np.abs(basis @ [low, high] - c)))
            if best is None or error < best[0]:
                best = (error, float(low), float(high), float(centre), float(width))
    error, low, high, centre, width = best
    worst = error / np.max(c)
    if worst > tolerance or low < -tolerance * np.max(c) or high < 0:
        raise FitError(f"{name}: capacitance law misses by {worst:.1%} or goes negative")
    return {"low": max(low, 0.0), "high": high, "centre": centre, "width": width, "error": worst}


def corner_frequency(name, frequency, magnitude):
    """First frequency at which a low-pass magnitude falls 3 dB below its first value."""
    frequency, magnitude = checked(name, frequency, magnitude, positive=(0, 1))
    if np.any(np.diff(frequency) <= 0):
        raise FitError(f"{name}: frequency does not rise")
    below = np.flatnonzero(magnitude < magnitude[0] / math.sqrt(2))
    if not below.size or below[0] == 0:
        raise FitError(f"{name}: no 3 dB corner inside the sweep")
    k = below[0]
    level = math.log(magnitude[0] / math.sqrt(2))
    a, b = math.log(magnitude[k - 1]), math.log(magnitude[k])
    share = (level - a) / (b - a)
    return math.exp(math.log(frequency[k - 1]) + share * math.log(frequency[k] / frequency[k - 1]))


def error_pct(model, reference):
    """Error of the model's figure against the transistors' own, in percent of the latter."""
    model, reference = float(model), float(reference)
    if not (math.isfinite(model) and math.isfinite(reference)) or reference <= 0 or model < 0:
        raise FitError(f"undershoot of {model:g} against {reference:g} can't be compared")
    return abs(model - reference) / reference * 100
