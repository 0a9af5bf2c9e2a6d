#!/usr/bin/env python3
import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import tables  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.loop import margins, tian_loop_gain  # noqa: E402

BETA = 0.5
VOUT = 1.2
LOADS = (0.0, 10e-6, 100e-6, 400e-6, 1e-3, 4e-3)
OUTPUT_CAPS = (100e-12, 110e-12)
DAMPING_TARGET = 0.55
DAMPING_LIMIT = 0.5

# design values, the same as in ip/ (checked against the netlists)
DESIGN = dict(
    pass_w=960.0, pass_l=0.18, pass_units=12, pass_finger=8.0, replica_w=1.2,
    pair_w=200.0, pair_l=0.5,
    tail_w=64.0, tail_l=4.0,
    sink_w=90.0, sink_l=3.0,
    ncascode_w=40.0, ncascode_l=0.35,
    pcascode_w=100.0, pcascode_l=0.35,
    source_w=80.0, source_l=2.0,
    cc_side=21.55, cff_side=12.0,
    unit_w=3.2, unit_l=60.5, units_a_half=8,
    clamp_w=0.35, clamp_l=102.0,
    # bias law of ldo_bias: the tail and each cascode branch carry a fixed part
    # from the bench current plus a multiple of the replica current, and the
    # bleed holds a standing current through the pass device
    tail_fixed=0.38e-6, tail_gain=6.0, cascode_fixed=1.0e-6, cascode_gain=7.0,
    standing=8e-6,
)

# the 1.2 um replica finger carries more current a micron than the 8 um pass
# fingers (narrow-width effect); the operating point at tt gives 1.34 at 4 mA
NARROW = 1.34

# parasitics that the tables do not hold, read off the extracted core
GATE_WIRE = 80e-15
FB_WIRE = 30e-15
PLATE = 0.0856e-15            # F/um2, met4 over the MIM's met3 plate, which the extraction adds
JUNCTION = 1.0e-15            # F/um2, drain bottom plate
POLY_CAP = 0.106e-15          # F/um2, poly resistor to substrate
EDGE_TIME = 0.1e-6            # tail current's share of the gate charge in the undershoot
RAMP_TIME = 10e-6

CORNERS = {
    "tt": dict(vin=1.8, res=2000.0, clamp_res=319.0, mim=2.0e-15, mim_dw=0.15, poly=1.0),
    "ss_cold": dict(vin=1.5, res=2300.0, clamp_res=364.0, mim=2.23e-15, mim_dw=0.245, poly=1.19),
    "ff_hot": dict(vin=1.95, res=1700.0, clamp_res=274.0, mim=1.78e-15, mim_dw=0.055, poly=0.81),
}


def netlist_checks(d):
    """Instance, parameter and value that ip/ must carry."""
    return [
        ("ldo_core", "xmp1", "w", d["pass_w"] / d["pass_units"]), ("ldo_core", "xmp1", "l", d["pass_l"]),
        ("ldo_core", "xmp1", "nf", d["pass_w"] / d["pass_units"] / d["pass_finger"]),
        ("ldo_core", f"xmp{d['pass_units']}", "w", d["pass_w"] / d["pass_units"]),
        ("ldo_core", "xmr", "w", d["replica_w"]), ("ldo_core", "xmr", "l", d["pass_l"]),
        ("ldo_core", "xm1a", "w", d["pair_w"]), ("ldo_core", "xm1a", "l", d["pair_l"]),
        ("ldo_core", "xm0a", "w", d["tail_w"] / 4), ("ldo_core", "xm0a", "l", d["tail_l"]),
        ("ldo_core", "xm2a1", "w", d["sink_w"] / 4), ("ldo_core", "xm2a1", "l", d["sink_l"]),
        ("ldo_core", "xm3b", "w", d["ncascode_w"]), ("ldo_core", "xm3b", "l", d["ncascode_l"]),
        ("ldo_core", "xm4b", "w", d["pcascode_w"]), ("ldo_core", "xm4b", "l", d["pcascode_l"]),
        ("ldo_core", "xm5b1", "w", d["source_w"] / 4), ("ldo_core", "xm5b1", "l", d["source_l"]),
        ("ldo_core", "xcc1", "w", d["cc_side"]), ("ldo_core", "xcc2", "w", d["cc_side"]),
        ("ldo_ladder", "xcff", "w", d["cff_side"]),
        ("ldo_ladder", "xrt1", "w", d["unit_w"]), ("ldo_ladder", "xrt1", "l", d["unit_l"]),
        ("ldo_ladder", "xrb8", "w", d["unit_w"]), ("ldo_ladder", "xrb8", "l", d["unit_l"]),
        ("ldo_bias", "xr1", "w", d["clamp_w"]), ("ldo_bias", "xr1", "l", d["clamp_l"]),
    ]


def netlist_values(cell):
    text = (ROOT / "ip" / f"{cell}.spice").read_text()
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            values[words[0]] = {k: float(v) for k, v in re.findall(r"(\w+)=([-+.\deE]+)", line)}
    return values


def check_netlist(d=DESIGN):
    cells = {}
    wrong = []
    for cell, instance, key, value in netlist_checks(d):
        cells.setdefault(cell, netlist_values(cell))
        found = cells[cell].get(instance, {}).get(key)
        if found is None or not math.isclose(found, value, rel_tol=1e-6):
            wrong.append(f"{cell} {instance} {key} = {found}, loop.py has {value:g}")
    return wrong


def mim(side, corner):
    c = CORNERS[corner]
    return c["mim"] * (side + c["mim_dw"]) ** 2


def ladder(corner, d=DESIGN):
    c = CORNERS[corner]
    weff = d["unit_w"] - 0.056
    unit = c["res"] * (d["unit_l"] - 0.0592) / weff + 2 * 188.2 / (weff + 1.41)
    poly = d["units_a_half"] * POLY_CAP * c["poly"] * weff * (d["unit_l"] + 2.08)
    return d["units_a_half"] * unit, poly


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


def bias(corner, pass_current, d=DESIGN):
    """Replica, tail and cascode branch currents for a pass current."""
    c = CORNERS[corner]
    replica = pass_current * d["replica_w"] * NARROW / d["pass_w"]
    clamp_res = c["clamp_res"] * d["clamp_l"] / (d["clamp_w"] - 0.001 - 0.0672 * (0.69 - d["clamp_w"]))
    diode_vgs = operating("nfet_01v8", corner, 1.0, max(replica, 1e-9), 12.0)["vgs"]
    clamp = max(c["vin"] - diode_vgs - 0.2, 0.0) / clamp_res
    replica = min(replica, clamp)
    return dict(replica=replica, tail=d["tail_fixed"] + d["tail_gain"] * replica,
                cascode=d["cascode_fixed"] + d["cascode_gain"] * replica)


def circuit(corner, load, cout, cc2=True, d=DESIGN):
    c = CORNERS[corner]
    r_half, poly = ladder(corner, d)
    pass_current = load + VOUT / (2 * r_half) + d["standing"]
    b = bias(corner, pass_current, d)
    half = b["tail"] / 2
    cascode = b["cascode"]
    sink = cascode + half

    mp = operating("pfet_01v8", corner, d["pass_l"], pass_current, d["pass_w"])
    m1 = operating("pfet_01v8_lvt", corner, d["pair_l"], half, d["pair_w"])
    m2 = operating("nfet_01v8", corner, d["sink_l"], sink, d["sink_w"])
    m3 = operating("nfet_01v8_lvt", corner, d["ncascode_l"], cascode, d["ncascode_w"])
    m4 = operating("pfet_01v8_lvt", corner, d["pcascode_l"], cascode, d["pcascode_w"])
    m5 = operating("pfet_01v8", corner, d["source_l"], cascode, d["source_w"])

    cc = mim(d["cc_side"], corner) + PLATE * d["cc_side"] ** 2
    junction = JUNCTION * 0.29
    return dict(
        corner=corner, load=load, cout=cout, pass_current=pass_current, bias=b,
        gm1=m1["gm"], gds1=m1["gds"], gm2=m2["gm"], gds2=m2["gds"],
        gm3=m3["gm"], gds3=m3["gds"], gm4=m4["gm"], gds4=m4["gds"], gds5=m5["gds"],
        gmp=mp["gm"], gdsp=mp["gds"], vsg=mp["vgs"],
        c1=mp["cgs"] + (mp["cgg"] - mp["cgs"] - mp["cgd"]) + GATE_WIRE,
        cgd=mp["cgd"],
        cc1=cc, cc2=cc if cc2 else 0.0, cff=mim(d["cff_side"], corner),
        c_fold=m1["cgd"] + m2["cgd"] + junction * (d["pair_w"] + d["sink_w"]),
        c_mirror=2 * m2["cgg"] + m3["cgd"],
        c_cc1=m1["cgd"] + m2["cgd"] + m3["cgs"] + junction * (d["pair_w"] + d["sink_w"] + d["ncascode_w"]),
        c_cc2=m4["cgs"] + m5["cgd"] + junction * (d["source_w"] + d["pcascode_w"]),
        c_drive=m3["cgd"] + m4["cgd"] + junction * (d["ncascode_w"] + d["pcascode_w"]),
        c_in=m1["cgg"] + FB_WIRE, c_tap=poly / 2, c_top=poly / 2,
        g_top=1 / r_half, g_bottom=1 / r_half, vin=c["vin"],
    )


NODES = ["fold", "mirror", "cc1", "cc2", "drive", "gate", "vout", "fb_tap", "fb_in"]
BREAKS = {"gate": ("drive", "gate"), "fb": ("fb_tap", "fb_in")}


def admittance(p, joined):
    """Nodal G and C of the regulator; each break in joined is closed."""
    index = {}
    for name in NODES:
        for port, (back, forward) in BREAKS.items():
            if port in joined and name == forward:
                index[name] = index[back]
                break
        else:
            index[name] = len(set(index.values()))
    n = len(set(index.values()))
    G = np.zeros((n, n))
    C = np.zeros((n, n))

    def stamp(matrix, a, b, value):
        for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if x is not None and y is not None:
                matrix[index[x], index[y]] += sign * value

    def conductance(a, b, value):
        stamp(G, a, b, value)

    def cap(a, b, value):
        stamp(C, a, b, value)

    def transconductance(out, control, value):
        # current value * v(control) leaving node out
        G[index[out], index[control]] += value

    # input pair: fb raises the fold current by -gm1/2, cc1's by +gm1/2
    transconductance("fold", "fb_in", 0.5 * p["gm1"])
    transconductance("cc1", "fb_in", -0.5 * p["gm1"])
    conductance("fold", None, p["gds1"])
    conductance("cc1", None, p["gds1"])

    # sinks mirror the fold branch
    transconductance("fold", "mirror", p["gm2"])
    transconductance("cc1", "mirror", p["gm2"])
    conductance("fold", None, p["gds2"])
    conductance("cc1", None, p["gds2"])

    # nmos cascodes, gate at ac ground
    for drain, source in (("mirror", "fold"), ("drive", "cc1")):
        transconductance(drain, source, -p["gm3"])
        transconductance(source, source, p["gm3"])
        conductance(drain, source, p["gds3"])

    # pmos cascodes and sources; the fold branch's pair folded into one output conductance
    conductance("mirror", None, p["gds4"] * p["gds5"] / p["gm4"])
    transconductance("cc2", "cc2", p["gm4"])
    transconductance("drive", "cc2", -p["gm4"])
    conductance("cc2", "drive", p["gds4"])
    conductance("cc2", None, p["gds5"])

    # pass device, load and ladder
    transconductance("vout", "gate", p["gmp"])
    conductance("vout", None, p["gdsp"])
    conductance("vout", "fb_tap", p["g_top"])
    conductance("fb_tap", None, p["g_bottom"])

    cap("cc1", "vout", p["cc1"])
    cap("cc2", "vout", p["cc2"])
    cap("drive", None, p["c_drive"])
    cap("gate", None, p["c1"])
    cap("gate", "vout", p["cgd"])
    cap("vout", None, p["cout"] + p["c_top"])
    cap("vout", "fb_tap", p["cff"])
    cap("fb_tap", None, p["c_tap"])
    cap("fb_in", None, p["c_in"])
    cap("fold", None, p["c_fold"])
    cap("mirror", None, p["c_mirror"])
    cap("cc1", None, p["c_cc1"])
    cap("cc2", None, p["c_cc2"])
    return G, C, index


def roots(G, C):
    """Roots s of det(G + s C) = 0, from the eigenvalues of G^-1 C."""
    mu = np.linalg.eigvals(np.linalg.solve(G, C))
    mu = mu[np.abs(mu) > 1e-30 * np.abs(mu).max()]
    return np.sort_complex(-1 / mu)


def closed_loop_roots(p):
    G, C, _ = admittance(p, joined=set(BREAKS))
    return roots(G, C)


def loop_gain(p, port, frequencies):
    """Return ratio at one break by Tian's method, the other break closed.

    The probe is the bench's own: a series source from the probe node to the
    forward side, a 0 V source from the probe node to the return side, and a
    shunt current into the probe node.
    """
    G, C, index = admittance(p, joined=set(BREAKS) - {port})
    back, forward = (index[name] for name in BREAKS[port])
    n = G.shape[0]
    probe, returning, injecting = n, n + 1, n + 2
    size = n + 3

    def solve(f, voltage, current):
        A = np.zeros((size, size), dtype=complex)
        A[:n, :n] = G + 2j * math.pi * f * C
        rhs = np.zeros(size, dtype=complex)
        # return source: v(probe) - v(back) = 0, branch current from probe to back
        A[probe, returning] += 1
        A[back, returning] -= 1
        A[returning, probe] = 1
        A[returning, back] = -1
        # injection source: v(forward) - v(probe) = voltage, current from forward to probe
        A[forward, injecting] += 1
        A[probe, injecting] -= 1
        A[injecting, forward] = 1
        A[injecting, probe] = -1
        rhs[injecting] = voltage
        rhs[probe] = current
        return np.linalg.solve(A, rhs)

    gains = []
    for f in frequencies:
        v = solve(f, 1.0, 0.0)
        i = solve(f, 0.0, 1.0)
        gains.append(tian_loop_gain(v[probe], v[forward], i[returning], -i[injecting]))
    return np.array(gains)


FREQUENCIES = np.logspace(0, 9.5, 1200)


def break_margins(p):
    return {port: margins(FREQUENCIES, loop_gain(p, port, FREQUENCIES)) for port in BREAKS}


def pairs_below(s, top):
    """Complex pairs (upper half) and real roots with |s| below top, slowest first."""
    s = s[np.abs(s) < top]
    complex_roots = [r for r in s if r.imag > 1e-6 * abs(r)]
    real = [r for r in s if abs(r.imag) <= 1e-6 * abs(r)]
    return sorted(complex_roots, key=abs), sorted(real, key=abs)


def damping(root):
    return -root.real / abs(root)


def undershoot(corner, cout, d=DESIGN):
    light = circuit(corner, 10e-6, cout, d=d)
    heavy = circuit(corner, 4e-3, cout, d=d)
    swing = heavy["vsg"] - light["vsg"]
    charge = heavy["c1"] * swing - light["bias"]["tail"] * EDGE_TIME
    return max(charge, 0.0) / (heavy["cc1"] + heavy["cc2"])


def startup_peak(corner, cout, d=DESIGN):
    # vout follows the ramp until it meets the reference; the gate must then
    # swing from the ramp current's vsg to the no-load one, and the charge
    # comes through Cc1 and Cc2
    idle = circuit(corner, 0.0, cout, d=d)
    slewing = circuit(corner, cout * CORNERS[corner]["vin"] / RAMP_TIME, cout, d=d)
    swing = slewing["vsg"] - idle["vsg"]
    charge = slewing["c1"] * swing - idle["bias"]["tail"] * EDGE_TIME
    return VOUT + max(charge, 0.0) / (idle["cc1"] + idle["cc2"])


def hz(w):
    return w / (2 * math.pi)


def survey(d=DESIGN, corners=CORNERS, caps=OUTPUT_CAPS, loads=LOADS):
    """Every load, corner and output capacitance: margins and closed-loop roots."""
    rows = []
    for corner in corners:
        for cout in caps:
            for load in loads:
                p = circuit(corner, load, cout, d=d)
                found = break_margins(p)
                top = 2 * math.pi * 10 * max(found["gate"][1], found["fb"][1])
                pairs, real = pairs_below(closed_loop_roots(p), top)
                rows.append(dict(corner=corner, cout=cout, load=load, p=p, margins=found,
                                 pairs=pairs, real=real))
    return rows


def main():
    wrong = check_netlist()
    if wrong:
        print("loop.py and ip/ disagree:", file=sys.stderr)
        for line in wrong:
            print("  " + line, file=sys.stderr)
        return 1

    rows = survey()
    print("closed-loop roots below ten times the crossover; * marks the least-damped pair")
    print("corner   load     Cout  tail_uA  casc_uA  pm_gate  fc_gate_MHz  pm_fb  fc_fb_MHz  roots (real in kHz, pairs as fn_kHz/zeta)")
    worst = None
    for row in rows:
        p = row["p"]
        gate, fb = row["margins"]["gate"], row["margins"]["fb"]
        least = min(row["pairs"], key=damping) if row["pairs"] else None
        shown = [f"{hz(-r.real) / 1e3:.0f}" for r in row["real"]]
        for pair in row["pairs"]:
            mark = "*" if pair is least else ""
            shown.append(f"{hz(abs(pair)) / 1e3:.0f}/{damping(pair):.2f}{mark}")
        print(f"{row['corner']:8s} {row['load'] * 1e3:6.3f}m {row['cout'] * 1e12:4.0f}p"
              f"  {p['bias']['tail'] * 1e6:7.2f}  {p['bias']['cascode'] * 1e6:7.2f}"
              f"  {gate[0]:7.1f}  {gate[1] / 1e6:11.3f}  {fb[0]:5.1f}  {fb[1] / 1e6:9.3f}  {'  '.join(shown)}")
        if least is not None and (worst is None or damping(least) < worst[0]):
            worst = (damping(least), row, least)

    print()
    if worst is not None:
        zeta, row, pair = worst
        print(f"least-damped pair: {hz(abs(pair)) / 1e6:.3g} MHz, damping {zeta:.2f}"
              f" ({row['corner']}, {row['load'] * 1e3:g} mA, {row['cout'] * 1e12:.0f} pF);"
              f" target {DAMPING_TARGET}, limit {DAMPING_LIMIT}")
    pm = min(min(row["margins"]["gate"][0], row["margins"]["fb"][0]) for row in rows)
    print(f"lowest phase margin over both breaks: {pm:.1f} deg")

    print()
    print("corner   Cout  undershoot_mv  startup_peak_v")
    for corner in CORNERS:
        for cout in OUTPUT_CAPS:
            print(f"{corner:8s} {cout * 1e12:4.0f}p  {undershoot(corner, cout) * 1e3:13.0f}"
                  f"  {startup_peak(corner, cout):14.3f}")

    print()
    print("crossover at tt, 4 mA, 100 pF, loop broken at fb (against the stability bench with and without Cc2)")
    for with_cc2 in (True, False):
        p = circuit("tt", 4e-3, 100e-12, cc2=with_cc2)
        margin, crossover = margins(FREQUENCIES, loop_gain(p, "fb", FREQUENCIES))
        print(f"  {'with' if with_cc2 else 'without'} Cc2: crossover_hz = {crossover:.4g}, pm_deg = {margin:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
