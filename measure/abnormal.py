import numpy as np

from .check import operating_check
from .data import MeasureError, column, read_wrdata, scale
from .signals import clip, crossings, highest, lowest, settling_time, step_edges, time_mean

VOUT_NOMINAL = 1.2
REGULATED = 0.03
BAND = 0.01
SETTLED = 10e-6
BEFORE_STEP = 1e-6
DROP = 0.03
SHORT_WINDOW = 5e-6


def load_start(time, load, source):
    """Time of the last sample at which the load is still off."""
    moved = np.flatnonzero(np.abs(load) > 1e-7)
    if not moved.size:
        raise MeasureError(f"{source}: the load never turns on")
    if moved[0] == 0:
        raise MeasureError(f"{source}: the load is on from the first sample")
    return float(time[moved[0] - 1])


def open_bias(folder):
    trace = read_wrdata(folder / "open_bias.dat")
    operating_check(trace, "open_bias.dat")
    time = scale(trace, "time", "open_bias.dat")
    vout = column(trace, "v(vout)", "open_bias.dat")
    supply = column(trace, "isupply", "open_bias.dat")
    load = column(trace, "iload", "open_bias.dat")

    # no load up to start, then the light load and the step above it
    start = load_start(time, load, "open_bias.dat")
    if start - SETTLED < time[0]:
        raise MeasureError("open_bias.dat: the load turns on before vout could settle")
    level = time_mean(time, vout, start - SETTLED, start)
    if abs(level - VOUT_NOMINAL) > REGULATED:
        raise MeasureError(f"open_bias.dat: vout sits at {level:.4g} V before the load, so it does not regulate")
    try:
        regulated = time[0] + settling_time(time, vout, level, BAND * level, time[0], start)
    except MeasureError as error:
        raise MeasureError(f"open_bias.dat: vout {error}")
    if regulated > start - SETTLED:
        raise MeasureError(
            f"open_bias.dat: vout reaches 1% of its level only {(start - regulated) * 1e6:.3g} us before the load"
        )

    rise, fall = step_edges(time, load)
    if rise <= start + BEFORE_STEP:
        raise MeasureError("open_bias.dat: the step leaves no light load before it")
    before = time_mean(time, vout, rise - BEFORE_STEP, rise)
    loaded = time_mean(time, vout, fall - BEFORE_STEP, fall)
    return [
        ("regulated_us", regulated * 1e6),
        ("vout_v", level),
        ("isupply_ua", time_mean(time, supply, start - SETTLED, start) * 1e6),
        ("undershoot_mv", (before - lowest(time, vout, rise, fall)) * 1e3),
        ("loaded_v", loaded),
    ]


def drop_current(load, vout, drop):
    """Load current at which vout first falls drop below its level at the first sweep point."""
    fallen = np.flatnonzero(vout < vout[0] - drop)
    if not fallen.size:
        raise MeasureError(
            f"overload.dat: vout never falls {drop * 1e3:g} mV, up to {load.max() * 1e3:.4g} mA"
        )
    if np.any(np.diff(load[:fallen[0] + 1]) <= 0):
        raise MeasureError("overload.dat: the load current does not rise along the sweep")
    return crossings(load, vout, vout[0] - drop, -1)[0]


def overload(folder):
    sweep = read_wrdata(folder / "overload.dat")
    operating_check(sweep, "overload.dat")
    scale(sweep, "i-sweep", "overload.dat", strict=True)
    load = column(sweep, "iload", "overload.dat")
    vout = column(sweep, "v(vout)", "overload.dat")
    if abs(load[0]) > 1e-9:
        raise MeasureError(f"overload.dat: the sweep starts at {load[0]:.3g} A, not at no load")
    if abs(vout[0] - VOUT_NOMINAL) > REGULATED:
        raise MeasureError(f"overload.dat: vout is {vout[0]:.4g} V at no load, a false operating point")
    return [("drop_30mv_ma", drop_current(load, vout, DROP) * 1e3)]


def short(folder):
    trace = read_wrdata(folder / "short.dat")
    operating_check(trace, "short.dat")
    time = scale(trace, "time", "short.dat")
    current = column(trace, "ishort", "short.dat")
    supply = column(trace, "isupply", "short.dat")
    conductance = column(trace, "conductance", "short.dat")

    end = time[-1]
    if np.any(clip(time, conductance, end - SHORT_WINDOW, end)[1] < 1 - 1e-6):
        raise MeasureError(f"short.dat: the short is not fully on for the last {SHORT_WINDOW * 1e6:g} us")
    held = time_mean(time, current, end - SHORT_WINDOW, end)
    if held <= 0:
        raise MeasureError("short.dat: no current flows into the short")
    swing = highest(time, current, end - SHORT_WINDOW, end) - lowest(time, current, end - SHORT_WINDOW, end)
    if swing > 0.01 * held:
        raise MeasureError(f"short.dat: the short's current still moves {swing * 1e3:.3g} mA at the end")
    return [
        ("short_ma", held * 1e3),
        ("short_peak_ma", current.max() * 1e3),
        ("supply_short_ma", time_mean(time, supply, end - SHORT_WINDOW, end) * 1e3),
    ]
