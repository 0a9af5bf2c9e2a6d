import math
import re
import subprocess

import numpy as np

from measure.data import MeasureError, read_wrdata

from . import netlist

FREQUENCY = 1e6
VOUT = 1.2

# gate drives of the core's sweep, as vsg in volts
VSG = [round(0.40 + 0.05 * k, 2) for k in range(17)]
OUTPUT_BIAS = [round(0.1 * k, 1) for k in range(15)]

# totals printed for each role
QUANTITIES = {
    "pass": ["gds"],
    "tail": ["id"],
    "pair_fb": ["id", "gm"],
    "pair_ref": ["id", "gm"],
    "ncascode_out": ["id", "gm", "gmbs", "gds"],
    "pcascode_out": ["id", "gm", "gmbs", "gds"],
    "sink_out": ["id", "gm"],
    "sink_mirror": ["id", "gm"],
    "source_out": ["id"],
    "booster": ["id", "gm", "gmbs", "gds"],
    "booster_source": ["id"],
}
CAPACITANCES = ["cgg", "cgso", "cgdo", "css", "capbs", "cdd", "capbd"]
CAP_ROLES = ["pair_ref", "ncascode_out", "ncascode_mirror", "pcascode_out", "pcascode_mirror",
             "sink_out", "sink_mirror", "source_out", "booster"]

VALUE = re.compile(r"^(\S+)\s*=\s*(\S+)\s*$")


class SimulationError(Exception):
    pass


def device_path(device, instance="xcore"):
    return f"@m.{instance}.{device.name}.m{device.model}"


def run(deck_path, log_path):
    """ngspice in batch mode; its errors and failed analyses raise."""
    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    log_path.write_text(text)
    failures = [line for line in text.splitlines()
                if re.search(r"(?i)^\s*error\b|simulation\(s\) aborted|timestep too small|no such vector|"
                             r"singular matrix|can't find model|unknown (model|subckt)|could not find", line)]
    if done.returncode != 0 or failures:
        first = failures[0] if failures else f"exit status {done.returncode}"
        raise SimulationError(f"{deck_path.name}: {first.strip()} (see {log_path})")
    return text


def values(text, prefix):
    """Lines 'prefix.point.name = value' of a run's output, as {point: {name: value}}."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if not match or not match[1].startswith(prefix + "."):
            continue
        _, point, name = match[1].split(".", 2)
        try:
            number = float(match[2])
        except ValueError:
            raise SimulationError(f"unreadable value in {line.strip()!r}")
        if not math.isfinite(number):
            raise SimulationError(f"{match[1]} is not finite")
        found.setdefault(point, {})[name] = number
    return found


def echo(key, expression):
    return [f"let v_tmp = {expression}", f'echo "{key} = $&v_tmp"']


# output capacitor

def capacitor_deck(include, core):
    """The output capacitor against its bias, and the core's MIM capacitors (Cc1, Cc2, Cps) at their drawn sizes."""
    lines = ["bidlo model: output capacitor, Cc and Cps", *include,
             "vbias top 0 dc 1.2 ac 1", "xcap top 0 ldo_output_cap"]
    sizes = [*netlist.compensation(core), netlist.booster_capacitor(core)[:2]]
    for k, (w, l) in enumerate(sizes):
        lines += [f"vmim{k} plate{k} 0 dc 0 ac 1", f"xmim{k} plate{k} 0 {netlist.MIM} w={w:g} l={l:g}"]
    lines += [".control", "set num_threads=1"]
    for k, bias in enumerate(OUTPUT_BIAS):
        lines += [f"alter vbias dc = {bias}", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
        lines += echo(f"cap.{k}.v", f"{bias}")
        lines += echo(f"cap.{k}.c", f"-imag(i(vbias)) / (2 * pi * {FREQUENCY:g})")
    for k in range(len(sizes)):
        lines += echo(f"mim.{k}.c", f"-imag(i(vmim{k})) / (2 * pi * {FREQUENCY:g})")
    return "\n".join(lines + [".endc", ".end", ""])


def capacitor_values(text):
    found = values(text, "cap")
    if len(found) != len(OUTPUT_BIAS) or any(set(point) != {"v", "c"} for point in found.values()):
        raise SimulationError("output capacitor: a bias point is missing")
    mims = values(text, "mim")
    if len(mims) != 3:
        raise SimulationError("Cc1, Cc2 and Cps: values missing")
    points = [found[str(k)] for k in range(len(OUTPUT_BIAS))]
    return {"v": np.array([p["v"] for p in points]), "c": np.array([p["c"] for p in points]),
            "mim": [mims[str(k)]["c"] for k in range(3)]}


# ladder

def ladder_deck(include, vref):
    lines = ["bidlo model: ladder and Cff", *include,
             f"vtop top 0 dc {VOUT} ac 0", f"vtap tap 0 dc {vref} ac 0", "xladder top tap 0 ldo_ladder",
             ".control", "set num_threads=1", "op"]
    lines += echo("ladder.dc.itop", "-i(vtop)") + echo("ladder.dc.itap", "-i(vtap)")
    lines += ["alter vtop ac = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    lines += echo("ladder.ac.cff", f"imag(i(vtap)) / (2 * pi * {FREQUENCY:g})")
    lines += ["alter vtop ac = 0", "alter vtap ac = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    lines += echo("ladder.ac.ctap", f"-imag(i(vtap)) / (2 * pi * {FREQUENCY:g})")
    return "\n".join(lines + [".endc", ".end", ""])


def ladder_values(text, vref):
    found = values(text, "ladder")
    try:
        itop, itap = found["dc"]["itop"], found["dc"]["itap"]
        cff, ctap = found["ac"]["cff"], found["ac"]["ctap"]
    except KeyError as missing:
        raise SimulationError(f"ladder: no value {missing}")
    ibottom = itop + itap
    if itop <= 0 or ibottom <= 0 or cff <= 0 or ctap <= cff:
        raise SimulationError(f"ladder: currents {itop:g} and {ibottom:g} A, Cff {cff:g} F, tap {ctap:g} F")
    return {"rtop": (VOUT - vref) / itop, "rbot": vref / ibottom, "cff": cff, "cfb": ctap - cff}


# core with its bias, the pass gate swept

def role_total(core, role, quantity):
    """A role's sum, as its first transistor times their number.

    Each look-up of a transistor's value costs ngspice about 10 ms, so equal units are
    not read one by one.
    """
    devices = core.roles[role]
    if len({(d.model, d.size) for d in devices}) != 1:
        raise netlist.NetlistError(f"{role}: transistors of unequal size")
    return f"{len(devices)} * {device_path(devices[0])}[{quantity}]"


def core_deck(include, core, vdd, vref):
    lines = [
        "bidlo model: core and bias, pass gate swept", *include,
        f"vvin vin 0 dc {vdd}", f"vref vref_int 0 dc {vref}", f"vfb fb 0 dc {vref} ac 0",
        f"vout vout 0 dc {VOUT} ac 0", f"vbleed bleed 0 dc {VOUT}", f"vgate gate 0 dc {vdd - VSG[0]} ac 0",
        f"vdrive drive 0 dc {vdd - VSG[0]} ac 0", "iibias vin ibias dc 1u", "virep irep_core irep dc 0",
        "xbias vin 0 ibias irep vtail vbp vbcp vbcn pref vbnf isink bleed 0 ldo_bias",
        "xcore vin 0 vout fb vref_int irep_core vtail vbp vbcp vbcn ibias pref vbnf 0 drive gate ldo_core",
        "xsink vin 0 vout isink 0 0 0 ldo_test_sink",
        ".control", "set num_threads=1",
    ]
    middle = len(VSG) // 2
    for k, vsg in enumerate(VSG):
        gate = round(vdd - vsg, 4)
        lines += [f"alter vgate dc = {gate}", f"alter vdrive dc = {gate}", "op"]
        lines += echo(f"core.{k}.vsg", f"{vsg}")
        lines += echo(f"core.{k}.ipass", "i(vout)")
        lines += echo(f"core.{k}.irep", "i(virep)")
        lines += echo(f"core.{k}.ibleed", "i(vbleed)")
        lines += echo(f"core.{k}.vbp", "v(vbp)")
        for role, quantities in QUANTITIES.items():
            for quantity in quantities:
                lines += echo(f"core.{k}.{role}_{quantity}", role_total(core, role, quantity))
        lines += echo(f"core.{k}.pass_vdsat", f"{device_path(core.roles['pass'][0])}[vdsat]")
        if k == middle:
            for role in CAP_ROLES:
                for quantity in CAPACITANCES:
                    lines += echo(f"caps.{role}.{quantity}", f"{device_path(core.roles[role][0])}[{quantity}]")
        for source, key in (("vgate", "cgate"), ("vdrive", "cdrive"), ("vfb", "cfb")):
            lines += [f"alter {source} ac = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
            lines += echo(f"core.{k}.{key}", f"-imag(i({source})) / (2 * pi * {FREQUENCY:g})")
            lines.append(f"alter {source} ac = 0")
        lines += ["alter vout ac = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
        lines += echo(f"core.{k}.cgd", f"imag(i(vgate)) / (2 * pi * {FREQUENCY:g})")
        lines += ["alter vout ac = 0", "alter vvin ac = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
        lines += echo(f"core.{k}.cgs", f"imag(i(vgate)) / (2 * pi * {FREQUENCY:g})")
        lines += ["alter vvin ac = 0"]

    # replica low-pass at the middle of the sweep, seen on vtail
    gate = round(vdd - VSG[middle], 4)
    lines += [f"alter vgate dc = {gate}", f"alter vdrive dc = {gate}", "op", "alter vgate ac = 1",
              "ac dec 20 1k 1g", "let v_mag = abs(v(vtail))", "set wr_singlescale", "set wr_vecnames",
              "wrdata replica.dat v_mag"]
    return "\n".join(lines + [".endc", ".end", ""])


# the terminal of each role that is the source in operation, whatever the extraction calls it
PHYSICAL_SOURCE = {
    "pair_ref": "tail", "ncascode_out": "cc1", "ncascode_mirror": None, "pcascode_out": "cc2",
    "pcascode_mirror": None, "sink_out": "vss", "sink_mirror": "vss", "source_out": "vin", "booster": "bst",
}


def side_capacitance(caps, device, net, source_net):
    """One transistor's capacitance on net.

    A channel terminal gets its junction and overlap, and the larger intrinsic share
    if it is the source in operation, the smaller one if it is the drain. Extraction
    draws drain and source of the fingers either way round, so the intrinsic shares
    are told apart by size and not by name.
    """
    total = 0.0
    if device.gate == net:
        total += abs(caps["cgg"]) + caps["cgso"] + caps["cgdo"]
    if net in device.channel:
        shares = sorted([abs(caps["css"]), abs(caps["cdd"])])
        junction = abs(caps["capbs"]) if device.source == net else abs(caps["capbd"])
        total += junction + max(caps["cgso"], caps["cgdo"]) + (shares[1] if net == source_net else shares[0])
    return total


def node_capacitance(core, role_caps, net, joined=()):
    """Capacitance on an amplifier net from its transistors and its extracted wires.

    MIM capacitors are left out, and so are wires to vout and to the nets in joined,
    which the top ties to this one.
    """
    total = 0.0
    for role, caps in role_caps.items():
        source = PHYSICAL_SOURCE[role]
        source_net = core.nets.get(source, source)
        total += sum(side_capacitance(caps, d, net, source_net) for d in core.roles[role])
    for a, b, value in core.wires:
        if net in (a, b) and a != b and not {a, b} & {"vout", *joined}:
            total += value
    return total


def core_values(text, core):
    points = values(text, "core")
    if len(points) != len(VSG):
        raise SimulationError(f"core: {len(points)} operating points of {len(VSG)}")
    names = ["vsg", "ipass", "irep", "ibleed", "vbp", "cgate", "cdrive", "cfb", "cgd", "cgs", "pass_vdsat"]
    names += [f"{role}_{q}" for role, quantities in QUANTITIES.items() for q in quantities]
    table = {}
    for name in names:
        try:
            table[name] = np.array([points[str(k)][name] for k in range(len(VSG))])
        except KeyError:
            raise SimulationError(f"core: no value {name} at every point")
    role_caps = values(text, "caps")
    if set(role_caps) != set(CAP_ROLES) or any(set(caps) != set(CAPACITANCES) for caps in role_caps.values()):
        raise SimulationError("core: transistor capacitances missing")
    for net in ("cc1", "cc2", "mirror", "bst"):
        table[f"c_{net}"] = node_capacitance(core, role_caps, core.nets[net])
    table["c_drive"] = node_capacitance(core, role_caps, "drive", joined=("gate",))
    return table


def magnitude_values(path):
    try:
        trace = read_wrdata(path)
    except MeasureError as error:
        raise SimulationError(str(error))
    names = list(trace)
    return trace[names[0]], trace[names[1]]


def soft_start_deck(include, vref, load):
    """The soft start's filter alone: vin and pref at ground hold its hand-over switch open."""
    lines = ["bidlo model: soft start", *include,
             f"vref top 0 dc {vref} ac 1", "xsoft 0 0 top out 0 armed ldo_soft_start", f"cload out 0 {load:.4g}",
             ".control", "set num_threads=1", "ac dec 20 1k 100meg", "let v_mag = abs(v(out))",
             "set wr_singlescale", "set wr_vecnames", "wrdata soft_start.dat v_mag", ".endc", ".end", ""]
    return "\n".join(lines)


def low_pass_deck(include, core, vdd):
    """The booster plate's low-pass alone: its resistors and MOS capacitors as the netlist draws them."""
    chain, capacitors, end = netlist.plate_low_pass(core, netlist.booster_capacitor(core)[2])
    rename = {"vin": "top", "vss": "0", end: "end"}

    def renamed(line):
        words = line.split()
        return " ".join([words[0], *(rename.get(word.lower(), word) for word in words[1:])])

    lines = ["bidlo model: booster plate low-pass", *include, f"vtop top 0 dc {vdd} ac 1",
             *(renamed(line) for line in chain), *(renamed(device.line) for device in capacitors),
             ".control", "set num_threads=1", "ac dec 20 100 100meg", "let v_mag = abs(v(end))",
             "set wr_singlescale", "set wr_vecnames", "wrdata low_pass.dat v_mag", ".endc", ".end", ""]
    return "\n".join(lines)
