#!/usr/bin/env python3
import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import tables  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# design values, the same as in ip/
BETA = 0.5
VOUT = 1.2
LOADS = (0.0, 10e-6, 1e-3, 4e-3)
OUTPUT_CAPS = (100e-12, 110e-12)

PASS_W, PASS_L, PASS_FINGER = 640.0, 0.18, 8.0
REPLICA_W = 0.8
PAIR_W, PAIR_L = 200.0, 0.5
TAIL_W, TAIL_L = 16.0, 3.0
SINK_W, SINK_L = 24.0, 6.0
NCASCODE_W, NCASCODE_L = 10.0, 1.5
PCASCODE_W, PCASCODE_L = 10.0, 1.25
SOURCE_W, SOURCE_L = 40.0, 5.0
CC_SIDE = 28.0
CFF_SIDE = 12.0
UNIT_W, UNIT_L, UNITS_A_HALF = 3.2, 60.5, 8
CLAMP_W, CLAMP_L = 0.35, 102.0

# bias law of ldo_bias: the sum diode carries FLOOR plus the replica current,
# the tail twice that, each pmos source the sum plus twice SOURCE_FLOOR
FLOOR = 0.25e-6
SOURCE_FLOOR = 0.5e-6
TAIL_GAIN = 2.0

# The 0.8 um replica finger carries more current a micron than the 8 um pass
# fingers (narrow-width effect); DC sweeps at tt give 1.36 at 4 mA.
NARROW = 1.36

# parasitics that the tables do not hold
GATE_WIRE = 50e-15
FB_WIRE = 20e-15
JUNCTION = 1.0e-15            # F/um2, drain bottom plate
POLY_CAP = 0.106e-15          # F/um2, poly resistor to substrate
EDGE_TIME = 0.1e-6            # tail current's share of the gate charge in the undershoot
RAMP_TIME = 10e-6

CORNERS = {
    "tt": dict(vin=1.8, res=2000.0, clamp_res=319.0, mim=2.0e-15, mim_dw=0.15, poly=1.0),
    "ss_cold": dict(vin=1.5, res=2300.0, clamp_res=364.0, mim=2.23e-15, mim_dw=0.245, poly=1.19),
    "ff_hot": dict(vin=1.95, res=1700.0, clamp_res=274.0, mim=1.78e-15, mim_dw=0.055, poly=0.81),
}

# instance, parameter and value that ip/ must carry
NETLIST = [
    ("ldo_core", "xmp1", "w", PASS_W / 8), ("ldo_core", "xmp1", "l", PASS_L),
    ("ldo_core", "xmp1", "nf", PASS_W / 8 / PASS_FINGER),
    ("ldo_core", "xmr", "w", REPLICA_W), ("ldo_core", "xmr", "l", PASS_L),
    ("ldo_core", "xm1a", "w", PAIR_W), ("ldo_core", "xm1a", "l", PAIR_L),
    ("ldo_core", "xm0a", "w", TAIL_W / 4), ("ldo_core", "xm0a", "l", TAIL_L),
    ("ldo_core", "xm2a1", "w", SINK_W / 4), ("ldo_core", "xm2a1", "l", SINK_L),
    ("ldo_core", "xm3b", "w", NCASCODE_W), ("ldo_core", "xm3b", "l", NCASCODE_L),
    ("ldo_core", "xm4b", "w", PCASCODE_W), ("ldo_core", "xm4b", "l", PCASCODE_L),
    ("ldo_core", "xm5b1", "w", SOURCE_W / 2), ("ldo_core", "xm5b1", "l", SOURCE_L),
    ("ldo_core", "xcc1", "w", CC_SIDE), ("ldo_core", "xcc2", "w", CC_SIDE),
    ("ldo_ladder", "xcff", "w", CFF_SIDE),
    ("ldo_ladder", "xrt1", "w", UNIT_W), ("ldo_ladder", "xrt1", "l", UNIT_L),
    ("ldo_ladder", "xrb8", "w", UNIT_W), ("ldo_ladder", "xrb8", "l", UNIT_L),
    ("ldo_bias", "xr1", "w", CLAMP_W), ("ldo_bias", "xr1", "l", CLAMP_L),
]


def netlist_values(cell):
    text = (ROOT / "ip" / f"{cell}.spice").read_text()
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            values[words[0]] = {k: float(v) for k, v in re.findall(r"(\w+)=([-+.\deE]+)", line)}
    return values


def check_netlist():
    cells = {}
    wrong = []
    for cell, instance, key, value in NETLIST:
        cells.setdefault(cell, netlist_values(cell))
        found = cells[cell].get(instance, {}).get(key)
        if found is None or not math.isclose(found, value, rel_tol=1e-6):
            wrong.append(f"{cell} {instance} {key} = {found}, loop.py has {value:g}")
    return wrong


def mim(side, corner):
    c = CORNERS[corner]
    return c["mim"] * (side + c["mim_dw"]) ** 2


def ladder(corner):
    c = CORNERS[corner]
    weff = UNIT_W - 0.056
    unit = c["res"] * (UNIT_L - 0.0592) / weff + 2 * 188.2 / (weff + 1.41)
    poly = UNITS_A_HALF * POLY_CAP * c["poly"] * weff * (UNIT_L + 2.08)
    return UNITS_A_HALF * unit, poly


def operating(device, corner, length, current, width):
    """Small-signal values of a device at a drain current, from the gm/ID tables.

    A short pfet's table stops at moderate inversion (its weak-inversion branch
    is cut where leakage folds gm/ID back), so below that the curve is carried
    on at its last gm/ID, as in weak inversion. A long device driven past the
    top of its sweep (pfet_01v8 at ss_cold) takes the next shorter length.
    """
    table = tables.load(f"sky130_fd_pr__{device}", corner)
    density = current / width
    shorter = [k for k in reversed(table.lengths) if k < length]
    for trial in [length] + shorter:
        low, high = span(table, trial)
        top = table.lookup(trial, low)
        bottom = table.lookup(trial, high)
        if density > top.id_w:
            continue
        if density < bottom.id_w:
            gm_id = high
            point = bottom
            vgs = bottom.vgs - math.log(bottom.id_w / density) / high
        else:
            for _ in range(60):
                middle = 0.5 * (low + high)
                if table.lookup(trial, middle).id_w > density:
                    low = middle
                else:
                    high = middle
            gm_id = 0.5 * (low + high)
            point = table.lookup(trial, gm_id)
            vgs = point.vgs
        gm = gm_id * current
        return dict(gm=gm, gds=gm / point.gm_gds, cgg=point.cgg_w * width,
                    cgs=point.cgs_w * width, cgd=point.cgd_w * width, vgs=vgs)
    raise ValueError(f"{device} at {corner}: {density:.3g} A/um is beyond the tables at L = {length} um")


def span(table, length):
    if length in table.curves:
        return table.gm_id_range(length)
    lengths = table.lengths
    upper = next(k for k in lengths if k > length)
    lower = max(k for k in lengths if k < length)
    a, b = table.gm_id_range(lower), table.gm_id_range(upper)
    return max(a[0], b[0]), min(a[1], b[1])


def bias(corner, pass_current):
    """Sum current, tail and pmos source current for a pass current (replica law)."""
    c = CORNERS[corner]
    replica = pass_current * REPLICA_W * NARROW / PASS_W
    clamp_res = c["clamp_res"] * CLAMP_L / (CLAMP_W - 0.001 - 0.0672 * (0.69 - CLAMP_W))
    total = FLOOR + replica
    sum_vgs = operating("nfet_01v8", corner, 6.0, total, 12.0)["vgs"]
    clamp = max(c["vin"] - sum_vgs - 0.2, 0.0) / clamp_res
    total = FLOOR + min(replica, clamp)
    return dict(sum=total, tail=TAIL_GAIN * total, source=total + 2 * SOURCE_FLOOR)


def circuit(corner, load, cout, cc2=True):
    c = CORNERS[corner]
    r_half, poly = ladder(corner)
    pass_current = load + VOUT / (2 * r_half)
    b = bias(corner, pass_current)
    half = b["tail"] / 2
    source = b["source"]
    sink = source + half

    mp = operating("pfet_01v8", corner, PASS_L, pass_current, PASS_W)
    m1 = operating("pfet_01v8_lvt", corner, PAIR_L, half, PAIR_W)
    m2 = operating("nfet_01v8", corner, SINK_L, sink, SINK_W)
    m3 = operating("nfet_01v8_lvt", corner, NCASCODE_L, source, NCASCODE_W)
    m4 = operating("pfet_01v8_lvt", corner, PCASCODE_L, source, PCASCODE_W)
    m5 = operating("pfet_01v8", corner, SOURCE_L, source, SOURCE_W)

    cc = mim(CC_SIDE, corner)
    junction = JUNCTION * 0.29
    return dict(
        corner=corner, load=load, cout=cout, pass_current=pass_current, bias=b,
        gm1=m1["gm"], gds1=m1["gds"], gm2=m2["gm"], gds2=m2["gds"],
        gm3=m3["gm"], gds3=m3["gds"], gm4=m4["gm"], gds4=m4["gds"], gds5=m5["gds"],
        gmp=mp["gm"], gdsp=mp["gds"], vsg=mp["vgs"],
        c1=mp["cgs"] + (mp["cgg"] - mp["cgs"] - mp["cgd"]) + GATE_WIRE,
        cgd=mp["cgd"],
        cc1=cc, cc2=cc if cc2 else 0.0, cff=mim(CFF_SIDE, corner),
        c_fold=m1["cgd"] + m2["cgd"] + junction * (PAIR_W + SINK_W),
        c_mirror=2 * m2["cgg"] + m3["cgd"],
        c_cc1=m1["cgd"] + m2["cgd"] + m3["cgs"] + junction * (PAIR_W + SINK_W + NCASCODE_W),
        c_cc2=m4["cgs"] + m5["cgd"] + junction * (SOURCE_W + PCASCODE_W),
        c_in=m1["cgg"] + FB_WIRE + poly / 2, c_top=poly / 2,
        g_top=1 / r_half, g_bottom=1 / r_half, vin=c["vin"],
    )


NODES = ["fold", "mirror", "cc1", "cc2", "gate", "vout", "fb"]


def matrices(p, closed):
    """Nodal G and C of the loop; the pair's input is fb (closed) or a test source."""
    n = len(NODES)
    k = {name: i for i, name in enumerate(NODES)}
    G = np.zeros((n, n))
    C = np.zeros((n, n))
    drive = np.zeros(n)

    def g(a, b, value):
        G[k[a], k[b]] += value

    def cap(a, b, value):
        for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if x is not None and y is not None:
                C[k[x], k[y]] += sign * value

    def conductance(a, b, value):
        for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if x is not None and y is not None:
                G[k[x], k[y]] += sign * value

    def transconductance(out, control, value):
        # current value * v(control) leaving node out
        g(out, control, value)

    # input pair: fb raises the fold current by -gm1/2, cc1's by +gm1/2
    pair = {"fold": 0.5 * p["gm1"], "cc1": -0.5 * p["gm1"]}
    for node, value in pair.items():
        if closed:
            transconductance(node, "fb", value)
        else:
            drive[k[node]] = -value
    conductance("fold", None, p["gds1"])
    conductance("cc1", None, p["gds1"])

    # sinks mirror the fold branch
    transconductance("fold", "mirror", p["gm2"])
    transconductance("cc1", "mirror", p["gm2"])
    conductance("fold", None, p["gds2"])
    conductance("cc1", None, p["gds2"])

    # nmos cascodes, gate at ac ground
    for drain, source in (("mirror", "fold"), ("gate", "cc1")):
        transconductance(drain, source, -p["gm3"])
        transconductance(source, source, p["gm3"])
        conductance(drain, source, p["gds3"])

    # pmos cascodes and sources; the fold branch's pair folded into one output conductance
    conductance("mirror", None, p["gds4"] * p["gds5"] / p["gm4"])
    transconductance("cc2", "cc2", p["gm4"])
    transconductance("gate", "cc2", -p["gm4"])
    conductance("cc2", "gate", p["gds4"])
    conductance("cc2", None, p["gds5"])

    # pass device, load and ladder
    transconductance("vout", "gate", p["gmp"])
    conductance("vout", None, p["gdsp"])
    conductance("vout", "fb", p["g_top"])
    conductance("fb", None, p["g_bottom"])

    cap("cc1", "vout", p["cc1"])
    cap("cc2", "vout", p["cc2"])
    cap("gate", None, p["c1"])
    cap("gate", "vout", p["cgd"])
    cap("vout", None, p["cout"] + p["c_top"])
    cap("vout", "fb", p["cff"])
    cap("fb", None, p["c_in"])
    cap("fold", None, p["c_fold"])
    cap("mirror", None, p["c_mirror"])
    cap("cc1", None, p["c_cc1"])
    cap("cc2", None, p["c_cc2"])
    return G, C, drive


def roots(G, C):
    """Roots s of det(G + s C) = 0, from the eigenvalues of G^-1 C."""
    mu = np.linalg.eigvals(np.linalg.solve(G, C))
    mu = mu[np.abs(mu) > 1e-30 * np.abs(mu).max()]
    return np.sort_complex(-1 / mu)


def loop_gain(p, frequencies):
    G, C, drive = matrices(p, closed=False)
    fb = NODES.index("fb")
    gain = []
    for f in frequencies:
        v = np.linalg.solve(G + 2j * math.pi * f * C, drive)
        gain.append(-v[fb])
    return np.array(gain)


def loop_zeros(p):
    # Cramer's rule: the zeros of v(fb) are the roots of Y with its fb column
    # replaced by the drive
    G, C, drive = matrices(p, closed=False)
    fb = NODES.index("fb")
    G, C = G.copy(), C.copy()
    G[:, fb] = drive
    C[:, fb] = 0
    z = roots(G, C)
    return z[np.abs(z) < 1e12]


def margins(p):
    f = np.logspace(0, 9, 2000)
    t = loop_gain(p, f)
    magnitude = np.abs(t)
    phase = np.unwrap(np.angle(t)) * 180 / math.pi
    below = np.nonzero(magnitude < 1)[0]
    if not len(below) or below[0] == 0:
        return float("nan"), float("nan")
    i = below[0]
    x = math.log(magnitude[i - 1]) / (math.log(magnitude[i - 1]) - math.log(magnitude[i]))
    crossover = math.exp(math.log(f[i - 1]) + x * math.log(f[i] / f[i - 1]))
    angle = phase[i - 1] + x * (phase[i] - phase[i - 1])
    # T is positive at DC, so the phase is referred to the nearest whole turn
    return crossover, 180 + angle - 360 * round(phase[0] / 360)


def time_domain(p):
    """Closed-loop real pole, natural frequency and damping of the dominant roots."""
    G, C, _ = matrices(p, closed=True)
    s = roots(G, C)
    s = s[np.argsort(np.abs(s))]
    real = [r for r in s if abs(r.imag) < 1e-6 * abs(r)]
    pairs = [r for r in s if r.imag > 1e-6 * abs(r)]
    pole = -real[0].real
    if pairs and (len(real) < 2 or abs(pairs[0]) < abs(real[1])):
        wn = abs(pairs[0])
        zeta = -pairs[0].real / wn
    else:
        a, b = -real[1].real, -real[2].real
        wn = math.sqrt(a * b)
        zeta = (a + b) / (2 * wn)
    return pole, wn, zeta


def undershoot(corner, cout):
    light = circuit(corner, 10e-6, cout)
    heavy = circuit(corner, 4e-3, cout)
    swing = heavy["vsg"] - light["vsg"]
    charge = heavy["c1"] * swing - light["bias"]["tail"] * EDGE_TIME
    return max(charge, 0.0) / (heavy["cc1"] + heavy["cc2"])


def startup_peak(corner, cout):
    # vout follows the ramp until it meets the reference; the gate must then
    # swing from the ramp current's vsg to the no-load one, and the charge
    # comes through Cc1 and Cc2
    idle = circuit(corner, 0.0, cout)
    slewing = circuit(corner, cout * CORNERS[corner]["vin"] / RAMP_TIME, cout)
    swing = slewing["vsg"] - idle["vsg"]
    charge = slewing["c1"] * swing - idle["bias"]["tail"] * EDGE_TIME
    return VOUT + max(charge, 0.0) / (idle["cc1"] + idle["cc2"])


def hz(w):
    return w / (2 * math.pi)


def main():
    wrong = check_netlist()
    if wrong:
        print("loop.py and ip/ disagree:", file=sys.stderr)
        for line in wrong:
            print("  " + line, file=sys.stderr)
        return 1

    print("corner   load    Cout  tail_uA  pole_kHz  fn_kHz  zeta  alpha  fc_kHz  pm_deg")
    for corner in CORNERS:
        for cout in OUTPUT_CAPS:
            for load in LOADS:
                p = circuit(corner, load, cout)
                pole, wn, zeta = time_domain(p)
                fc, pm = margins(p)
                print(f"{corner:8s} {load * 1e3:5.2f}m {cout * 1e12:4.0f}p {p['bias']['tail'] * 1e6:7.2f}"
                      f"  {hz(pole) / 1e3:8.1f}  {hz(wn) / 1e3:6.0f}  {zeta:4.2f}  {pole / (zeta * wn):5.2f}"
                      f"  {fc / 1e3:6.0f}  {pm:6.1f}")

    print()
    print("corner   Cout  undershoot_mv  startup_peak_v")
    for corner in CORNERS:
        for cout in OUTPUT_CAPS:
            print(f"{corner:8s} {cout * 1e12:4.0f}p  {undershoot(corner, cout) * 1e3:13.0f}"
                  f"  {startup_peak(corner, cout):14.3f}")

    print()
    print("loop zeros at tt, 100 pF, lowest three (MHz, negative real part in the left half-plane)")
    for load in LOADS:
        for with_cc2 in (True, False):
            z = loop_zeros(circuit("tt", load, 100e-12, cc2=with_cc2))
            z = sorted(z, key=abs)[:3]
            shown = "  ".join(f"{hz(x.real) / 1e6:+.3g}{hz(x.imag) / 1e6:+.3g}j" if abs(x.imag) > 1e-6 * abs(x)
                              else f"{hz(x.real) / 1e6:+.3g}" for x in z)
            print(f"  {load * 1e3:5.2f} mA {'with' if with_cc2 else 'without'} Cc2: {shown}")

    print()
    print("crossover at tt, 4 mA, 100 pF (against the stability bench with and without Cc2)")
    for with_cc2 in (True, False):
        fc, pm = margins(circuit("tt", 4e-3, 100e-12, cc2=with_cc2))
        print(f"  {'with' if with_cc2 else 'without'} Cc2: crossover_hz = {fc:.4g}, pm_deg = {pm:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
