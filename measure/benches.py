import math

import numpy as np

from .check import operating_check
from .data import MeasureError, column, read_facts, read_wrdata, scale
from .loop import margins, tian_loop_gain
from .noise import noise as output_noise
from .ring import ring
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


PROBE_READINGS = ["return_v", "forward_v", "return_i", "forward_i"]
LOOP_BREAKS = ["gate", "fb"]


def break_gain(trace, name):
    """Loop gain broken at one probe, from its columns NAME_return_v_re and so on."""
    def phasor(reading):
        key = f"{name}_{reading}"
        return column(trace, key + "_re", "stability.dat") + 1j * column(trace, key + "_im", "stability.dat")

    return tian_loop_gain(*(phasor(reading) for reading in PROBE_READINGS))


def break_margin(trace, frequency, name):
    """Phase margin and crossover of the loop broken at one probe."""
    gain = break_gain(trace, name)
    try:
        return margins(frequency, gain)
    except MeasureError as error:
        raise MeasureError(f"stability.dat, loop broken at {name}: {error}")


def stability(folder):
    checked_trace(folder, "op.dat", settled=True)
    trace = read_wrdata(folder / "stability.dat")
    frequency = scale(trace, "frequency", "stability.dat", strict=True)
    results = {name: break_margin(trace, frequency, name) for name in LOOP_BREAKS}

    # ties go to the first break listed
    worst = min(LOOP_BREAKS, key=lambda name: results[name][0])
    figures = []
    for name in LOOP_BREAKS:
        figures += [(f"pm_{name}_deg", results[name][0]), (f"crossover_{name}_hz", results[name][1])]
    return figures + [("pm_deg", results[worst][0]), ("crossover_hz", results[worst][1])]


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


SINK_SETTLED = 2e-6


def testsink(folder):
    facts = read_facts(folder / "testsink.txt")
    only_keys(facts, {"enable", "beneath"}, "testsink.txt")
    enable_name = named_net(facts, "enable", "testsink.txt")
    beneath_name = named_net(facts, "beneath", "testsink.txt")

    trace = checked_trace(folder, "testsink.dat")
    time = scale(trace, "time", "testsink.dat")
    current = column(trace, "isink", "testsink.dat")
    supply = column(trace, "isupply", "testsink.dat")
    half = column(trace, enable_name, "testsink.dat") - trace["v(vin)"] / 2
    below = column(trace, beneath_name, "testsink.dat") - trace["v(vin)"] / 2

    rises = crossings(time, half, 0.0, +1)
    if not rises:
        raise MeasureError(f"testsink.dat: {enable_name} never rises above vin/2")
    rise = rises[0]
    fall = first_crossing(time, half, 0.0, -1, rise, enable_name)

    # the lower leg must be on from before the step to the end of the trace
    ons = crossings(time, below, 0.0, +1)
    if not ons or ons[0] > rise - SINK_SETTLED:
        raise MeasureError(
            f"testsink.dat: {beneath_name} is not high {SINK_SETTLED * 1e6:g} us before {enable_name} rises"
        )
    if crossings(time, below, 0.0, -1) or below[-1] <= 0:
        raise MeasureError(f"testsink.dat: {beneath_name} does not stay high to the end")
    idle = sum(time_mean(time, np.abs(part), time[0], ons[0] - 0.1e-6) for part in (current, supply))

    base = time_mean(time, current, rise - SINK_SETTLED, rise)
    level = time_mean(time, current, fall - SINK_SETTLED, fall)
    step = level - base
    if step <= 0:
        raise MeasureError("testsink.dat: isink does not rise after the enable rises")
    low = first_crossing(time, current, base + 0.1 * step, +1, rise, "isink")
    high = first_crossing(time, current, base + 0.9 * step, +1, low, "isink")
    fall_high = first_crossing(time, current, base + 0.9 * step, -1, fall, "isink")
    fall_low = first_crossing(time, current, base + 0.1 * step, -1, fall_high, "isink")
    if time[-1] - 1e-6 < fall_low:
        raise MeasureError("testsink.dat: trace ends within 1 us of the release")
    after = time_mean(time, current, time[-1] - 1e-6, time[-1])
    return [
        ("i4m_ma", level * 1e3),
        ("edge_us", (high - low) * 1e6),
        ("delay_us", (low - rise) * 1e6),
        ("fall_us", (fall_low - fall_high) * 1e6),
        ("i10u_ua", base * 1e6),
        ("i10u_after_ua", after * 1e6),
        ("idle_na", idle * 1e9),
    ]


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


def system_undershoot(time, vout, windows, step):
    """Settled vout in the last window that ends by the start of the step, less the lowest vout in the step."""
    start, end = step
    before = [window for window in windows if window[1] <= start]
    if not before:
        raise MeasureError("system.txt: no window ends before the step starts")
    level = time_mean(time, vout, *max(before, key=lambda window: window[1]))
    return level - lowest(time, vout, start, end)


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
    undershoot = system_undershoot(time, vout, windows, step)
    return [("vout_error_mv", worst * 1e3), ("undershoot_mv", undershoot * 1e3)]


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


def step_start(current, source):
    """Index of the last sample before the load current leaves its first value."""
    step = current[-1] - current[0]
    if abs(step) <= 1e-3 * np.abs(current).max():
        raise MeasureError(f"{source}: the load current has no step")
    moved = np.flatnonzero(np.abs(current - current[0]) >= 0.01 * abs(step))
    return max(int(moved[0]) - 1, 0)


def smallstep(folder):
    checked_trace(folder, "op.dat", settled=True)
    trace = checked_trace(folder, "smallstep.dat")
    time = scale(trace, "time", "smallstep.dat")
    vout = column(trace, "v(vout)", "smallstep.dat")
    start = step_start(column(trace, "iload", "smallstep.dat"), "smallstep.dat")

    if start < 1:
        raise MeasureError("smallstep.dat: the load steps at the first sample, so nothing shows vout settled")
    excursion = np.abs(vout[start:] - vout[start]).max()
    drift = np.ptp(vout[:start + 1])
    if drift > 0.1 * excursion:
        raise MeasureError(
            f"smallstep.dat: vout moves {drift * 1e3:.3g} mV before the step, against "
            f"{excursion * 1e3:.3g} mV after it, so it was not settled"
        )
    frequency, damping, cycles = ring(time, vout, start)
    return [
        ("ring_hz", frequency), ("ring_damping", damping), ("ring_cycles", cycles),
        ("excursion_mv", excursion * 1e3),
    ]


def load_point(load, current, source):
    """Index of the sweep point at the given load current."""
    found = np.flatnonzero(np.abs(load - current) <= 1e-9 + 1e-6 * abs(current))
    if found.size != 1:
        raise MeasureError(f"{source}: no single sweep point at {current:.3g} A")
    return int(found[0])


def offset(folder):
    trace = checked_trace(folder, "offset.dat", settled=True)
    load = scale(trace, "i-sweep", "offset.dat", strict=True)
    error = column(trace, "v(fb)", "offset.dat") - column(trace, "v(xdut.vref_int)", "offset.dat")
    return [
        ("offset_noload_mv", error[load_point(load, 0.0, "offset.dat")] * 1e3),
        ("offset_4ma_mv", error[load_point(load, 4e-3, "offset.dat")] * 1e3),
    ]


def noise(folder):
    checked_trace(folder, "op.dat", settled=True)
    return output_noise(folder)


BENCHES = {
    "noise": noise,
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
    "smallstep": smallstep,
    "offset": offset,
}


def run(name, folder):
    figures = BENCHES[name](folder)
    for key, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{key} is not finite")
    return figures
