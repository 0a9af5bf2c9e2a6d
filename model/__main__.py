import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

from measure.benches import loadstep
from measure.data import MeasureError

from . import blocks, netlist
from .fit import FitError, corner_frequency, error_pct
from .parameters import fit_parameters

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "ldo.va"
BENCH = ROOT / "benches" / "loadstep.sp"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise blocks.SimulationError(f"{name} is not set")
    return value


def inline(path, folder, seen=()):
    """A SPICE file with its own .include lines read in, and the logic's co-simulation linked into folder."""
    out = []
    for line in path.read_text().splitlines():
        match = re.match(r"(?i)\.include\s+(\S+)", line.strip())
        if match and not match[1].startswith("/"):
            other = ROOT / match[1]
            if other in seen:
                raise blocks.SimulationError(f"{path.name} includes {other.name} twice")
            out += inline(other, folder, (*seen, other))
            continue
        if "$ROOT" in line:
            # ngspice lowers the case of a sim_args path, so the file is reached through a link here
            target = re.search(r"\$ROOT/(\S+?)\"", line)
            if not target:
                raise blocks.SimulationError(f"{path.name}: unreadable $ROOT path")
            link = folder / pathlib.Path(target[1]).name.lower()
            link.unlink(missing_ok=True)
            link.symlink_to(ROOT / target[1])
            line = line.replace(f"$ROOT/{target[1]}", f"./{link.name}")
        out.append(line)
    return out


def transistor_deck(folder, header, cells):
    """The sign-off's own load step on the transistors, internal nets of the core left unsaved.

    Only the core's ports keep their names in every extraction, so the saved nets
    are those of the top and the bench.
    """
    lines = BENCH.read_text().splitlines()
    body = []
    for line in lines[1:]:
        if re.match(r"(?i)\.include\s+ip/ldo\.spice", line.strip()):
            body += inline(ROOT / "ip" / "ldo.spice", folder)
        elif re.match(r"(?i)(save|wrdata)\b", line.strip()):
            body.append(re.sub(r"\s+v\(xdut\.xanalog\.xcore\.\w+\)", "", line))
        else:
            body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {cells}", *body, ""])


def load_line():
    found = [line for line in BENCH.read_text().splitlines() if line.lower().startswith("iload ")]
    if len(found) != 1:
        raise blocks.SimulationError(f"{BENCH.name}: expected one iload line")
    return found[0]


def model_deck(osdi, parameters, vdd, vref):
    card = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return "\n".join([
        "bidlo model: load step, 10 uA to 4 mA and back with 1 us edges",
        ".control", f"pre_osdi {osdi}", ".endc",
        f"vvin vin 0 dc {vdd}", f"vref_drive vref_source 0 dc {vref}", "rref vref_source vref 10k",
        load_line(),
        "nldo vin 0 vout vref 0 ldo",
        f".model ldo ldo_model {card}",
        # 300 ns power-up steps: 1 us stalled on the parameters fitted to a faulty core, 100 ns at tt
        ".control", "set num_threads=1",
        "optran 0 0 0 300n 100u 0",
        "save v(vin) v(vout) @iload[current]",
        "tran 5n 62u 0 20n",
        "let iload = @iload[current]",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata loadstep.dat v(vin) v(vout) iload",
        ".endc", ".end", "",
    ])


def compile_model(folder):
    osdi = folder / "ldo.osdi"
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not osdi.is_file():
        raise blocks.SimulationError(f"openvaf failed on {SOURCE.name} (see {folder / 'openvaf.log'})")
    return osdi


def step(folder, name, text):
    place = folder / name
    place.mkdir(exist_ok=True)
    deck = place / f"{name}.sp"
    deck.write_text(text)
    return blocks.run(deck, place / f"{name}.log"), place


def main():
    start = time.monotonic()
    folder = pathlib.Path(environment("SIGNOFF_DIR")).resolve()
    header = pathlib.Path(environment("SIGNOFF_HEADER")).resolve()
    cells = pathlib.Path(environment("SIGNOFF_NETLIST")).resolve()
    vdd = float(environment("SIGNOFF_VDD"))
    vref = float(environment("SIGNOFF_VREF"))

    core = netlist.read_core(cells.read_text())
    include = [f".include {header}", f".include {cells}"]

    capacitor, _ = step(folder, "capacitor", blocks.capacitor_deck(include, core))
    ladder, _ = step(folder, "ladder", blocks.ladder_deck(include, vref))
    core_text, core_place = step(folder, "core", blocks.core_deck(include, core, vdd, vref))
    table = blocks.core_values(core_text, core)
    input_load = float(np.median(table["cfb"]))
    _, soft_place = step(folder, "soft_start", blocks.soft_start_deck(include, vref, input_load))

    frequency, magnitude = blocks.magnitude_values(core_place / "replica.dat")
    replica_corner = corner_frequency("replica low-pass", frequency, magnitude)
    frequency, magnitude = blocks.magnitude_values(soft_place / "soft_start.dat")
    soft_corner = corner_frequency("soft start", frequency, magnitude)
    _, low_pass_place = step(folder, "low_pass", blocks.low_pass_deck(include, core, vdd))
    frequency, magnitude = blocks.magnitude_values(low_pass_place / "low_pass.dat")
    low_pass_corner = corner_frequency("booster plate low-pass", frequency, magnitude)

    parameters, report = fit_parameters(
        core, table, blocks.capacitor_values(capacitor), blocks.ladder_values(ladder, vref),
        replica_corner, soft_corner, low_pass_corner, vdd)
    (folder / "parameters.txt").write_text("".join(f"{name} {value:.6g}\n" for name, value in parameters.items()))
    fitted = time.monotonic()

    osdi = compile_model(folder)
    (folder / "transistors").mkdir(exist_ok=True)
    step(folder, "transistors", transistor_deck(folder / "transistors", header, cells))
    step(folder, "model", model_deck(osdi, parameters, vdd, vref))
    try:
        measured = dict(loadstep(folder / "transistors"))
        modelled = dict(loadstep(folder / "model"))
    except MeasureError as error:
        raise blocks.SimulationError(str(error))

    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    print(f"undershoot_transistors_mv = {measured['undershoot_mv']:.6g}")
    print(f"undershoot_model_mv = {modelled['undershoot_mv']:.6g}")
    print(f"settle_transistors_us = {measured['settle_us']:.6g}")
    print(f"settle_model_us = {modelled['settle_us']:.6g}")
    print(f"fit_s = {fitted - start:.3g}")
    print(f"run_s = {time.monotonic() - start:.3g}")
    print(f"undershoot_error_pct = {error_pct(modelled['undershoot_mv'], measured['undershoot_mv']):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.SimulationError, netlist.NetlistError, FitError, OSError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
