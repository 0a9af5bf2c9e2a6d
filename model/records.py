"""Records on the Verilog-A model, too long for the sign-off: the load step against its edge
time and size, and the output under the inductive link's supply ripple.

Every figure here is a model figure, from the parameters that the sign-off's model bench
fitted at each corner (its parameters.txt), and the ripple runs use them at supplies other
than the corner's own. The model carries Cc2's path from the supply and the booster's,
but leaves out the amplifier's other supply paths (its bias gates follow vin through the
bias block), so its ripple figures are estimates of the transistors' psrr bench, not
predictions of it.
"""
import argparse
import math
import pathlib
import subprocess
import sys

import numpy as np

from measure.data import MeasureError, read_wrdata

from .__main__ import compile_model
from .blocks import SimulationError

CORNERS = {"tt": 1.8, "ss_cold": 1.5, "ff_hot": 1.95}
EDGES_US = [0.1, 0.2, 0.5, 1, 2, 5, 10]
STEPS_MA = [1, 2, 3, 4]
RIPPLE_HZ = [1e6, 13.56e6]
RIPPLE_SUPPLIES = [1.55, 1.9]
RIPPLE_LOADS = [10e-6, 4e-3]
RIPPLE_V = 0.1
VREF = 0.6


class RecordError(Exception):
    pass


def read_parameters(path):
    parameters = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise RecordError(f"{path}:{number}: expected a name and a value")
        try:
            parameters[fields[0]] = float(fields[1])
        except ValueError:
            raise RecordError(f"{path}:{number}: unreadable value")
    if not parameters:
        raise RecordError(f"{path}: no parameters")
    return parameters


# power-up steps of the model's transient operating point, tried in turn: on the same model card
# one step size can fail where another converges. 1 us failed at ss_cold, 1.55 V and 10 uA, where
# 300 ns ran; 300 ns failed at tt, 1.9 V and 10 uA, where 1 us ran, and 100 to 500 ns there ran on
# without end at 13.56 MHz, so the shorter step comes last.
POWER_STEPS = ("300n", "1u", "100n")


def deck(osdi, parameters, supply, load, stop, step, name, booster=True, power_step=POWER_STEPS[0]):
    card = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    return "\n".join([
        f"bidlo model record {name}", ".control", f"pre_osdi {osdi}", ".endc",
        f"vvin vin 0 {supply}", f"vref vref 0 dc {VREF}", f"iload vout 0 {load}",
        # boost_off rises after the power-up, as the pin would, and the model's operating point
        # is taken with the booster on
        "vboost boost_off 0 dc 0" if booster else "vboost boost_off 0 pwl 0 0 10u 0 10.1u 2",
        "nldo vin 0 vout vref boost_off ldo", f".model ldo ldo_model {card}",
        ".control", "set num_threads=1", f"optran 0 0 0 {power_step} 100u 0", f"tran {step} {stop} 0 {step}",
        "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.dat v(vin) v(vout)", ".endc", ".end", "",
    ])


def simulate(folder, name, make_deck):
    """Runs the deck that make_deck(power_step) gives, with the first power-up step of POWER_STEPS
    whose run succeeds, and returns its time and vout."""
    path = folder / f"{name}.sp"
    logs = []
    for power_step in POWER_STEPS:
        path.write_text(make_deck(power_step))
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        logs.append(f"* power-up step {power_step}\n" + done.stdout + done.stderr)
        (folder / f"{name}.log").write_text("\n".join(logs))
        if done.returncode == 0 and "error" not in (done.stdout + done.stderr).lower():
            break
    else:
        raise RecordError(f"{name}: ngspice failed with every power-up step of {', '.join(POWER_STEPS)} "
                          f"(see {folder / name}.log)")
    try:
        trace = read_wrdata(folder / f"{name}.dat")
    except MeasureError as error:
        raise RecordError(f"{name}: {error}")
    return trace["time"], trace["v(vout)"]


def undershoot(folder, osdi, parameters, vdd, edge, step_size, name):
    start = 20e-6
    load = f"pwl 0 10u {start} 10u {start + edge} {step_size} {start + edge + 20e-6} {step_size}"
    time, vout = simulate(folder, name, lambda power: deck(osdi, parameters, vdd, load, start + edge + 20e-6, "5n",
                                                          name, power_step=power))
    return step_undershoot(time, vout, start) * 1e3


def step_undershoot(time, vout, start):
    """Fall of vout below its level just before start, in volts."""
    if not time[0] < start - 0.1e-6 or start >= time[-1]:
        raise RecordError(f"step at {start:g} s lies outside the run")
    before = np.interp(start - 0.1e-6, time, vout)
    return max(before - vout[time >= start].min(), 0.0)


def ripple(folder, osdi, parameters, supply, frequency, load, booster, name):
    cycles = 40
    stop = 30e-6 + cycles / frequency
    source = f"dc {supply} sin({supply} {RIPPLE_V / 2} {frequency:g} 30u)"
    time, vout = simulate(folder, name, lambda power: deck(osdi, parameters, source, f"dc {load}", stop,
                                                          f"{1 / frequency / 40:.4g}", name, booster, power))
    return peak_to_peak(time, vout, stop - 20 / frequency) * 1e3


def peak_to_peak(time, vout, start):
    window = time >= start
    if window.sum() < 40 or start <= time[0]:
        raise RecordError(f"too few samples after {start:g} s")
    return float(np.ptp(vout[window]))


def rejection(output_mv):
    """Supply ripple over output ripple, in dB."""
    return 20 * math.log10(RIPPLE_V * 1e3 / output_mv) if output_mv > 0 else float("inf")


def plot(edges, steps, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 2.8))
    for corner, values in edges.items():
        left.semilogx(EDGES_US, values, marker="o", label=corner)
    for corner, values in steps.items():
        right.plot(STEPS_MA, values, marker="o", label=corner)
    left.set(xlabel="edge time (us)", ylabel="undershoot (mV)", title="10 uA to 4 mA")
    right.set(xlabel="step from 10 uA (mA)", title="1 us edge")
    for axis in (left, right):
        axis.grid(True, which="both", alpha=0.3)
    left.legend(fontsize=8)
    figure.suptitle("Undershoot, Verilog-A model", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("fits", help="output folder of the sign-off's model bench at tt, ss_cold and ff_hot")
    parser.add_argument("out")
    arguments = parser.parse_args(argv)
    out = pathlib.Path(arguments.out).resolve()
    work = out / "runs"
    work.mkdir(parents=True, exist_ok=True)
    osdi = compile_model(work)

    edges, steps, rows = {}, {}, []
    for corner, vdd in CORNERS.items():
        parameters = read_parameters(pathlib.Path(arguments.fits) / "spec" / "model" / corner / "parameters.txt")
        edges[corner] = [undershoot(work, osdi, parameters, vdd, edge * 1e-6, 4e-3, f"{corner}_edge_{k}")
                         for k, edge in enumerate(EDGES_US)]
        steps[corner] = [undershoot(work, osdi, parameters, vdd, 1e-6, size * 1e-3, f"{corner}_step_{k}")
                         for k, size in enumerate(STEPS_MA)]
        for supply in RIPPLE_SUPPLIES:
            for frequency in RIPPLE_HZ:
                for load in RIPPLE_LOADS:
                    figures = []
                    for booster in (True, False):
                        name = f"{corner}_ripple_{supply}_{frequency:.4g}_{load:g}_{'on' if booster else 'off'}"
                        name = name.replace(".", "p")
                        figures.append(ripple(work, osdi, parameters, supply, frequency, load, booster, name))
                    rows.append((corner, supply, frequency, load, *figures))

    lines = ["Undershoot of a 10 uA to 4 mA step against its edge time, Verilog-A model (mV)", "",
             "| Edge (us) | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    lines += [f"| {edge:g} | " + " | ".join(f"{edges[c][k]:.1f}" for c in CORNERS) + " |" for k, edge in enumerate(EDGES_US)]
    lines += ["", "Undershoot of a step from 10 uA with a 1 us edge, Verilog-A model (mV)", "",
              "| Step to (mA) | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    lines += [f"| {size:g} | " + " | ".join(f"{steps[c][k]:.1f}" for c in CORNERS) + " |" for k, size in enumerate(STEPS_MA)]
    lines += ["", f"Output ripple under {RIPPLE_V * 1e3:g} mV peak to peak of supply ripple, Verilog-A model (mV peak to peak)",
              "The model leaves out the amplifier's bias paths from the supply, so these figures are optimistic at 1 MHz.", "",
              "| Corner | Supply (V) | Ripple (MHz) | Load (mA) | Output, booster on (mV) | Rejection (dB) "
              "| Output, booster off (mV) | Rejection (dB) |", "|---|---|---|---|---|---|---|---|"]
    for corner, supply, frequency, load, on, off in rows:
        cells = " | ".join(f"{value:.3f} | {rejection(value):.1f}" for value in (on, off))
        lines.append(f"| {corner} | {supply:g} | {frequency / 1e6:g} | {load * 1e3:g} | {cells} |")
    (out / "model_records.md").write_text("\n".join(lines) + "\n")
    plot(edges, steps, out / "model_undershoot.png")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RecordError, SimulationError, OSError) as failure:
        print(f"records: {failure}", file=sys.stderr)
        sys.exit(1)
