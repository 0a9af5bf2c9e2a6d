import math

import numpy as np

from .abnormal import open_bias, overload, short
from .check import operating_check
from .data import MeasureError, column, read_facts, read_wrdata, scale
from .loop import margins, tian_loop_gain
from .noise import noise as output_noise
from .ring import ring
from .signals import (
    at_log_frequency, clip, crossings, first_crossing, highest, lowest, settling_time,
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


# the bias loop's low-frequency plateau must sit this close to the real axis
PLATEAU_PHASE = 10.0


def bias_loop(folder):
    """Replica bias loop broken at irep: its signed gain at the sweep's lowest frequency.

    A positive gain is degenerative. A negative one is regenerative, and latches
    when it is below -1 while the outer loop does not act.
    """
    checked_trace(folder, "op.dat", settled=True)
    trace = read_wrdata(folder / "bias_loop.dat")
    frequency = scale(trace, "frequency", "bias_loop.dat", strict=True)

    def phasor(reading):
        return column(trace, reading + "_re", "bias_loop.dat") + 1j * column(trace, reading + "_im", "bias_loop.dat")

    gain = tian_loop_gain(*(phasor(reading) for reading in PROBE_READINGS))[0]
    if gain == 0:
        raise MeasureError("bias_loop.dat: loop gain is zero at the lowest frequency")
    phase = math.degrees(math.atan2(gain.imag, gain.real))
    off_axis = min(abs(phase), 180 - abs(phase))
    if off_axis > PLATEAU_PHASE:
        raise MeasureError(
            f"bias_loop.dat: phase {phase:.1f} degrees at {frequency[0]:.3g} Hz, so the sweep does not start on the plateau"
        )
    return [
        ("bias_gain", math.copysign(abs(gain), gain.real)),
        ("bias_gain_db", 20 * math.log10(abs(gain))),
        ("bias_phase_deg", phase),
        ("bias_regenerative", 1.0 if gain.real < -1 else 0.0),
    ]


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
    settle_fine = settling_time(time, vout, loaded, 1.2e-3, rise, fall)

    # the dip that follows the release's peak, against the level the output settles to
    window = time >= fall
    peak = time[window][np.argmax(vout[window])]
    final = time_mean(time, vout, time[-1] - 1e-6, time[-1])
    low = lowest(time, vout, peak, time[-1])
    return [
        ("undershoot_mv", undershoot * 1e3),
        ("overshoot_mv", overshoot * 1e3),
        ("settle_us", settle * 1e6),
        ("settle_fine_us", settle_fine * 1e6),
        ("release_low_v", low),
        ("release_dip_mv", (final - low) * 1e3),
    ]


DROPOUT_WINDOW = 20e-6
DROPOUT_LEVEL = 1.15
RELEASE_EDGE = 10e-9
RELEASE_PEAK = 2e-6


def load_edges(time, load):
    """Times at which the load passes half its highest value, rising and falling, in order."""
    half = load.max() / 2
    if half <= 0:
        raise MeasureError("dropout.dat: the load never rises")
    return crossings(time, load, half, +1), crossings(time, load, half, -1)


def edge_start(time, load, edge):
    """Last time before a rising edge at which the load is still within 1% of no load."""
    quiet = np.flatnonzero((time < edge) & (np.abs(load) <= 0.01 * load.max()))
    if not quiet.size:
        raise MeasureError("dropout.dat: the load is never at rest before a step")
    return float(time[quiet[-1]])


def settled_window(time, vin, end, what):
    """The window of DROPOUT_WINDOW before end, checked to hold vin still."""
    start = end - DROPOUT_WINDOW
    if start < time[0]:
        raise MeasureError(f"dropout.dat: no settled window before {what}")
    if np.ptp(clip(time, vin, start, end)[1]) > 1e-3:
        raise MeasureError(f"dropout.dat: vin moves in the window before {what}")
    return start, end


def dropout(folder):
    """Supply current and output before and after a dropout and after a fast release, and the release's dip.

    The load must rise twice and fall twice: 4 mA through a dropout (vin below 1.15 V),
    then 4 mA again and a release within 10 ns.
    """
    trace = checked_trace(folder, "dropout.dat")
    time = scale(trace, "time", "dropout.dat")
    vin = trace["v(vin)"]
    vout = column(trace, "v(vout)", "dropout.dat")
    supply = column(trace, "isupply", "dropout.dat")
    load = column(trace, "iload", "dropout.dat")

    rises, falls = load_edges(time, load)
    if len(rises) != 2 or len(falls) != 2 or not rises[0] < falls[0] < rises[1] < falls[1]:
        raise MeasureError(
            f"dropout.dat: the load rises {len(rises)} and falls {len(falls)} times, not twice each in turn"
        )
    if lowest(time, vin, rises[0], falls[0]) > DROPOUT_LEVEL:
        raise MeasureError(f"dropout.dat: vin stays above {DROPOUT_LEVEL} V while loaded, so there is no dropout")

    release = falls[1]
    top = load.max()
    started = first_crossing(time, load, 0.9 * top, -1, rises[1], "the load")
    ended = first_crossing(time, load, 0.1 * top, -1, started, "the load")
    if ended - started > RELEASE_EDGE:
        raise MeasureError(f"dropout.dat: the release takes {(ended - started) * 1e9:.3g} ns from 90 to 10%")

    windows = {
        "before": settled_window(time, vin, edge_start(time, load, rises[0]), "the first load step"),
        "dropout": settled_window(time, vin, edge_start(time, load, rises[1]), "the second load step"),
        "release": settled_window(time, vin, time[-1], "the end"),
    }
    if windows["release"][0] < release + RELEASE_PEAK:
        raise MeasureError("dropout.dat: the trace ends too soon after the release")
    current = {name: time_mean(time, supply, *window) for name, window in windows.items()}
    level = {name: time_mean(time, vout, *window) for name, window in windows.items()}

    times, values = clip(time, vout, release, release + RELEASE_PEAK)
    peak_time = times[np.argmax(values)]
    low = lowest(time, vout, peak_time, time[-1])

    figures = [(f"iq_{name}_ua", value * 1e6) for name, value in current.items()]
    for name in ("dropout", "release"):
        figures.append((f"iq_{name}_shift_pct", abs(current[name] / current["before"] - 1) * 100))
        figures.append((f"vout_{name}_shift_mv", abs(level[name] - level["before"]) * 1e3))
    return figures + [
        ("release_peak_v", values.max()),
        ("release_low_v", low),
        ("release_dip_mv", (level["release"] - low) * 1e3),
    ]


PSRR_POINTS = [("1k", 1e3), ("100k", 1e5), ("1meg", 1e6)]


def booster_state(folder, name, off):
    """Operating point of one booster state, checked, with boost_off on the side that the state needs."""
    trace = checked_trace(folder, name, settled=True)
    level = column(trace, "v(boost_off)", name)[0]
    supply = trace["v(vin)"][0]
    if (level > supply / 2) != off:
        state = "high" if off else "low"
        raise MeasureError(f"{name}: boost_off is at {level:.4g} V with vin = {supply:.4g} V, not {state}")


def rejection_db(trace, name):
    gain = column(trace, name, "psrr.dat")
    if np.any(gain <= 0):
        raise MeasureError(f"psrr.dat: {name} is not a positive magnitude")
    return -20 * np.log10(gain)


def psrr(folder):
    booster_state(folder, "op.dat", off=False)
    booster_state(folder, "op_off.dat", off=True)
    trace = read_wrdata(folder / "psrr.dat")
    frequency = scale(trace, "frequency", "psrr.dat", strict=True)
    on = rejection_db(trace, "gain")
    off = rejection_db(trace, "gain_off")

    figures = [(f"psrr_{name}_db", at_log_frequency(frequency, on, point)) for name, point in PSRR_POINTS]
    figures += [(f"psrr_{name}_off_db", at_log_frequency(frequency, off, point)) for name, point in PSRR_POINTS]
    values = dict(figures)
    return figures + [("boost_gain_1meg_db", values["psrr_1meg_db"] - values["psrr_1meg_off_db"])]


def startup(folder):
    trace = checked_trace(folder, "startup.dat")
    time = scale(trace, "time", "startup.dat")
    vout = column(trace, "v(vout)", "startup.dat")
    final = vout[-1]
    settle = time[0] + settling_time(time, vout, final, 0.01 * abs(final), time[0], time[-1])
    return [("settle_us", settle * 1e6), ("peak_v", vout.max())]


SETTLED = 1e-6
LINE_STEP = 0.3
LINE_EDGE = 2e-6


def edge_times(facts, source):
    """Start times of the supply edges, from the lines 'edge TIME' of a bench's text file, in order."""
    only_keys(facts, {"edge"}, source)
    times = []
    for _, fields in facts:
        if len(fields) != 1:
            raise MeasureError(f"{source}: 'edge' needs one field")
        try:
            times.append(float(fields[0]))
        except ValueError:
            raise MeasureError(f"{source}: unreadable time in 'edge' line")
    if not times:
        raise MeasureError(f"{source}: no edge line")
    return sorted(times)


def line_deviation(time, vin, vout, edges):
    """Largest move of vout from its settled level before each supply edge, up to the next edge.

    Returns the worst over the rising edges and the worst over the falling ones.
    vin must be still for 1 us before each edge and move by at least 0.3 V within 2 us of its start.
    """
    worst = {}
    for start, end in zip(edges, edges[1:] + [time[-1]]):
        if start - SETTLED < time[0] or not start < end <= time[-1]:
            raise MeasureError(f"line.dat: edge at {start:.4g} s leaves no microsecond before it or no time after it")
        supply = np.interp([start, min(start + LINE_EDGE, end)], time, vin)
        move = supply[1] - supply[0]
        if abs(move) < LINE_STEP:
            raise MeasureError(
                f"line.dat: vin moves {move * 1e3:.3g} mV within {LINE_EDGE * 1e6:g} us of the edge at {start:.4g} s"
            )
        if np.ptp(clip(time, vin, start - SETTLED, start)[1]) > 0.01 * abs(move):
            raise MeasureError(f"line.dat: vin is not still before the edge at {start:.4g} s")

        level = time_mean(time, vout, start - SETTLED, start)
        deviation = max(highest(time, vout, start, end) - level, level - lowest(time, vout, start, end))
        drift = np.ptp(clip(time, vout, start - SETTLED, start)[1])
        if drift > max(0.1 * deviation, 1e-4):
            raise MeasureError(
                f"line.dat: vout moves {drift * 1e3:.3g} mV in the microsecond before the edge at {start:.4g} s, "
                f"against {deviation * 1e3:.3g} mV after it, so it was not settled"
            )
        direction = "rise" if move > 0 else "fall"
        worst[direction] = max(worst.get(direction, 0.0), deviation)
    if set(worst) != {"rise", "fall"}:
        raise MeasureError("line.dat: needs a rising and a falling supply edge")
    return worst["rise"], worst["fall"]


def line(folder):
    edges = edge_times(read_facts(folder / "line.txt"), "line.txt")
    trace = checked_trace(folder, "line.dat")
    time = scale(trace, "time", "line.dat")
    vout = column(trace, "v(vout)", "line.dat")
    rise, fall = line_deviation(time, trace["v(vin)"], vout, edges)
    return [("line_mv", max(rise, fall) * 1e3), ("line_rise_mv", rise * 1e3), ("line_fall_mv", fall * 1e3)]


FULL_LOAD = 4e-3
NO_LOAD = 1e-6


def booster_toggles(time, vin, switch, load):
    """Rise and fall times of each boost_off pulse, checked to include one at no load and one at 4 mA."""
    level = switch - vin / 2
    pulses = []
    for rise in crossings(time, level, 0.0, +1):
        pulses.append((rise, first_crossing(time, level, 0.0, -1, rise, "boost_off")))
    if not pulses:
        raise MeasureError("modes.dat: boost_off never rises above vin/2")
    loads = [float(np.interp(rise, time, load)) for rise, _ in pulses]
    if not any(abs(current) <= NO_LOAD for current in loads):
        raise MeasureError("modes.dat: boost_off is never raised at no load")
    if not any(current >= FULL_LOAD * (1 - 1e-3) for current in loads):
        raise MeasureError("modes.dat: boost_off is never raised at 4 mA")
    return pulses


def toggle_deviation(time, vout, pulses):
    """Largest move of vout from its level before each boost_off pulse, over the pulse and as long again after it."""
    worst = 0.0
    for rise, fall in pulses:
        if rise - SETTLED < time[0]:
            raise MeasureError(f"modes.dat: boost_off rises at {rise:.4g} s, with no settled microsecond before")
        end = min(fall + (fall - rise), time[-1])
        level = time_mean(time, vout, rise - SETTLED, rise)
        worst = max(worst, highest(time, vout, rise, end) - level, level - lowest(time, vout, rise, end))
    return worst


def modes(folder):
    trace = checked_trace(folder, "modes.dat")
    time = scale(trace, "time", "modes.dat")
    vout = column(trace, "v(vout)", "modes.dat")
    load = column(trace, "iload", "modes.dat")
    switch = column(trace, "v(boost_off)", "modes.dat")
    if abs(load[0]) > NO_LOAD or load.max() < FULL_LOAD * (1 - 1e-3):
        raise MeasureError(
            f"modes.dat: load runs from {load[0]:.3g} to at most {load.max():.3g} A, not from 0 to 4 mA"
        )
    pulses = booster_toggles(time, trace["v(vin)"], switch, load)
    return [
        ("mode_mv", np.abs(vout - VOUT_NOMINAL).max() * 1e3),
        ("toggle_mv", toggle_deviation(time, vout, pulses) * 1e3),
    ]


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
    """Windows by name, the step, the observe switch's net and the tester's reading (two window names)."""
    only_keys(facts, {"window", "step", "observe", "reading"}, "system.txt")
    windows = {}
    steps = []
    readings = []
    for name, fields in facts:
        if name == "observe":
            continue
        if name == "reading":
            if len(fields) != 2:
                raise MeasureError("system.txt: 'reading' needs 2 fields")
            readings.append(tuple(fields))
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
        if name == "step":
            steps.append((start, end))
        elif fields[2] in windows:
            raise MeasureError(f"system.txt: window '{fields[2]}' named twice")
        else:
            windows[fields[2]] = (start, end)
    if not windows:
        raise MeasureError("system.txt: no window line")
    if len(steps) != 1:
        raise MeasureError("system.txt: needs exactly one step line")
    if len(readings) != 1:
        raise MeasureError("system.txt: needs exactly one reading line")
    for window in readings[0]:
        if window not in windows:
            raise MeasureError(f"system.txt: the reading names no window '{window}'")
    return windows, steps[0], named_net(facts, "observe", "system.txt"), readings[0]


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


def supply_reading(time, supply, low, high):
    """The tester's sink reading: the supply current's mean over window high less its mean over window low."""
    reading = time_mean(time, supply, *high) - time_mean(time, supply, *low)
    if not reading > 0:
        raise MeasureError(f"system.dat: the supply current does not rise from the reading's first window "
                           f"to its second ({reading * 1e3:.3g} mA)")
    return reading


def system(folder):
    named, step, switch_name, (low, high) = system_facts(read_facts(folder / "system.txt"))
    windows = sorted(named.values())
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
    reading = supply_reading(time, supply, named[low], named[high])
    return [("vout_error_mv", worst * 1e3), ("undershoot_mv", undershoot * 1e3), ("sink_reading_ma", reading * 1e3)]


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
    "bias_loop": bias_loop,
    "dropout": dropout,
    "loadstep": loadstep,
    "psrr": psrr,
    "line": line,
    "modes": modes,
    "startup": startup,
    "testsink": testsink,
    "observe": observe,
    "system": system,
    "ladder_ac": ladder_ac,
    "smallstep": smallstep,
    "offset": offset,
    "open_bias": open_bias,
    "overload": overload,
    "short": short,
}


def run(name, folder):
    figures = BENCHES[name](folder)
    for key, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{key} is not finite")
    return figures
