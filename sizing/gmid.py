#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent

# polarity and swept lengths in um
DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.25, 0.5, 1, 2, 4, 8]),
    "nfet_01v8_lvt": ("n", [0.15, 0.25, 0.5, 1, 2, 4, 8]),
    "pfet_01v8": ("p", [0.15, 0.25, 0.5, 1, 2, 4, 8]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1, 2, 4, 8]),
}

# Values per um come from one 5 um finger. Much narrower fingers fall in other
# model bins and can differ.
WIDTH = 5.0
DIFFUSION = 0.29
VDS = 0.6
VGS_MAX = 1.2
VGS_STEP = 0.01

QUANTITIES = ["id", "gm", "gds"]

# Capacitances come from AC runs of one device a bias point, so that the
# overlap charge is counted, which the model's own cgg, cgs and cgd leave out.
FREQUENCY = 1e6
EXCITATIONS = {"g": "vgac", "d": "vdrain", "s": "vsource"}

COLUMNS = [
    "l_um", "vgs_v", "gm_id_per_v", "id_w_a_per_um", "gm_gds", "ft_hz",
    "cgg_f_per_um", "cgs_f_per_um", "cgd_f_per_um",
]

# replica branch as drawn in the core, with the nodes the deck drives
CORE = ROOT / "ip" / "ldo_core.spice"
REPLICA_NODES = {
    "xmp1": "vout gate vin vin",
    "xmr": "repd gate vin vin",
    "xmrc": "irep vref_int repd vin",
}
PASS_DRAIN = 1.2
REPLICA_VSG = (0.2, 1.2)
DRAIN_STEP = 0.01

# The drain sweep stops 0.1 V short of vin, so that every current stays positive
# for the log interpolation. The design's irep keeps 0.25 V or more below vin.
DRAIN_HEADROOM = 0.1

REPLICA_COLUMNS = [
    "vsg_v", "irep_v", "repd_v", "pass_unit_id_a", "pass_unit_gm_s", "pass_unit_gds_s",
    "replica_id_a", "replica_gm_s", "replica_gds_s", "cascode_gm_s", "cascode_gds_s", "cascode_gmbs_s",
]


class TableError(Exception):
    pass


def read_corners(limits):
    with open(limits, "rb") as handle:
        data = tomllib.load(handle)
    corners = data.get("corner")
    if not corners:
        raise TableError(f"{limits}: no [[corner]] entries")
    return corners


def model_header(corner, pdk_root):
    process = corner["process"]
    res = corner.get("res", "typical")
    cap = corner.get("cap", "typical")
    if res != cap:
        raise TableError(f"corner {corner['name']}: res {res} and cap {cap} differ")
    level = {"typical": "nom", "high": "high", "low": "low"}
    if res not in level:
        raise TableError(f"corner {corner['name']}: unknown res/cap setting {res}")

    # same files as the kit's combined library, with the res/cap corner swapped in
    combined = pathlib.Path(pdk_root) / "sky130A/libs.tech/combined"
    continuous = combined / "continuous"
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {continuous}/parameters_fet_{process}.spice",
        f".include {continuous}/parameters_res_{level[res]}.spice",
        f".include {continuous}/parameters_cap_{level[cap]}.spice",
    ]
    for part in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]:
        lines.append(f".include {continuous}/models_{part}.spice")
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/res_{res}__cap_{cap}.spice",
        f".include {combined}/rescap/res_{res}__cap_{cap}__lin.spice",
    ]
    for line in lines:
        path = line.split()[-1]
        if line.startswith(".include") and not pathlib.Path(path).is_file():
            raise TableError(f"model file missing: {path}")
    return lines


def probe(index, device, quantity):
    return f"@m.x{index}.msky130_fd_pr__{device}[{quantity}]"


def gate_voltages():
    return [k * VGS_STEP for k in range(round(VGS_MAX / VGS_STEP) + 1)]


def junctions():
    area = WIDTH * DIFFUSION
    perimeter = 2 * (WIDTH + DIFFUSION)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def sweep_deck(device, corner, pdk_root):
    polarity, lengths = DEVICES[device]
    sign = 1 if polarity == "n" else -1

    lines = [f"* gm/ID sweep of {device} at {corner['name']}"]
    lines += model_header(corner, pdk_root)
    lines += [
        f".temp {corner['temp']}",
        "vgate g 0 0",
        f"vdrain d 0 {sign * VDS}",
    ]
    for index, length in enumerate(lengths):
        lines.append(f"x{index} d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} {junctions()}")
    probes = [probe(i, device, q) for i in range(len(lengths)) for q in QUANTITIES]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(probes),
        f"dc vgate 0 {sign * VGS_MAX} {sign * VGS_STEP}",
        "wrdata sweep.dat " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bank_deck(device, corner, pdk_root):
    polarity, lengths = DEVICES[device]
    sign = 1 if polarity == "n" else -1
    voltages = gate_voltages()

    lines = [f"* gate capacitance bank of {device} at {corner['name']}"]
    lines += model_header(corner, pdk_root)
    lines += [
        f".temp {corner['temp']}",
        "vgac gac 0 dc 0 ac 0",
        f"vdrain d 0 dc {sign * VDS} ac 0",
        "vsource s 0 dc 0 ac 0",
    ]
    for index, length in enumerate(lengths):
        for step, vgs in enumerate(voltages):
            name = f"{index}_{step}"
            lines.append(f"vg{name} g{name} gac dc {sign * vgs:.4f}")
            lines.append(
                f"x{name} d g{name} s 0 sky130_fd_pr__{device} w={WIDTH} l={length} {junctions()}"
            )
    lines += ["*", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for excitation, source in EXCITATIONS.items():
        lines += [f"alter {source} acmag = 1", f"ac lin 1 {FREQUENCY} {FREQUENCY}"]
        for index in range(len(lengths)):
            currents = " ".join(f"i(vg{index}_{step})" for step in range(len(voltages)))
            lines.append(f"wrdata bank_{excitation}{index}.dat {currents}")
        lines.append(f"alter {source} acmag = 0")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def core_instances(path=CORE):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such netlist")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] in REPLICA_NODES:
            found[words[0]] = words
    lines = []
    for name, nodes in REPLICA_NODES.items():
        words = found.get(name)
        if words is None:
            raise TableError(f"{path}: no {name}")
        if " ".join(words[1:5]) != nodes:
            raise TableError(f"{path}: {name} is on {' '.join(words[1:5])}, the replica sweep drives {nodes}")
        lines.append(" ".join(words))
    return lines


def replica_probes(lines):
    models = {line.split()[0]: line.split()[5] for line in lines}
    quantities = [("xmp1", "id"), ("xmp1", "gm"), ("xmp1", "gds"), ("xmr", "id"), ("xmr", "gm"), ("xmr", "gds"),
                  ("xmrc", "gm"), ("xmrc", "gds"), ("xmrc", "gmbs")]
    return [f"@m.{name}.m{models[name]}[{quantity}]" for name, quantity in quantities]


def replica_deck(corner, pdk_root, instances):
    vdd = corner.get("vdd")
    vref = corner.get("params", {}).get("vref")
    if vdd is None or vref is None:
        raise TableError(f"corner {corner['name']}: no vdd or vref")
    probes = ["v(gate)", "v(irep)", "v(repd)"] + replica_probes(instances)
    top = round(vdd - DRAIN_HEADROOM, 2)

    lines = [f"* replica branch sweep at {corner['name']}"]
    lines += model_header(corner, pdk_root)
    lines += [
        f".temp {corner['temp']}",
        f"vsupply vin 0 {vdd}",
        "vgate vin gate 0",
        f"vpass vout 0 {PASS_DRAIN}",
        f"vcascode vref_int 0 {vref}",
        "vdrain irep 0 0",
    ]
    lines += instances
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(probes),
        f"dc vdrain 0 {top} {DRAIN_STEP} vgate {REPLICA_VSG[0]} {REPLICA_VSG[1]} {VGS_STEP}",
        "wrdata replica.dat " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def replica_rows(sweep, vdd, probes):
    names = ["v(gate)", "v(irep)", "v(repd)"] + probes
    missing = [name for name in names if name not in sweep]
    if missing:
        raise TableError(f"replica sweep lacks {', '.join(missing)}")
    rows = []
    for k, gate in enumerate(sweep["v(gate)"]):
        rows.append([round(vdd - gate, 4), round(sweep["v(irep)"][k], 4), sweep["v(repd)"][k]]
                    + [abs(sweep[name][k]) for name in probes])
    return rows


def read_columns(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not names or not rows or any(len(row) != len(names) for row in rows):
        raise TableError(f"{path}: empty or ragged simulator output")
    try:
        values = [[float(x) for x in row] for row in rows]
    except ValueError:
        raise TableError(f"{path}: unreadable number")
    return names, values


def read_sweep(path):
    names, values = read_columns(path)
    return dict(zip(names, zip(*values)))


def read_bank(path, count):
    # one row: frequency, then real and imaginary parts of each gate current
    _, values = read_columns(path)
    if len(values) != 1 or len(values[0]) != 1 + 2 * count:
        raise TableError(f"{path}: expected one row of {count} complex currents")
    omega = 2 * math.pi * values[0][0]
    return [value / omega for value in values[0][2::2]]


def table_rows(device, sweep, bank):
    _, lengths = DEVICES[device]
    rows = []
    for index, length in enumerate(lengths):
        values = {q: sweep[probe(index, device, q)] for q in QUANTITIES}
        # the gate source's current is minus the gate's, so dQg/dVg = -imag/omega
        cgg = [-c for c in bank["g"][index]]
        cgd = bank["d"][index]
        cgs = bank["s"][index]
        if len(values["id"]) != len(cgg):
            raise TableError(f"{device}: sweep and capacitance bank differ in length")
        for k, vgate in enumerate(sweep["v-sweep"]):
            current = abs(values["id"][k])
            gm = abs(values["gm"][k])
            gds = abs(values["gds"][k])
            if current <= 0 or gds <= 0 or cgg[k] <= 0:
                continue
            rows.append([
                length, abs(vgate), gm / current, current / WIDTH, gm / gds,
                gm / (2 * math.pi * cgg[k]), cgg[k] / WIDTH, cgs[k] / WIDTH, cgd[k] / WIDTH,
            ])
    return rows


def simulate(run, deck, name):
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck], cwd=run, capture_output=True, text=True,
        )
    except FileNotFoundError:
        raise TableError("ngspice not found")
    log = run / (pathlib.Path(deck).stem + ".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise TableError(f"{name}: ngspice failed, see {log}")


def build(device, corner, out, pdk_root):
    name = f"{device}_{corner['name']}"
    run = out / "runs" / name
    run.mkdir(parents=True, exist_ok=True)
    for old in run.glob("*.dat"):
        old.unlink()
    (run / "sweep.sp").write_text(sweep_deck(device, corner, pdk_root))
    (run / "bank.sp").write_text(bank_deck(device, corner, pdk_root))
    simulate(run, "sweep.sp", name)
    simulate(run, "bank.sp", name)

    _, lengths = DEVICES[device]
    count = len(gate_voltages())
    bank = {
        excitation: [read_bank(run / f"bank_{excitation}{i}.dat", count) for i in range(len(lengths))]
        for excitation in EXCITATIONS
    }
    rows = table_rows(device, read_sweep(run / "sweep.dat"), bank)
    return write_table(out / f"gmid_{name}.csv", COLUMNS, rows)


def write_table(target, columns, rows):
    with open(target, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])
    return target


def build_replica(corner, out, pdk_root):
    name = f"replica_{corner['name']}"
    run = out / "runs" / name
    run.mkdir(parents=True, exist_ok=True)
    for old in run.glob("*.dat"):
        old.unlink()
    instances = core_instances()
    (run / "replica.sp").write_text(replica_deck(corner, pdk_root, instances))
    simulate(run, "replica.sp", name)
    rows = replica_rows(read_sweep(run / "replica.dat"), corner["vdd"], replica_probes(instances))
    return write_table(out / f"{name}.csv", REPLICA_COLUMNS, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="gm/ID tables of the SKY130 core devices and the replica branch at the corners of the limits file"
    )
    parser.add_argument("--out", default="build/sizing", type=pathlib.Path)
    parser.add_argument("--limits", default=ROOT / "signoff/bidlo.limits.toml")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        corners = read_corners(args.limits)
        jobs = [(device, corner) for corner in corners for device in DEVICES]
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(build, d, c, args.out, pdk_root) for d, c in jobs]
            futures += [pool.submit(build_replica, c, args.out, pdk_root) for c in corners]
            for future in futures:
                print(future.result())
    except TableError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
