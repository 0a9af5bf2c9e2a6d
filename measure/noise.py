import math
import pathlib
import re

import numpy as np

from .data import MeasureError, read_wrdata
from .signals import at_log_frequency

# res_xhigh_po units of the soft start, w and l in um; the kit's body resistance is
# rs (leff) / (weff), leff = l - 0.0592 and weff = w - 0.056 - 0.0672 max(0.69 - w, 0)
LADDER_UNIT = (3.2, 60.5)
SOFT_UNIT = (0.35, 15.6)


def body_squares(w, l):
    return (l - 0.0592) / (w - 0.056 - 0.0672 * max(0.69 - w, 0.0))


def read_raw(path):
    """Real vectors of an ngspice ascii raw file of one plot."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path.name}: not an ngspice ascii raw file")
    names = [line.split()[1] for line in lines[start:start + count]]
    numbers = []
    for line in lines[values:]:
        fields = line.split()
        if not fields:
            continue
        numbers.append(fields[-1])
    if len(numbers) != count * points or len(names) != count:
        raise MeasureError(f"{path.name}: {len(numbers)} values for {count} vectors of {points} points")
    try:
        data = np.array([float(n) for n in numbers]).reshape(points, count)
    except ValueError:
        raise MeasureError(f"{path.name}: unreadable number")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name}: value is not finite")
    return {name: data[:, k] for k, name in enumerate(names)}


def integrated(frequency, density, low, high):
    """rms over low to high of a density given on a rising frequency grid."""
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"noise: spectrum {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover {low:.3g} to {high:.3g} Hz")
    grid = np.logspace(math.log10(low), math.log10(high), 2000)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-30) ** 2)))
    return math.sqrt(np.trapezoid(power, grid))


def poly_bodies(vectors, ratios):
    """Output noise power of the poly bodies: each resistor's head spectrum times its body to
    head ratio, since the head and the body carry one current and see one transfer."""
    total = np.zeros_like(vectors["frequency"])
    heads = [name for name in vectors if re.fullmatch(r"onoise_r\.(.+)\.rend1", name)]
    for name in heads:
        instance = name[len("onoise_r."):-len(".rend1")]
        parts = instance.split(".")
        block = parts[1] if len(parts) > 2 else ""
        if block not in ratios:
            raise MeasureError(f"noise: poly resistor {instance} has no body to head ratio")
        if ratios[block] is None:
            continue
        total = total + vectors[name] ** 2 * ratios[block]
    return total, len(heads)


def noise(folder):
    """Output noise density and its integrals, with the poly bodies added to the simulated noise."""
    vectors = read_raw(folder / "noise.raw")
    poly = read_wrdata(folder / "poly.dat")
    try:
        head_ladder = float(poly["head_ladder"][0])
        body_ladder = float(poly["body_ladder"][0])
        head_soft = float(poly["head_soft"][0])
    except KeyError as error:
        raise MeasureError(f"poly.dat: no column {error}")
    if not (head_ladder > 0 and body_ladder > 100 * head_ladder and head_soft > 0):
        raise MeasureError("poly.dat: head and body resistances out of order")
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise MeasureError("noise.raw: no frequency or onoise_spectrum")

    # The bias's resistors reach the output only through the amplifier's bias currents, and the
    # core's, the booster plate's low-pass, only through the switch that boost_off closes, so
    # both are left as simulated.
    sheet = body_ladder / body_squares(*LADDER_UNIT)
    ratios = {
        "xladder": body_ladder / head_ladder,
        "xsoft": sheet * body_squares(*SOFT_UNIT) / head_soft,
        "xbias": None,
        "xcore": None,
    }
    frequency = vectors["frequency"]
    simulated = vectors["onoise_spectrum"]
    bodies, count = poly_bodies(vectors, ratios)
    if count == 0:
        raise MeasureError("noise.raw: no poly resistor heads")
    density = np.sqrt(simulated ** 2 + bodies)

    figures = [(f"density_{name}_nv", at_log_frequency(frequency, density, point) * 1e9)
               for name, point in (("1k", 1e3), ("10k", 1e4), ("100k", 1e5))]
    figures += [
        ("rms_100k_uv", integrated(frequency, density, 10, 1e5) * 1e6),
        ("rms_1meg_uv", integrated(frequency, density, 10, 1e6) * 1e6),
        ("rms_100k_simulated_uv", integrated(frequency, simulated, 10, 1e5) * 1e6),
        ("poly_share_1k_pct", 100 * at_log_frequency(frequency, bodies, 1e3) / at_log_frequency(frequency, density ** 2, 1e3)),
    ]
    return figures
