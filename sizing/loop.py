#!/usr/bin/env python3
import functools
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
    cc_side=22.21, cff_side=12.0,
    unit_w=3.2, unit_l=60.5, units_a_half=8,
    clamp_w=0.35, clamp_l=102.0,
    # bias law of ldo_bias: the tail and each cascode branch carry a fixed part
    # from the bench current plus a multiple of the replica current, and the
    # bleed holds a standing current through the pass device
    tail_fixed=0.38e-6, tail_gain=6.0, cascode_fixed=1.0e-6, cascode_gain=7.0,
    standing=7.75e-6,
    pass_ad=11.6, pass_pd=82.9,

    # bias network
    replica_cascode_w=4.0, replica_cascode_l=0.5, replica_diode_w=12.0, replica_diode_l=1.0,
    filter_side=31.5, mirror_units=4,
    ncascode_bias_w=1.5, ncascode_bias_l=1.0, pcascode_bias_w=8.0, pcascode_bias_l=2.0,

    # psrr booster; each side carries two bench (or pref) units plus irep
    cps_side=22.87,
    boost_cascode_w=5.0, boost_cascode_l=1.0,
    boost_source_w=2.0, boost_source_l=3.5, boost_source_cascode_w=16.0, boost_source_cascode_l=0.5,
    boost_sink_w=2.0, boost_sink_l=6.0, boost_load_w=12.0, boost_load_l=1.0,
    switch_w=2.0, switch_l=0.15,
    lowpass_w=0.35, lowpass_l=68.0, lowpass_cap_w=64.0, lowpass_cap_l=10.0,
    boost_fixed=0.5e-6, boost_source_fixed=1.0e-6, boost_source_units=4,

    # soft start, which holds vref_int
    soft_start_w=0.35, soft_start_l=15.6, soft_start_side=70.0,
)

# parasitics that the tables do not hold, read off the extracted core
GATE_WIRE = 80e-15
FB_WIRE = 30e-15
PLATE = 0.0856e-15            # F/um2, met4 over the MIM's met3 plate, which the extraction adds
JUNCTION = 1.0e-15            # F/um2, drain bottom plate
POLY_CAP = 0.106e-15          # F/um2, poly resistor to substrate
SIDEWALL = 0.11e-15           # F/um, pass drain perimeter at 0.6 V reverse bias, from its capbd at tt
GATE_OXIDE = 7.8e-15          # F/um2, nfet_01v8 in inversion (the low-pass capacitor)
SWITCH_RES = 1.5e3            # xpon and xpoff with the gate at vss, from the operating point at tt
HANDOVER_RES = 1.5e3          # the soft start's switch, closed, at tt
REFERENCE_SOURCE = 10e3       # the reference's source resistance in the benches
EDGE_TIME = 0.1e-6            # tail current's share of the gate charge in the undershoot
RAMP_TIME = 10e-6

CORNERS = {
    "tt": dict(vin=1.8, res=2000.0, clamp_res=319.0, mim=2.0e-15, mim_dw=0.15, poly=1.0),
    "ss_cold": dict(vin=1.5, res=2300.0, clamp_res=364.0, mim=2.23e-15, mim_dw=0.245, poly=1.19),
    "ff_hot": dict(vin=1.95, res=1700.0, clamp_res=274.0, mim=1.78e-15, mim_dw=0.055, poly=0.81),
}


def netlist_checks(d):
    """Instance, parameter and value that ip/ must carry."""
    checks = [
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
        ("ldo_core", "xcc1", "w", d["cc_side"]), ("ldo_core", "xcc1", "l", d["cc_side"]),
        ("ldo_core", "xcc2", "w", d["cc_side"]), ("ldo_core", "xcc2", "l", d["cc_side"]),
        ("ldo_ladder", "xcff", "w", d["cff_side"]),
        ("ldo_ladder", "xrt1", "w", d["unit_w"]), ("ldo_ladder", "xrt1", "l", d["unit_l"]),
        ("ldo_ladder", "xrb8", "w", d["unit_w"]), ("ldo_ladder", "xrb8", "l", d["unit_l"]),
        ("ldo_bias", "xr1", "w", d["clamp_w"]), ("ldo_bias", "xr1", "l", d["clamp_l"]),
        ("ldo_core", "xmp1", "ad", d["pass_ad"]), ("ldo_core", "xmp1", "pd", d["pass_pd"]),
        ("ldo_core", "xmrc", "w", d["replica_cascode_w"]), ("ldo_core", "xmrc", "l", d["replica_cascode_l"]),
        ("ldo_bias", "xr2", "w", d["clamp_w"]), ("ldo_bias", "xr2", "l", d["clamp_l"]),
        ("ldo_bias", "xcf", "w", d["filter_side"]),
        ("ldo_bias", "xp4", "w", d["tail_w"] / d["mirror_units"]), ("ldo_bias", "xp4", "l", d["tail_l"]),
        ("ldo_bias", "xp8", "w", d["source_w"] / d["mirror_units"]), ("ldo_bias", "xp8", "l", d["source_l"]),
        ("ldo_bias", "xp5", "w", d["source_w"] / d["mirror_units"]), ("ldo_bias", "xp5", "l", d["source_l"]),
        ("ldo_bias", "xn4", "w", d["ncascode_bias_w"]), ("ldo_bias", "xn4", "l", d["ncascode_bias_l"]),
        ("ldo_bias", "xn5", "w", d["ncascode_bias_w"]), ("ldo_bias", "xn5", "l", d["ncascode_bias_l"]),
        ("ldo_bias", "xp6", "w", d["pcascode_bias_w"]), ("ldo_bias", "xp6", "l", d["pcascode_bias_l"]),
        ("ldo_core", "xcps", "w", d["cps_side"]), ("ldo_core", "xcps", "l", d["cps_side"]),
    ]
    for instance in ("xmb", "xmbt"):
        checks += [("ldo_core", instance, "w", d["boost_cascode_w"]), ("ldo_core", instance, "l", d["boost_cascode_l"])]
    for instance in ("xmbs1", "xmbs4", "xmts1", "xmts4"):
        checks += [("ldo_core", instance, "w", d["boost_source_w"]), ("ldo_core", instance, "l", d["boost_source_l"])]
    for instance in ("xmbc", "xmtc"):
        checks += [("ldo_core", instance, "w", d["boost_source_cascode_w"]),
                   ("ldo_core", instance, "l", d["boost_source_cascode_l"])]
    for instance in ("xmbk1", "xmbk2", "xmtk1", "xmtk2"):
        checks += [("ldo_core", instance, "w", d["boost_sink_w"]), ("ldo_core", instance, "l", d["boost_sink_l"])]
    for instance in ("xmbf", "xmtf"):
        checks += [("ldo_core", instance, "w", d["boost_load_w"]), ("ldo_core", instance, "l", d["boost_load_l"])]
    for instance in ("xpon", "xpoff"):
        checks += [("ldo_core", instance, "w", d["switch_w"]), ("ldo_core", instance, "l", d["switch_l"])]
    for instance in ("xrlp", "xrlp2"):
        checks += [("ldo_core", instance, "w", d["lowpass_w"]), ("ldo_core", instance, "l", d["lowpass_l"])]
    checks += [("ldo_core", "xclp", "w", d["lowpass_cap_w"]), ("ldo_core", "xclp", "l", d["lowpass_cap_l"])]
    for instance in ("xr1", "xr2"):
        checks += [("ldo_soft_start", instance, "w", d["soft_start_w"]), ("ldo_soft_start", instance, "l", d["soft_start_l"])]
    checks += [("ldo_soft_start", "xc1", "w", d["soft_start_side"])]
    unit = d["replica_diode_w"] / d["mirror_units"]
    for instance in ["xn2a", "xn2d", "xn3a", "xn3f", "xn6a", "xn6g"]:
        checks += [("ldo_bias", instance, "w", unit), ("ldo_bias", instance, "l", d["replica_diode_l"])]
    return checks


def netlist_values(cell, folder=ROOT / "ip"):
    text = (pathlib.Path(folder) / f"{cell}.spice").read_text()
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            values[words[0]] = {k: float(v) for k, v in re.findall(r"(\w+)=([-+.\deE]+)", line)}
    return values


def check_netlist(d=DESIGN, folder=ROOT / "ip"):
    cells = {}
    wrong = []
    for cell, instance, key, value in netlist_checks(d):
        if cell not in cells:
            cells[cell] = netlist_values(cell, folder)
        found = cells[cell].get(instance, {}).get(key)
        if found is None or not math.isclose(found, value, rel_tol=1e-6):
            wrong.append(f"{cell} {instance} {key} = {found}, loop.py has {value:g}")
    return wrong


def mim(side, corner):
    c = CORNERS[corner]
    return c["mim"] * (side + c["mim_dw"]) ** 2


def parallel(first, second):
    return first * second / (first + second)


def xhigh_po(corner, width, length):
    weff = width - 0.056
    return CORNERS[corner]["res"] * (length - 0.0592) / weff + 2 * 188.2 / (weff + 1.41)


def ladder(corner, d=DESIGN):
    c = CORNERS[corner]
    weff = d["unit_w"] - 0.056
    unit = xhigh_po(corner, d["unit_w"], d["unit_l"])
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


def clamp_resistance(corner, d=DESIGN):
    c = CORNERS[corner]
    return c["clamp_res"] * d["clamp_l"] / (d["clamp_w"] - 0.001 - 0.0672 * (0.69 - d["clamp_w"]))


@functools.cache
def diode_curve(corner, length, width):
    currents = np.logspace(-11, -4, 71)
    vgs = [operating("nfet_01v8", corner, length, current, width)["vgs"] for current in currents]
    return np.log(currents), np.array(vgs)


def replica_point(corner, pass_current, d=DESIGN):
    """The replica at the pass gate's VSG, with irep where the clamp and the diode put it.

    The replica's own sweep holds its narrow-finger current and the drain that
    xmrc gives it, so the share of the pass current follows the load, and near
    the clamp xmrc leaves saturation.
    """
    table = tables.load_replica(corner)
    vsg = table.vsg_at(pass_current / d["pass_units"])
    resistance = clamp_resistance(corner, d)
    log_current, vgs = diode_curve(corner, d["replica_diode_l"], d["replica_diode_w"])

    def drain(current):
        return float(np.interp(math.log(current), log_current, vgs)) + current * resistance

    # The stack's current only falls as irep rises, so the branch current lies
    # below the stack's current at the lowest irep level.
    high = math.log(table.at(vsg, table.drain[0]).replica_id)
    low = high - math.log(100.0)
    if table.at(vsg, drain(math.exp(low))).replica_id < math.exp(low):
        raise ValueError(f"{corner}: replica below 1% of its unloaded current at {pass_current:.3g} A")
    top = table.drain[-1]
    for _ in range(40):
        middle = 0.5 * (low + high)
        level = drain(math.exp(middle))
        if level < top and table.at(vsg, level).replica_id > math.exp(middle):
            low = middle
        else:
            high = middle
    level = drain(math.exp(low))
    if top - level < 1e-3:
        raise ValueError(f"{corner}: irep reaches the top of the replica sweep ({top:g} V) at {pass_current:.3g} A")
    return table.at(vsg, level)


def bias(corner, pass_current, d=DESIGN):
    """Replica, tail, cascode branch and booster currents for a pass current."""
    point = replica_point(corner, pass_current, d)
    replica = point.replica_id
    return dict(replica=replica, point=point, tail=d["tail_fixed"] + d["tail_gain"] * replica,
                cascode=d["cascode_fixed"] + d["cascode_gain"] * replica,
                boost=d["boost_fixed"] + replica * d["boost_load_w"] / d["replica_diode_w"])


def circuit(corner, load, cout, cc2=True, wiring=True, d=DESIGN):
    """Small-signal values at one corner and load; wiring adds the extracted core's parasitics."""
    c = CORNERS[corner]
    gate_wire, fb_wire, plate = (GATE_WIRE, FB_WIRE, PLATE) if wiring else (0.0, 0.0, 0.0)
    r_half, poly = ladder(corner, d)
    pass_current = load + VOUT / (2 * r_half) + d["standing"]
    b = bias(corner, pass_current, d)
    half = b["tail"] / 2
    boost = b["boost"]
    units = d["mirror_units"]

    # the booster's sinks come out of the nmos cascodes, and its pref units
    # add to the pmos cascodes
    pcascode = b["cascode"] + d["boost_source_fixed"]
    ncascode = pcascode - boost
    sink = ncascode + half

    # The pass device's gm and gds come from its own 8 um fingers at vin - vout in the
    # replica sweep. The 5 um table at 0.6 V is a few percent off in gm/gds, and at 4 mA the
    # supply rejection at 1 MHz rests on gm (vin - gate) cancelling gds vin.
    mp = operating("pfet_01v8", corner, d["pass_l"], pass_current, d["pass_w"])
    m0 = operating("pfet_01v8_lvt", corner, d["tail_l"], b["tail"] / units, d["tail_w"] / units)
    m1 = operating("pfet_01v8_lvt", corner, d["pair_l"], half, d["pair_w"])
    m2 = operating("nfet_01v8", corner, d["sink_l"], sink, d["sink_w"])
    m3 = operating("nfet_01v8_lvt", corner, d["ncascode_l"], ncascode, d["ncascode_w"])
    m4 = operating("pfet_01v8_lvt", corner, d["pcascode_l"], pcascode, d["pcascode_w"])
    m5 = operating("pfet_01v8", corner, d["source_l"], b["cascode"] / units, d["source_w"] / units)

    # booster
    mb = operating("nfet_01v8_lvt", corner, d["boost_cascode_l"], boost, d["boost_cascode_w"])
    mk = operating("nfet_01v8", corner, d["boost_sink_l"], d["boost_fixed"] / 2, d["boost_sink_w"])
    mf = operating("nfet_01v8", corner, d["boost_load_l"], boost - d["boost_fixed"], d["boost_load_w"])
    ms = operating("pfet_01v8", corner, d["boost_source_l"], d["boost_source_fixed"] / d["boost_source_units"],
                   d["boost_source_w"])
    mc = operating("pfet_01v8_lvt", corner, d["boost_source_cascode_l"], d["boost_source_fixed"],
                   d["boost_source_cascode_w"])

    # bias network: replica, its diode, and the cascode diodes
    replica = b["replica"]
    mrc = operating("pfet_01v8_lvt", corner, d["replica_cascode_l"], replica, d["replica_cascode_w"])
    mr = operating("nfet_01v8", corner, d["replica_diode_l"], replica, d["replica_diode_w"])
    mn = operating("nfet_01v8", corner, d["ncascode_bias_l"], b["cascode"] / units, d["ncascode_bias_w"])
    mq = operating("pfet_01v8_lvt", corner, d["pcascode_bias_l"], b["cascode"] / units, d["pcascode_bias_w"])

    cc = mim(d["cc_side"], corner) + plate * d["cc_side"] ** 2
    junction = JUNCTION * 0.29
    diode_unit = mr["cgg"] / units
    drain_unit = mr["cgd"] / units
    return dict(
        corner=corner, load=load, cout=cout, pass_current=pass_current, bias=b,
        gm1=m1["gm"], gds1=m1["gds"], gm2=m2["gm"], gds2=m2["gds"],
        gm3=m3["gm"], gds3=m3["gds"], gm4=m4["gm"], gds4=m4["gds"],
        gm5=units * m5["gm"], gds5=units * m5["gds"],
        gmp=d["pass_units"] * b["point"].pass_gm, gdsp=d["pass_units"] * b["point"].pass_gds, vsg=b["point"].vsg,
        c1=mp["cgg"] - mp["cgd"] + gate_wire, c_gate_vin=mp["cgg"] - mp["cgd"], c_gate=gate_wire,
        cgd=mp["cgd"], c_drain=d["pass_units"] * (JUNCTION * d["pass_ad"] + SIDEWALL * d["pass_pd"]),
        cc1=cc, cc2=cc if cc2 else 0.0, cff=mim(d["cff_side"], corner),
        c_fold=m1["cgd"] + m2["cgd"] + junction * d["sink_w"],
        c_pair_drain=junction * d["pair_w"],
        c_mirror=2 * m2["cgg"], c_ncascode_gate_drain=m3["cgd"],
        c_cc1=m1["cgd"] + m2["cgd"] + junction * (d["sink_w"] + d["ncascode_w"]),
        c_ncascode_gate_source=m3["cgs"],
        c_pcascode_gate_source=m4["cgs"], c_source_drain=units * m5["cgd"],
        c_source_junction=junction * (d["source_w"] + d["pcascode_w"]),
        c_drive=junction * d["ncascode_w"],
        c_pcascode_gate_drain=m4["cgd"], c_pcascode_drain_junction=junction * d["pcascode_w"],
        c_in=m1["cgd"] + fb_wire, c_pair_gate=m1["cgg"] - m1["cgd"], c_tap=poly / 2, c_top=poly / 2,
        g_top=1 / r_half, g_bottom=1 / r_half, vin=c["vin"],

        cps=mim(d["cps_side"], corner) + plate * d["cps_side"] ** 2,
        gmb=mb["gm"], gdsb=mb["gds"],
        g_bst=2 * mk["gds"] + mf["gds"],
        c_bst=2 * mk["cgd"] + mf["cgd"] + junction * (d["boost_cascode_w"] + 2 * d["boost_sink_w"] + d["boost_load_w"]),
        c_boost_gate_source=mb["cgs"], c_boost_gate_drain=mb["cgd"],
        c_boost_drain=junction * d["boost_cascode_w"],
        # xmbc runs in triode a few tens of mV above cc2, so the source branch is
        # taken as its capacitance on cc2 alone
        c_boost_source=mc["cgg"],
        c_boost_source_vin=d["boost_source_units"] * ms["cgd"]
        + junction * (2 * d["boost_source_cascode_w"] + d["boost_source_units"] * d["boost_source_w"]),
        g_switch=1 / SWITCH_RES,
        g_lowpass=1 / (2 * xhigh_po(corner, d["lowpass_w"], d["lowpass_l"])),
        c_lowpass=GATE_OXIDE * d["lowpass_cap_w"] * d["lowpass_cap_l"],

        gm0=units * m0["gm"], gds0=units * m0["gds"],
        c_tail_gate=units * m0["cgd"], c_tail_vin=(units + 2) * (m0["cgg"] - m0["cgd"]),
        c_tail_junction=junction * d["tail_w"],
        g_tail_diode=m0["gm"] + m0["gds"],
        g_source_diode=m5["gm"] + m5["gds"], gm_source_unit=m5["gm"], gds_source_unit=m5["gds"],
        c_vbp_vin=(2 * units + 2) * (m5["cgg"] - m5["cgd"]),
        gm_replica=b["point"].replica_gm, gds_replica=b["point"].replica_gds,
        gm_replica_cascode=b["point"].cascode_gm, gds_replica_cascode=b["point"].cascode_gds,
        gmbs_replica_cascode=b["point"].cascode_gmbs,
        c_replica=junction * (d["replica_w"] + d["replica_cascode_w"]), c_replica_cascode_gate=mrc["cgs"],
        c_soft_start=mim(d["soft_start_side"], corner),
        g_soft_start=1 / (REFERENCE_SOURCE + parallel(HANDOVER_RES, 2 * xhigh_po(corner, d["soft_start_w"], d["soft_start_l"]))),
        g_clamp=1 / clamp_resistance(corner, d), g_filter=1 / clamp_resistance(corner, d),
        g_replica_diode=mr["gm"] + mr["gds"], c_replica_diode=mr["cgg"],
        gm_tail_sink=mr["gm"] * d["tail_gain"] / units, gds_tail_sink=mr["gds"] * d["tail_gain"] / units,
        gm_source_sink=mr["gm"] * d["cascode_gain"] / units, gds_source_sink=mr["gds"] * d["cascode_gain"] / units,
        gm_booster_load=mf["gm"],
        c_filter=mim(d["filter_side"], corner)
        + (diode_unit - drain_unit) * (d["tail_gain"] + d["cascode_gain"]) + 2 * mr["cgg"] * d["boost_load_w"] / d["replica_diode_w"],
        c_tail_sink_drain=drain_unit * d["tail_gain"], c_source_sink_drain=drain_unit * d["cascode_gain"],
        g_ncascode_diode=mn["gm"] + mn["gds"], gm_ncascode_bias=mn["gm"], gds_ncascode_bias=mn["gds"],
        c_vbcn=2 * mn["cgg"],
        g_pcascode_diode=mq["gm"] + mq["gds"], c_vbcp_vin=mq["cgg"] + 2 * (m4["cgg"] - m4["cgs"] - m4["cgd"]),
    )


LOOP_NODES = ["fold", "mirror", "cc1", "cc2", "upper", "drive", "gate", "vout", "fb_tap", "fb_in"]
BOOSTER_NODES = ["bst", "bsta", "plate", "vin_lp"]
BIAS_NODES = ["tail", "vtail", "vbp", "vbcn", "vbcp", "repd", "irep", "vbn", "vbnf", "vref_int"]
NODES = LOOP_NODES + BOOSTER_NODES + BIAS_NODES + ["vin"]
BREAKS = {"gate": ("drive", "gate"), "fb": ("fb_tap", "fb_in")}


class Network:
    """Nodal G and C over named nodes; a grounded name, or None, is ac ground.

    Each (kept, merged) pair in joined makes the two names one node.
    """

    def __init__(self, names, grounded=(), joined=()):
        merged = {forward: back for back, forward in joined}
        self.index = {}
        count = 0
        for name in names:
            if name in grounded:
                self.index[name] = None
            elif name in merged:
                self.index[name] = self.index[merged[name]]
            else:
                self.index[name] = count
                count += 1
        self.G = np.zeros((count, count))
        self.C = np.zeros((count, count))

    def node(self, name):
        return None if name is None else self.index[name]

    def stamp(self, matrix, a, b, value):
        a, b = self.node(a), self.node(b)
        for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if x is not None and y is not None:
                matrix[x, y] += sign * value

    def conductance(self, a, b, value):
        self.stamp(self.G, a, b, value)

    def cap(self, a, b, value):
        self.stamp(self.C, a, b, value)

    def transconductance(self, out, control, value):
        # current value * v(control) leaving node out
        out, control = self.node(out), self.node(control)
        if out is not None and control is not None:
            self.G[out, control] += value

    def mos(self, drain, gate, source, gm, gds):
        # current gm v(gate, source) + gds v(drain, source) from drain to source
        for name, sign in ((drain, 1), (source, -1)):
            self.transconductance(name, gate, sign * gm)
            self.transconductance(name, source, -sign * gm)
        self.conductance(drain, source, gds)

    def transfer(self, source, output, frequency):
        """v(output) / v(source) with source driven by an ideal voltage source."""
        k = self.node(source)
        A = self.G + 2j * math.pi * frequency * self.C
        rest = [i for i in range(A.shape[0]) if i != k]
        v = np.linalg.solve(A[np.ix_(rest, rest)], -A[rest, k])
        return v[rest.index(self.node(output))]


def admittance(p, joined, booster=True, supply=False):
    """Nodal network of the regulator; each break in joined is closed.

    Without supply, vin and the bias nodes are at ac ground, as the loop was
    sized. With it, the bias network follows vin.
    """
    grounded = () if supply else set(BIAS_NODES) | {"vin"}
    net = Network(NODES, grounded, [BREAKS[port] for port in joined])
    mos, cap, conductance, transconductance = net.mos, net.cap, net.conductance, net.transconductance

    # input pair
    # The roots and margins take the tail as an ideal source, with half of fb on
    # each side. The supply rejection needs the tail node, which vtail ties to vin.
    if supply:
        mos("fold", "fb_in", "tail", p["gm1"], p["gds1"])
        mos("cc1", "vref_int", "tail", p["gm1"], p["gds1"])
        cap("tail", "fb_in", p["c_pair_gate"])
        cap("tail", "vref_int", p["c_pair_gate"])
        cap("fb_in", None, p["c_in"])
    else:
        transconductance("fold", "fb_in", 0.5 * p["gm1"])
        transconductance("cc1", "fb_in", -0.5 * p["gm1"])
        conductance("fold", None, p["gds1"])
        conductance("cc1", None, p["gds1"])
        cap("fb_in", None, p["c_in"] + p["c_pair_gate"])

    # tail and its diode
    mos("tail", "vtail", "vin", p["gm0"], p["gds0"])
    conductance("vtail", "vin", p["g_tail_diode"])
    mos("vtail", "vbnf", None, p["gm_tail_sink"], p["gds_tail_sink"])
    cap("tail", "vin", p["c_tail_junction"])
    cap("tail", "vtail", p["c_tail_gate"])
    cap("vtail", "vin", p["c_tail_vin"])

    # sinks mirror the fold branch
    mos("fold", "mirror", None, p["gm2"], p["gds2"])
    mos("cc1", "mirror", None, p["gm2"], p["gds2"])

    # nmos cascodes
    mos("mirror", "vbcn", "fold", p["gm3"], p["gds3"])
    mos("drive", "vbcn", "cc1", p["gm3"], p["gds3"])

    # pmos cascodes and sources
    for node, drain in (("upper", "mirror"), ("cc2", "drive")):
        mos(node, "vbp", "vin", p["gm5"], p["gds5"])
        mos(drain, "vbcp", node, p["gm4"], p["gds4"])
        cap(node, "vbcp", p["c_pcascode_gate_source"])
        cap(node, "vin", p["c_source_junction"])
        cap(node, "vbp", p["c_source_drain"])
        cap(node, "vbcp", p["c_boost_source"])
        cap(node, "vin", p["c_boost_source_vin"])
        cap(drain, "vbcp", p["c_pcascode_gate_drain"])
        cap(drain, "vin", p["c_pcascode_drain_junction"])
        cap(drain, "vbcn", p["c_ncascode_gate_drain"])

    # pass device, load and ladder
    mos("vout", "gate", "vin", p["gmp"], p["gdsp"])
    conductance("vout", "fb_tap", p["g_top"])
    conductance("fb_tap", None, p["g_bottom"])

    cap("cc1", "vout", p["cc1"])
    cap("cc2", "vout", p["cc2"])
    cap("drive", None, p["c_drive"])
    cap("gate", None, p["c_gate"])
    cap("gate", "vin", p["c_gate_vin"])
    cap("gate", "vout", p["cgd"])
    cap("vout", None, p["cout"] + p["c_top"])
    cap("vout", "vin", p["c_drain"])
    cap("vout", "fb_tap", p["cff"])
    cap("fb_tap", None, p["c_tap"])
    cap("fold", None, p["c_fold"])
    cap("fold", "tail", p["c_pair_drain"])
    cap("mirror", None, p["c_mirror"])
    cap("cc1", None, p["c_cc1"])
    cap("cc1", "tail", p["c_pair_drain"])
    cap("cc1", "vbcn", p["c_ncascode_gate_source"])

    # booster cascode on the pass gate and its twin on the mirror
    for drain, source in (("drive", "bst"), ("mirror", "bsta")):
        mos(drain, "vbcn", source, p["gmb"], p["gdsb"])
        conductance(source, None, p["g_bst"])
        transconductance(source, "vbnf", p["gm_booster_load"])
        cap(source, None, p["c_bst"])
        cap(source, "vbcn", p["c_boost_gate_source"])
        cap(drain, "vbcn", p["c_boost_gate_drain"])
        cap(drain, None, p["c_boost_drain"])

    # Cps, its plate on vin or on the low-passed vin
    cap("plate", "bst", p["cps"])
    conductance("plate", "vin" if booster else "vin_lp", p["g_switch"])
    conductance("vin_lp", "vin", p["g_lowpass"])
    cap("vin_lp", None, p["c_lowpass"])

    # replica, its cascode, clamp and diode, and the filter to vbnf
    # xmrc's well is on vin, so its body term is stamped as a second gate. Near the
    # clamp xmrc is in triode and its gds passes the supply's ripple into every bias current.
    mos("repd", "gate", "vin", p["gm_replica"], p["gds_replica"])
    mos("irep", "vref_int", "repd", p["gm_replica_cascode"], p["gds_replica_cascode"])
    mos("irep", "vin", "repd", p["gmbs_replica_cascode"], 0.0)
    cap("repd", "vin", p["c_replica"])
    cap("repd", "vref_int", p["c_replica_cascode_gate"])
    conductance("irep", "vbn", p["g_clamp"])
    conductance("vbn", None, p["g_replica_diode"])
    cap("vbn", None, p["c_replica_diode"])
    conductance("vbn", "vbnf", p["g_filter"])
    cap("vbnf", None, p["c_filter"])

    # The mirror units' gate-drain overlap couples vtail and vbp, both close to vin,
    # into vbnf. It sets vbnf's phase at 1 MHz and with it that of every bias current.
    cap("vbnf", "vtail", p["c_tail_sink_drain"])
    cap("vbnf", "vbp", p["c_source_sink_drain"])

    # vref_int on the reference through the soft start's closed switch; the pair and xmrc couple tail and repd into it
    cap("vref_int", None, p["c_soft_start"])
    conductance("vref_int", None, p["g_soft_start"])

    # cascode and source diodes
    conductance("vbp", "vin", p["g_source_diode"])
    mos("vbp", "vbnf", None, p["gm_source_sink"], p["gds_source_sink"])
    cap("vbp", "vin", p["c_vbp_vin"])
    mos("vbcn", "vbp", "vin", p["gm_source_unit"], p["gds_source_unit"])
    conductance("vbcn", None, p["g_ncascode_diode"])
    cap("vbcn", None, p["c_vbcn"])
    conductance("vbcp", "vin", p["g_pcascode_diode"])
    mos("vbcp", "vbcn", None, p["gm_ncascode_bias"], p["gds_ncascode_bias"])
    cap("vbcp", "vin", p["c_vbcp_vin"])
    return net


def roots(G, C, own=()):
    """Roots s of det(G + s C) = 0, from the eigenvalues of G^-1 C.

    A root whose mode lives mostly on the nodes in own (by participation
    factor) is left out. The booster's nodes carry such roots, each nearly
    cancelled by a zero of its own, which the loop never sees.
    """
    mu, vectors = np.linalg.eig(np.linalg.solve(G, C))
    keep = np.abs(mu) > 1e-30 * np.abs(mu).max()
    if len(own):
        participation = np.abs(vectors * np.linalg.inv(vectors).T)
        share = participation[list(own)].sum(axis=0) / participation.sum(axis=0)
        keep &= share < 0.5
    return np.sort_complex(-1 / mu[keep])


def closed_loop_roots(p, booster=True):
    net = admittance(p, joined=set(BREAKS), booster=booster)
    return roots(net.G, net.C, own=[net.index[name] for name in BOOSTER_NODES])


def rejection(p, booster=True, frequency=1e6):
    """Supply rejection in dB, vin to vout, with both breaks closed."""
    gain = abs(admittance(p, joined=set(BREAKS), booster=booster, supply=True).transfer("vin", "vout", frequency))
    if not gain > 0 or not math.isfinite(gain):
        raise ValueError(f"supply gain at {frequency:g} Hz is {gain}")
    return -20 * math.log10(gain)


def loop_gain(p, port, frequencies, booster=True):
    """Return ratio at one break by Tian's method, the other break closed.

    The probe is the bench's own: a series source from the probe node to the
    forward side, a 0 V source from the probe node to the return side, and a
    shunt current into the probe node.
    """
    net = admittance(p, joined=set(BREAKS) - {port}, booster=booster)
    G, C = net.G, net.C
    back, forward = (net.index[name] for name in BREAKS[port])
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


def break_margins(p, booster=True):
    return {port: margins(FREQUENCIES, loop_gain(p, port, FREQUENCIES, booster)) for port in BREAKS}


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
    """Every load, corner and output capacitance: margins, closed-loop roots and 1 MHz rejection."""
    rows = []
    for corner in corners:
        for cout in caps:
            for load in loads:
                p = circuit(corner, load, cout, d=d)
                found = break_margins(p)
                top = 2 * math.pi * 10 * max(found["gate"][1], found["fb"][1])
                pairs, real = pairs_below(closed_loop_roots(p), top)
                rows.append(dict(corner=corner, cout=cout, load=load, p=p, margins=found,
                                 pairs=pairs, real=real,
                                 rejection=(rejection(p), rejection(p, booster=False))))
    return rows


def main():
    wrong = check_netlist()
    if wrong:
        print("loop.py and ip/ disagree:", file=sys.stderr)
        for line in wrong:
            print("  " + line, file=sys.stderr)
        return 1

    rows = survey()
    print("closed-loop roots below ten times the crossover; * marks the least-damped pair;"
          " psrr at 1 MHz in dB with the booster on and off")
    print("corner   load     Cout  tail_uA  casc_uA  pm_gate  fc_gate_MHz  pm_fb  fc_fb_MHz  psrr_on  psrr_off"
          "  roots (real in kHz, pairs as fn_kHz/zeta)")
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
              f"  {gate[0]:7.1f}  {gate[1] / 1e6:11.3f}  {fb[0]:5.1f}  {fb[1] / 1e6:9.3f}"
              f"  {row['rejection'][0]:7.1f}  {row['rejection'][1]:8.1f}  {'  '.join(shown)}")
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
    print("psrr at 1 MHz, 100 pF, schematic wiring (against the psrr bench)")
    print("corner   load_mA  replica_share  psrr_on  psrr_off")
    for corner in CORNERS:
        for load in (10e-6, 1e-3, 4e-3):
            p = circuit(corner, load, 100e-12, wiring=False)
            share = p["pass_current"] / p["bias"]["replica"]
            print(f"{corner:8s} {load * 1e3:7.2f}  {'1/' + format(share, '.0f'):>13s}"
                  f"  {rejection(p):7.1f}  {rejection(p, booster=False):8.1f}")

    print()
    print("crossover at tt, 4 mA, 100 pF, loop broken at fb (against the stability bench with and without Cc2)")
    for with_cc2 in (True, False):
        p = circuit("tt", 4e-3, 100e-12, cc2=with_cc2)
        margin, crossover = margins(FREQUENCIES, loop_gain(p, "fb", FREQUENCIES))
        print(f"  {'with' if with_cc2 else 'without'} Cc2: crossover_hz = {crossover:.4g}, pm_deg = {margin:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
