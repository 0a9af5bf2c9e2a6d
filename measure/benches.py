import math

import numpy as np

from .check import operating_check
from .data import MeasureError, column, read_facts, read_wrdata, scale
from .loop import margins, tian_loop_gain
from .signals import (
    at_log_frequency, crossings, first_crossing, highest, lowest, settling_time,
    step_edges, time_mean,
)

VOUT_NOMINAL = 1.2


def checked_trace(folder, name, settled=False):
    trace = read_wrdata(folder / name)
    operating_check(trace, name, settled=settled)
    return trace


def regulation(folder):
    trace = checked_trace(folder, "regulation.dat", settled=True)
    load = next(iter(trace.values()))
    if load.min() > 1e-9 or load.max() < 4e-3 * (1 - 1e-6):
        raise MeasureError(
            f"regulation.dat: load sweep covers {load.min():.3g} to {load.max():.3g} A, not 0 to 4 mA"
        )
    vout = column(trace, "v(vout)", "regulation.dat")
    return [("vout_min_v", vout.min()), ("vout_max_v", vout.max())]


def quiescent(folder):
    trace = checked_trace(folder, "quiescent.dat")
    time = scale(trace, "time", "quiescent.dat")
    current = column(trace, "isupply", "quiescent.dat")
    end = time[-1]
    return [("iq_ua", time_mean(time, current, end - 10e-6, end) * 1e6)]


STABILITY_COLUMNS = [
    "return_v_re", "return_v_im", "forward_v_re", "forward_v_im",
    "return_i_re", "return_i_im", "forward_i_re", "forward_i_im",
]


def stability(folder):
    checked_trace(folder, "op.dat", settled=True)
    trace = read_wrdata(folder / "stability.dat")
    frequency = scale(trace, "frequency", "stability.dat", strict=True)
    parts = {name: column(trace, name, "stability.dat") for name in STABILITY_COLUMNS}

    def phasor(name):
        return parts[name + "_re"] + 1j * parts[name + "_im"]

    gain = tian_loop_gain(
        phasor("return_v"), phasor("forward_v"), phasor("return_i"), phasor("forward_i")
    )
    margin, crossover = margins(frequency, gain)
    return [("pm_deg", margin), ("crossover_hz", crossover)]


def loadstep(folder):
    trace = checked_trace(folder, "loadstep.dat")
    time = scale(trace, "time", "loadstep.dat")
    vout = column(trace, "v(vout)", "loadstep.dat")
    load = column(trace, "iload", "loadstep.dat")

    rise, fall = step_edges(time, load)
    before = time_mean(time, vout, rise - 1e-6, rise)
    loaded = time_mean(time, vout, fall - 1e-6, fall)
    undershoot = before - lowest(time, vout, rise, fall)
    overshoot = highest(time, vout, fall, time[-1]) - before
    settle = settling_time(time, vout, loaded, 3e-3, rise, fall)
    return [
        ("undershoot_mv", undershoot * 1e3),
        ("overshoot_mv", overshoot * 1e3),
        ("settle_us", settle * 1e6),
    ]


def psrr(folder):
    checked_trace(folder, "op.dat", settled=True)
    trace = read_wrdata(folder / "psrr.dat")
    frequency = scale(trace, "frequency", "psrr.dat", strict=True)
    gain = column(trace, "gain", "psrr.dat")
    if np.any(gain <= 0):
        raise MeasureError("psrr.dat: gain is not a positive magnitude")
    rejection = -20 * np.log10(gain)
    return [
        (name, at_log_frequency(frequency, rejection, point))
        for name, point in [("psrr_1k_db", 1e3), ("psrr_100k_db", 1e5), ("psrr_1meg_db", 1e6)]
    ]


def startup(folder):
    trace = checked_trace(folder, "startup.dat")
    time = scale(trace, "time", "startup.dat")
    vout = column(trace, "v(vout)", "startup.dat")
    final = vout[-1]
    settle = time[0] + settling_time(time, vout, final, 0.01 * abs(final), time[0], time[-1])
    return [("settle_us", settle * 1e6), ("peak_v", vout.max())]


def named_net(facts, key, source):
    """The one 'key v(...)' line of a bench's text file."""
    values = [fields for name, fields in facts if name == key]
    if len(values) != 1 or len(values[0]) != 1 or not values[0][0].startswith("v("):
        raise MeasureError(f"{source}: needs exactly one line '{key} v(...)'")
    return values[0][0]


def only_keys(facts, keys, source):
    for name, _ in facts:
        if name not in keys:
            raise MeasureError(f"{source}: unknown line '{name}'")


def testsink(folder):
    facts = read_facts(folder / "testsink.txt")
    only_keys(facts, {"enable"}, "testsink.txt")
    enable_name = named_net(facts, "enable", "testsink.txt")

    trace = checked_trace(folder, "testsink.dat")
    time = scale(trace, "time", "testsink.dat")
    current = column(trace, "isink", "testsink.dat")
    enable = column(trace, enable_name, "testsink.dat")
    half = enable - trace["v(vin)"] / 2

    rises = crossings(time, half, 0.0, +1)
    if not rises:
        raise MeasureError(f"testsink.dat: {enable_name} never rises above vin/2")
    rise = rises[0]
    fall = first_crossing(time, half, 0.0, -1, rise, enable_name)

    level = time_mean(time, current, fall - 2e-6, fall)
    initial = float(np.interp(rise, time, current))
    step = level - initial
    if step <= 0:
        raise MeasureError("testsink.dat: isink does not rise after the enable rises")
    low = first_crossing(time, current, initial + 0.1 * step, +1, rise, "isink")
    high = first_crossing(time, current, initial + 0.9 * step, +1, low, "isink")
    return [("i4m_ma", level * 1e3), ("edge_us", (high - low) * 1e6)]


def observe(folder):
    trace = checked_trace(folder, "observe.dat")
    time = scale(trace, "time", "observe.dat")
    vout = column(trace, "v(vout)", "observe.dat")
    tester = column(trace, "v(tst_out)", "observe.dat")
    end = time[-1]
    return [("error_mv", time_mean(time, np.abs(tester - vout), end - 1e-6, end) * 1e3)]


def system_facts(facts):
    only_keys(facts, {"window", "step", "observe"}, "system.txt")
    windows = []
    steps = []
    for name, fields in facts:
        if name == "observe":
            continue
        expected = 3 if name == "window" else 2
        if len(fields) != expected:
            raise MeasureError(f"system.txt: '{name}' needs {expected} fields")
        try:
            start, end = float(fields[0]), float(fields[1])
        except ValueError:
            raise MeasureError(f"system.txt: unreadable time in '{name}' line")
        if not end > start:
            raise MeasureError(f"system.txt: '{name}' ends before it starts")
        (windows if name == "window" else steps).append((start, end))
    if not windows:
        raise MeasureError("system.txt: no window line")
    if len(steps) != 1:
        raise MeasureError("system.txt: needs exactly one step line")
    return sorted(windows), steps[0], named_net(facts, "observe", "system.txt")


def system_error(time, vin, vout, tester, switch, windows):
    """Worst distance from 1.2 V of vout in every window, and of tst_out while the switch is closed."""
    worst = 0.0
    for start, end in windows:
        inside = (time >= start) & (time <= end)
        if not inside.any():
            raise MeasureError(f"system.dat: no sample in window {start:.4g} to {end:.4g} s")
        worst = max(worst, np.abs(vout[inside] - VOUT_NOMINAL).max())
        closed = inside & (switch > vin / 2)
        if closed.any():
            worst = max(worst, np.abs(tester[closed] - VOUT_NOMINAL).max())
    return float(worst)


def system(folder):
    windows, step, switch_name = system_facts(read_facts(folder / "system.txt"))
    trace = checked_trace(folder, "system.dat")
    time = scale(trace, "time", "system.dat")
    vout = column(trace, "v(vout)", "system.dat")
    tester = column(trace, "v(tst_out)", "system.dat")
    supply = column(trace, "isupply", "system.dat")
    switch = column(trace, switch_name, "system.dat")

    baseline = time_mean(time, supply, *windows[0])
    rise = highest(time, supply, *step) - baseline
    if rise < 3e-3:
        raise MeasureError(
            f"system.dat: supply current rises {rise * 1e3:.3g} mA in the step interval, under 3 mA"
        )
    worst = system_error(time, trace["v(vin)"], vout, tester, switch, windows)
    return [("vout_error_mv", worst * 1e3)]


def divider_error(frequency, ratio, nominal, top):
    """Largest gain error in dB and phase error in degrees of a divider up to frequency top."""
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[-1] < top:
        raise MeasureError(f"divider sweep must rise and reach {top:.3g} Hz")
    if np.any(ratio == 0):
        raise MeasureError("divider ratio is zero at some frequency")
    inside = frequency <= top
    gain = 20 * np.log10(np.abs(ratio[inside]) / nominal)
    phase = np.degrees(np.angle(ratio[inside]))
    return float(np.abs(gain).max()), float(np.abs(phase).max())


def ladder_ac(folder):
    checked_trace(folder, "op.dat", settled=True)
    trace = read_wrdata(folder / "ladder_ac.dat")
    frequency = scale(trace, "frequency", "ladder_ac.dat", strict=True)
    ratio = column(trace, "ratio_re", "ladder_ac.dat") + 1j * column(trace, "ratio_im", "ladder_ac.dat")
    gain, phase = divider_error(frequency, ratio, 0.5, 10e6)
    return [("divider_gain_error_db", gain), ("divider_phase_error_deg", phase)]


BENCHES = {
    "regulation": regulation,
    "quiescent": quiescent,
    "stability": stability,
    "loadstep": loadstep,
    "psrr": psrr,
    "startup": startup,
    "testsink": testsink,
    "observe": observe,
    "system": system,
    "ladder_ac": ladder_ac,
}


def run(name, folder):
    figures = BENCHES[name](folder)
    for key, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{key} is not finite")
    return figures
