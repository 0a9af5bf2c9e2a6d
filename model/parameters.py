import math

import numpy as np

from . import netlist
from .blocks import VOUT
from .fit import (
    FitError, fit_capacitance, fit_line, fit_pass, fit_replica, fit_source_driven,
)

# pass currents that the load step reaches, for the fits in A
WORKING = (5e-6, 8e-3)

# The amplifier's bias is taken to wake once the supply clears the source diode's vsg at
# no load by this much, which the bench current's own mirror needs. It shapes start-up only.
HEADROOM = 0.2


def nearest(values, target):
    return int(np.argmin(np.abs(np.log(values / target))))


def fit_parameters(core, table, capacitor, ladder, replica_corner, soft_corner, low_pass_corner, vdd):
    """Verilog-A parameters from the block simulations, and a short report of the main ones."""
    ipass = table["ipass"]
    if np.any(ipass <= 0) or np.any(np.diff(ipass) <= 0):
        raise FitError("core: pass current does not rise with vsg")
    used = (ipass >= WORKING[0]) & (ipass <= WORKING[1])
    if used.sum() < 6:
        raise FitError(f"core: {used.sum()} points between {WORKING[0]:g} and {WORKING[1]:g} A")
    reference = nearest(ipass, 4e-3)
    vsd = vdd - VOUT

    # pass device: dropout and Early terms at 4 mA, then the EKV law
    vdsat = float(table["pass_vdsat"][reference])
    ratio = table["pass_gds"][reference] / ipass[reference]
    dropout = (1 / vdsat) / (np.cosh(vsd / vdsat) ** 2 * np.tanh(vsd / vdsat))
    early = max(ratio - dropout, 0.0)
    if early * vsd >= 0.9:
        raise FitError(f"pass device: gds over current {ratio:.3g} /V leaves no Early law at vsd {vsd:.3g} V")
    lam = early / (1 - early * vsd)
    factor = (1 + lam * vsd) * np.tanh(vsd / vdsat) * np.ones(used.sum())
    passing = fit_pass(table["vsg"][used], ipass[used], factor)

    # gate: capacitance to vin and the Miller part to vout at the gate port; the drive node
    # from its transistors and wires, so that a capacitor misplaced on it is not taken in
    # The part to vin moves the gate with the supply and the part to vss holds it back, so the
    # two are kept apart for the supply paths.
    cgd = float(np.median(table["cgd"][used]))
    gate = fit_capacitance("pass gate", table["vsg"][used], table["cgs"][used])
    cgvss = float(np.median((table["cgate"] - table["cgs"])[used])) - cgd
    if cgd <= 0:
        raise FitError(f"pass gate to vout: {cgd:g} F")
    if cgvss < -0.05 * float(np.median(table["cgate"][used])):
        raise FitError(f"pass gate to vss: {cgvss:g} F")

    # replica and bias laws
    replica = fit_replica(ipass[used], table["irep"][used])
    tail0, tail1 = fit_line("tail current", table["irep"][used], table["tail_id"][used], 0.15)
    branch0, branch1 = fit_line("cascode current", table["irep"][used], table["source_out_id"][used], 0.15)

    # pair, sinks and output cascodes
    gm_id_pair = float(np.median((table["pair_ref_gm"] / table["pair_ref_id"])[used]))
    sink = fit_source_driven("current sink", table["sink_out_id"][used], table["sink_out_gm"][used])
    ncas = fit_source_driven("NMOS cascode", table["ncascode_out_id"][used],
                             (table["ncascode_out_gm"] + table["ncascode_out_gmbs"] + table["ncascode_out_gds"])[used])
    pcas = fit_source_driven("PMOS cascode", table["pcascode_out_id"][used],
                             (table["pcascode_out_gm"] + table["pcascode_out_gmbs"] + table["pcascode_out_gds"])[used])

    # booster: its branch current against the replica's, and its cascode driven at the source
    booster0, booster1 = fit_line("booster current", table["irep"][used], table["booster_id"][used], 0.15)
    source0 = float(np.median(np.abs(table["booster_source_id"][used])))
    if not 0 < source0 < 1e-5:
        raise FitError(f"booster's fixed sources: {source0:g} A")
    bcas = fit_source_driven("booster cascode", table["booster_id"][used],
                             (table["booster_gm"] + table["booster_gmbs"] + table["booster_gds"])[used])

    # Cc1 and Cc2 as drawn: each MIM at its size, with the extracted plate-edge coupling of its cascode net
    mims = capacitor["mim"]
    cc1 = mims[0] + netlist.coupling(core, core.nets["cc1"], "vout")
    cc2 = mims[1] + netlist.coupling(core, core.nets["cc2"], "vout")
    plate = netlist.booster_capacitor(core)[2]
    cps = mims[2] + netlist.coupling(core, core.nets["bst"], plate)

    output = fit_capacitance("output capacitor", capacitor["v"], capacitor["c"])
    ibleed = -float(np.median(table["ibleed"]))
    if not 0 < ibleed < 1e-3:
        raise FitError(f"output bleed: {ibleed:g} A")

    parameters = {
        "cout": output["high"], "cout_low": output["low"], "cout_v": output["centre"], "cout_w": output["width"],
        "rtop": ladder["rtop"], "rbot": ladder["rbot"], "cff": ladder["cff"],
        "cfb": ladder["cfb"] + float(np.median(table["cfb"])),
        "is_pass": passing["is"], "vt_pass": passing["vt"], "ut_pass": passing["ut"],
        "lambda_pass": lam, "vdsat_pass": vdsat,
        "cg_low": gate["low"], "cg_high": gate["high"], "cg_v": gate["centre"], "cg_w": gate["width"],
        "cgd": cgd, "cgvss": max(cgvss, 0.0), "cdrive": table["c_drive"],
        "rep_scale": replica["scale"], "rep_power": replica["power"], "rep_limit": replica["limit"],
        "tau_rep": 1 / (2 * math.pi * replica_corner),
        "tail0": tail0, "tail1": tail1, "branch0": branch0, "branch1": branch1,
        "bias_on": vdd - float(table["vbp"][0]) + HEADROOM,
        "gm_id_pair": gm_id_pair,
        "is_sink": sink["is"], "ut_sink": sink["ut"], "cmirror": table["c_mirror"],
        "is_ncas": ncas["is"], "ut_ncas": ncas["ut"], "is_pcas": pcas["is"], "ut_pcas": pcas["ut"],
        "cc1": cc1, "cc2": cc2, "cnode1": table["c_cc1"], "cnode2": table["c_cc2"],
        "tau_soft": 1 / (2 * math.pi * soft_corner), "ibleed": ibleed,
        "cps": cps, "cnode3": table["c_bst"], "is_bcas": bcas["is"], "ut_bcas": bcas["ut"],
        "booster0": booster0, "booster1": booster1, "source0": source0,
        "tau_lp": 1 / (2 * math.pi * low_pass_corner),
    }
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise FitError(f"parameter {name} is not finite")

    report = {
        "cc1_pf": cc1 * 1e12, "cc2_pf": cc2 * 1e12, "cc1_cc2_ratio": cc1 / cc2, "cout_pf": float(np.interp(VOUT, capacitor["v"], capacitor["c"])) * 1e12,
        "gate_cap_4ma_pf": float(table["cgate"][reference]) * 1e12,
        "gate_cap_vin_4ma_pf": float(table["cgs"][reference]) * 1e12,
        "drive_cap_pf": table["c_drive"] * 1e12,
        "drive_port_cap_4ma_pf": float(table["cdrive"][reference]) * 1e12,
        "pass_gm_4ma_ms": _pass_gm(passing, table["vsg"][reference]) * factor[0] * 1e3,
        "pass_gds_4ma_ms": float(table["pass_gds"][reference]) * 1e3,
        "tail_floor_ua": tail0 * 1e6, "tail_per_replica": tail1,
        "cascode_floor_ua": branch0 * 1e6, "cascode_per_replica": branch1,
        "replica_share_4ma": float(table["irep"][reference] / ipass[reference]),
        "replica_corner_mhz": replica_corner / 1e6,
        "ncascode_gm_4ma_ms": float((table["ncascode_out_gm"] + table["ncascode_out_gmbs"])[reference]) * 1e3,
        "pcascode_gm_4ma_ms": float((table["pcascode_out_gm"] + table["pcascode_out_gmbs"])[reference]) * 1e3,
        "cps_pf": cps * 1e12, "booster_floor_ua": booster0 * 1e6, "booster_per_replica": booster1,
        "booster_source_ua": source0 * 1e6,
        "plate_corner_khz": low_pass_corner / 1e3,
        "fit_error_pass_pct": passing["error"] * 100, "fit_error_replica_pct": replica["error"] * 100,
    }
    return parameters, report


def _pass_gm(passing, vsg):
    u = (vsg - passing["vt"]) / passing["ut"]
    soft = np.logaddexp(0, u / 2)
    return passing["is"] * soft * (0.5 * (1 + np.tanh(u / 4))) / passing["ut"]
