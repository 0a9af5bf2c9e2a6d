import numpy as np
import pytest

from model import blocks, netlist
from model.netlist import NetlistError


@pytest.fixture
def core(cases):
    return netlist.read_core((cases / "model_core.spice").read_text())


def test_roles_found_by_ports_whatever_the_net_names(core):
    assert core.nets == {"cc1": "n7", "cc2": "n13", "bst": "n20", "mirror": "n9", "tail": "tail"}
    names = {role: [d.name for d in devices] for role, devices in core.roles.items()}
    assert names["pass"] == ["x0", "x1"]
    assert names["replica"] == ["x2"]
    assert names["pair_fb"] == ["x5"] and names["pair_ref"] == ["x6"]
    assert names["sink_out"] == ["x8"] and names["sink_mirror"] == ["x7"]
    assert names["ncascode_out"] == ["x10"] and names["pcascode_out"] == ["x12"]
    assert names["source_out"] == ["x14"]
    assert names["booster"] == ["x18"] and names["ncascode_mirror"] == ["x9"]
    assert names["pcascode_mirror"] == ["x11"]


def test_booster_capacitor_and_its_low_pass(core):
    assert netlist.booster_capacitor(core) == (22.23, 22.23, "n23")
    chain, capacitors, end = netlist.plate_low_pass(core, "n23")
    assert [line.split()[0] for line in chain] == ["X25", "X26"]
    assert [device.name for device in capacitors] == ["x27"] and end == "n25"
    assert netlist.coupling(core, "n20", "n23") == pytest.approx(8e-15)


def test_low_pass_takes_every_finger_of_a_split_capacitor(cases):
    text = (cases / "model_core.spice").read_text().replace(
        "X27 vss n25 vss vss sky130_fd_pr__nfet_01v8 w=64 l=10",
        "X27 vss n25 vss vss sky130_fd_pr__nfet_01v8 w=32 l=10\nX32 vss n25 vss vss sky130_fd_pr__nfet_01v8 w=32 l=10")
    core = netlist.read_core(text)
    _, capacitors, _ = netlist.plate_low_pass(core, "n23")
    assert sorted(device.name for device in capacitors) == ["x27", "x32"]


def test_low_pass_deck_renames_only_the_chain_ends(core):
    deck = blocks.low_pass_deck([".include cells.spice"], core, 1.8)
    assert "X25 top n26 0 sky130_fd_pr__res_xhigh_po" in deck
    assert "X26 end n26 0 sky130_fd_pr__res_xhigh_po" in deck
    assert "X27 0 end 0 0 sky130_fd_pr__nfet_01v8" in deck
    assert "vtop top 0 dc 1.8 ac 1" in deck


def test_broken_low_pass_fails(cases):
    text = (cases / "model_core.spice").read_text()
    core = netlist.read_core(text.replace("X26 n25 n26", "X26 n24 n26"))
    with pytest.raises(NetlistError):
        netlist.plate_low_pass(core, "n23")
    core = netlist.read_core(text.replace("X27 vss n25 vss vss", "X27 vss n26 vss vss"))
    with pytest.raises(NetlistError):
        netlist.plate_low_pass(core, "n23")


def test_missing_booster_fails(cases):
    text = (cases / "model_core.spice").read_text()
    with pytest.raises(NetlistError):
        netlist.read_core(text.replace("X22 n20 n23 sky130_fd_pr__cap_mim_m3_1", "X22 n20 vout sky130_fd_pr__cap_mim_m3_1"))


def test_compensation_and_plate_coupling(core):
    assert netlist.compensation(core) == [(21.55, 21.55), (21.55, 21.55)]
    assert netlist.coupling(core, "n7", "vout") == pytest.approx(40e-15)
    assert netlist.coupling(core, "n13", "vout") == pytest.approx(30e-15)


@pytest.mark.parametrize("first", ["X16", "X17"])
def test_compensation_gives_cc1_then_cc2_whichever_comes_first(cases, first):
    text = (cases / "model_core.spice").read_text().replace(
        "X16 n7 vout sky130_fd_pr__cap_mim_m3_1 l=21.55 w=21.55", "X16 n7 vout sky130_fd_pr__cap_mim_m3_1 l=21.55 w=26.95")
    lines = text.splitlines()
    cc1 = next(k for k, line in enumerate(lines) if line.startswith("X16 "))
    cc2 = next(k for k, line in enumerate(lines) if line.startswith("X17 "))
    if first == "X17":
        lines[cc1], lines[cc2] = lines[cc2], lines[cc1]
    core = netlist.read_core("\n".join(lines) + "\n")
    assert netlist.compensation(core) == [(26.95, 21.55), (21.55, 21.55)]


def test_compensation_without_a_capacitor_on_cc1_fails(cases):
    text = (cases / "model_core.spice").read_text().replace(
        "X16 n7 vout sky130_fd_pr__cap_mim_m3_1", "X16 n9 vout sky130_fd_pr__cap_mim_m3_1")
    with pytest.raises(NetlistError):
        netlist.compensation(netlist.read_core(text))


def test_compensation_keeps_cc2_drawn_elsewhere_as_cc2(cases):
    text = (cases / "model_core.spice").read_text().replace(
        "X17 n13 vout sky130_fd_pr__cap_mim_m3_1 l=21.55 w=21.55", "X17 n9 vout sky130_fd_pr__cap_mim_m3_1 l=21.55 w=24")
    assert netlist.compensation(netlist.read_core(text)) == [(21.55, 21.55), (24.0, 21.55)]


def test_node_capacitance_counts_wires_but_not_vout_or_joined_nets(core):
    empty = {name: 0.0 for name in blocks.CAPACITANCES}
    caps = {role: dict(empty) for role in blocks.CAP_ROLES}
    assert blocks.node_capacitance(core, caps, "n7") == pytest.approx(25e-15)
    assert blocks.node_capacitance(core, caps, "drive", joined=("gate",)) == pytest.approx(12e-15)


def test_drain_side_gets_the_smaller_intrinsic_share(core):
    caps = {"cgg": 0, "cgso": 0, "cgdo": 0, "css": 100e-15, "cdd": 10e-15, "capbs": 0, "capbd": 0}
    sink = core.roles["sink_out"][0]
    cascode = core.roles["ncascode_out"][0]
    assert blocks.side_capacitance(caps, sink, "n7", "vss") == pytest.approx(10e-15)
    assert blocks.side_capacitance(caps, cascode, "n7", "n7") == pytest.approx(100e-15)
    swapped = {**caps, "css": 10e-15, "cdd": 100e-15}
    assert blocks.side_capacitance(swapped, sink, "n7", "vss") == pytest.approx(10e-15)


def test_missing_cascodes_fail(cases):
    text = (cases / "model_core.spice").read_text().replace("vbcn", "vbcx")
    with pytest.raises(NetlistError):
        netlist.read_core(text)


def test_wrong_ports_and_missing_core_fail(cases):
    text = (cases / "model_core.spice").read_text()
    with pytest.raises(NetlistError):
        netlist.read_core(text.replace("drive gate\n", "gate drive\n", 1))
    with pytest.raises(NetlistError):
        netlist.read_core(text.replace("ldo_core", "other_core"))


def test_a_third_capacitor_on_vout_fails(cases):
    text = (cases / "model_core.spice").read_text().replace(
        ".ends", "X18 drive vout sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n.ends")
    with pytest.raises(NetlistError):
        netlist.compensation(netlist.read_core(text))


def test_printed_values_are_read_and_garbage_fails():
    text = "core.0.ipass = 1e-05\ncore.1.ipass = 2e-05\nother = 3\n"
    assert blocks.values(text, "core") == {"0": {"ipass": 1e-5}, "1": {"ipass": 2e-5}}
    with pytest.raises(blocks.SimulationError):
        blocks.values("core.0.ipass = nan\n", "core")
    with pytest.raises(blocks.SimulationError):
        blocks.values("core.0.ipass = 1e-5x\n", "core")


def test_ladder_values_from_known_resistors():
    text = "ladder.dc.itop = 2e-06\nladder.dc.itap = -0e-06\nladder.ac.cff = 3e-13\nladder.ac.ctap = 5e-13\n"
    found = blocks.ladder_values(text, 0.6)
    assert found["rtop"] == pytest.approx(300e3)
    assert found["rbot"] == pytest.approx(300e3)
    assert found["cfb"] == pytest.approx(2e-13)
    with pytest.raises(blocks.SimulationError):
        blocks.ladder_values(text.replace("ladder.ac.cff = 3e-13\n", ""), 0.6)


def test_unequal_units_of_a_role_fail(cases):
    text = (cases / "model_core.spice").read_text().replace("X1 vout gate vin vin sky130_fd_pr__pfet_01v8 w=8", "X1 vout gate vin vin sky130_fd_pr__pfet_01v8 w=4")
    core = netlist.read_core(text)
    with pytest.raises(NetlistError):
        blocks.core_deck([], core, 1.8, 0.6)
    blocks.core_deck([], netlist.read_core((cases / "model_core.spice").read_text()), 1.8, 0.6)
