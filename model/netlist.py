import re
from dataclasses import dataclass, field

CORE = "ldo_core"
PORTS = ["vin", "vss", "vout", "fb", "vref_int", "irep", "vtail", "vbp", "vbcp", "vbcn", "ibias", "pref", "vbnf",
         "boost_off", "drive", "gate"]
MIM = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR = "sky130_fd_pr__res_"


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    size: tuple = ()
    line: str = ""

    @property
    def channel(self):
        return {self.drain, self.source}


@dataclass
class Core:
    ports: list
    devices: list = field(default_factory=list)
    mims: list = field(default_factory=list)        # (name, net, net, w, l)
    resistors: list = field(default_factory=list)   # (name, nets, line)
    wires: list = field(default_factory=list)       # (net, net, farad)
    roles: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.lower())
    if not match:
        raise NetlistError(f"unreadable number {text!r}")
    return float(match[1]) * scale.get(match[2], 1.0)


def subcircuit(text, name=CORE):
    """The lines of the first definition of a subcircuit, continuations joined."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise NetlistError(f"no subcircuit {name}")
    return match[1].split(), [line.strip() for line in match[2].splitlines()]


def read_core(text):
    ports, lines = subcircuit(text)
    if [port.lower() for port in ports] != PORTS:
        raise NetlistError(f"{CORE} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    core = Core(ports=ports)
    for line in lines:
        if not line or line[0] in "*.":
            continue
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x" and len(words) >= 6 and "fet" in words[5]:
            sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            size = tuple(number(sizes[key]) for key in ("w", "l", "nf") if key in sizes)
            nets = [w.lower() for w in words[1:5]]
            core.devices.append(Device(words[0].lower(), *nets, words[5].lower(), size, line))
        elif kind == "x" and len(words) >= 4 and words[3].lower() == MIM:
            sizes = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            if "w" not in sizes or "l" not in sizes:
                raise NetlistError(f"{words[0]}: no w or l")
            core.mims.append((words[0].lower(), words[1].lower(), words[2].lower(),
                              number(sizes["w"]), number(sizes["l"])))
        elif kind == "x" and any(word.lower().startswith(RESISTOR) for word in words[1:]):
            model = next(k for k, word in enumerate(words) if word.lower().startswith(RESISTOR))
            core.resistors.append((words[0].lower(), [w.lower() for w in words[1:model]], line))
        elif kind == "c" and len(words) >= 4:
            core.wires.append((words[1].lower(), words[2].lower(), number(words[3])))
        elif kind in "xmrcl":
            raise NetlistError(f"unexpected element in {CORE}: {line}")
    if not core.devices:
        raise NetlistError(f"{CORE} has no transistors")
    find_roles(core)
    return core


def only(devices, what):
    if not devices:
        raise NetlistError(f"no {what} in {CORE}")
    return devices


def other_net(devices, known, what):
    """The one net that every device of a group has on its channel besides the known one."""
    nets = {net for device in devices for net in device.channel} - {known}
    if len(nets) != 1:
        raise NetlistError(f"{what}: channel nets {sorted(nets)} besides {known}")
    return nets.pop()


def find_roles(core):
    """Roles by the ports that each transistor touches, so that an extraction's own net names never matter."""
    live = [d for d in core.devices if len({d.drain, d.gate, d.source}) > 1]
    gate_on = lambda net: [d for d in live if d.gate == net]
    on_vout = {net for _, a, b, _, _ in core.mims if "vout" in (a, b) for net in (a, b)} - {"vout"}
    on_other = {net for _, a, b, _, _ in core.mims if "vout" not in (a, b) for net in (a, b)}
    beside = lambda device, known: (device.channel - {known} or {known}).pop()

    # the output cascodes carry Cc1 and Cc2 on their sources, the booster's cascode Cps
    ncascodes = [d for d in gate_on("vbcn") if "drive" in d.channel]
    roles = {
        "pass": [d for d in gate_on("gate") if d.channel == {"vin", "vout"}],
        "replica": [d for d in gate_on("gate") if "vin" in d.channel and "vout" not in d.channel],
        "tail": [d for d in gate_on("vtail") if "vin" in d.channel],
        "pair_fb": gate_on("fb"),
        "pair_ref": [d for d in gate_on("vref_int") if "irep" not in d.channel],
        "pcascode_out": [d for d in gate_on("vbcp") if "drive" in d.channel],
        "ncascode_out": [d for d in ncascodes if beside(d, "drive") in on_vout],
        "booster": [d for d in ncascodes if beside(d, "drive") in on_other],
    }
    for name, devices in roles.items():
        only(devices, name)

    nets = {
        "cc1": other_net(roles["ncascode_out"], "drive", "NMOS output cascode"),
        "cc2": other_net(roles["pcascode_out"], "drive", "PMOS output cascode"),
        "bst": other_net(roles["booster"], "drive", "booster cascode"),
    }

    # the mirror node is the one net that cascodes of both kinds share away from drive
    nside = [d for d in gate_on("vbcn") if "drive" not in d.channel]
    pside = [d for d in gate_on("vbcp") if "drive" not in d.channel]
    shared = {net for d in nside for net in d.channel} & {net for d in pside for net in d.channel}
    if len(shared) != 1:
        raise NetlistError(f"the mirror-side cascodes share {sorted(shared)}, not one net")
    nets["mirror"] = shared.pop()
    nets["tail"] = other_net(roles["tail"], "vin", "tail")

    # the fold takes the pair's fb side, the booster's twin does not
    fold = {net for d in roles["pair_fb"] for net in d.channel} - {nets["tail"]}
    roles["ncascode_mirror"] = [d for d in nside if nets["mirror"] in d.channel and d.channel & fold]
    roles["pcascode_mirror"] = [d for d in pside if nets["mirror"] in d.channel]
    roles["sink_out"] = [d for d in gate_on(nets["mirror"]) if nets["cc1"] in d.channel]
    roles["sink_mirror"] = [d for d in gate_on(nets["mirror"]) if nets["cc1"] not in d.channel]
    roles["source_out"] = [d for d in gate_on("vbp") if nets["cc2"] in d.channel]
    roles["booster_source"] = [d for d in pside if nets["cc2"] in d.channel]
    for name in ("ncascode_mirror", "pcascode_mirror", "sink_out", "sink_mirror", "source_out", "booster_source"):
        only(roles[name], name)
    core.roles, core.nets = roles, nets


def compensation(core):
    """Sizes (w, l in um) of Cc1 and Cc2, in that order, of the two MIM capacitors on vout:
    Cc1 is the one from the nmos output cascode's source, Cc2 the other, which the model
    places on the pmos output cascode's source wherever the netlist draws it."""
    found = [(a if b == "vout" else b, (w, l)) for _, a, b, w, l in core.mims if "vout" in (a, b) and {a, b} != {"vout"}]
    if len(found) != 2:
        raise NetlistError(f"{CORE} has {len(found)} MIM capacitors on vout, expected Cc1 and Cc2")
    on_cc1 = [size for net, size in found if net == core.nets["cc1"]]
    if len(on_cc1) != 1:
        raise NetlistError(f"{CORE}: {len(on_cc1)} of the MIM capacitors on vout reach the nmos cascode's "
                           f"source {core.nets['cc1']}, expected Cc1 alone")
    return [on_cc1[0], next(size for net, size in found if net != core.nets["cc1"])]


def booster_capacitor(core):
    """Size (w, l in um) of Cps, the MIM capacitor on the booster cascode's source, and its plate net."""
    bst = core.nets["bst"]
    found = [(w, l, b if a == bst else a) for _, a, b, w, l in core.mims if bst in (a, b) and a != b]
    if len(found) != 1:
        raise NetlistError(f"{CORE} has {len(found)} MIM capacitors on the booster's node, expected Cps")
    return found[0]


def plate_low_pass(core, plate):
    """The resistor lines from vin to the low-passed copy of vin, and the MOS capacitors on its end.

    The low-passed net is the one that a switch joins to the plate: a pfet whose channel
    holds the plate and a net other than vin.
    """
    switches = [d for d in core.devices if plate in d.channel and "vin" not in d.channel]
    ends = {net for d in switches for net in d.channel} - {plate}
    if len(ends) != 1:
        raise NetlistError(f"the plate of Cps reaches {sorted(ends)} besides vin, not one low-passed net")
    end = ends.pop()
    chain, net, used = [], "vin", set()
    while net != end:
        step = [r for r in core.resistors if net in r[1][:2] and r[0] not in used]
        if len(step) != 1:
            raise NetlistError(f"the low-pass from vin to {end} branches or breaks at {net}")
        name, nets, line = step[0]
        used.add(name)
        chain.append(line)
        net = nets[1] if nets[0] == net else nets[0]
    # the extraction may split the capacitor into its fingers
    capacitors = [d for d in core.devices if d.gate == end and d.channel | {d.body} == {"vss"}]
    if not capacitors:
        raise NetlistError(f"no MOS capacitor on {end}")
    return chain, capacitors, end


def wire_capacitance(core, net, exclude=("vout",)):
    """Extracted capacitance from net to every other net but those excluded."""
    total = 0.0
    for a, b, value in core.wires:
        if net in (a, b) and a != b and not {a, b} & set(exclude) - {net}:
            total += value
    return total


def coupling(core, net, other):
    return sum(value for a, b, value in core.wires if {a, b} == {net, other})
