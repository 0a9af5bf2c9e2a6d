import math

import pytest

from sizing import gmid, tables


def test_lookup_at_a_table_length(cases):
    point = tables.lookup("nfet_case", "tt", 1, 15, folder=cases)
    assert point.vgs == pytest.approx(0.6)
    assert point.gm_gds == pytest.approx(60)
    assert point.id_w == pytest.approx(1e-7, rel=1e-9)
    assert point.ft == pytest.approx(1e8, rel=1e-9)
    assert point.cgg_w == pytest.approx(3.5e-15)
    assert point.cgs_w == pytest.approx(2.5e-15)
    assert point.cgd_w == pytest.approx(2.5e-16)


def test_lookup_between_lengths(cases):
    point = tables.lookup("sky130_fd_pr__nfet_case", "tt", 2, 20, folder=cases)
    assert point.id_w == pytest.approx(5e-9, rel=1e-9)
    assert point.gm_gds == pytest.approx(200)
    assert point.cgg_w == pytest.approx(7.5e-15)
    assert point.vgs == pytest.approx(0.5)


@pytest.mark.parametrize("length, gm_id", [(1, 26), (1, 4.9), (0.5, 15), (8, 15)])
def test_lookup_out_of_range(cases, length, gm_id):
    with pytest.raises(ValueError):
        tables.lookup("nfet_case", "tt", length, gm_id, folder=cases)


def test_leaky_branch_ends_at_the_dip(cases):
    table = tables.load("pfet_leaky", "ff_hot", folder=cases)
    assert table.gm_id_range(0.15) == pytest.approx((4.0, 13.3))
    assert table.lookup(0.15, 12.4).vgs == pytest.approx(0.55)
    with pytest.raises(ValueError):
        table.lookup(0.15, 14)


def test_missing_table(cases):
    with pytest.raises(tables.TableError):
        tables.lookup("nfet_case", "nocorner", 1, 15, folder=cases)


def test_garbled_table(cases):
    with pytest.raises(tables.TableError):
        tables.load("nfet_garbled", "tt", folder=cases)


def test_corner_files():
    corner = {"name": "ss_cold", "process": "ss", "temp": 0, "res": "high", "cap": "high"}
    header = "\n".join(gmid.model_header(corner, "/opt/pdk"))
    assert "parameters_fet_ss.spice" in header
    assert "parameters_res_high.spice" in header
    assert "parameters_cap_high.spice" in header
    assert "rescap/res_high__cap_high.spice" in header
    assert "res_typical" not in header


def test_corner_on_a_missing_kit():
    corner = {"name": "tt", "process": "tt", "temp": 27}
    with pytest.raises(gmid.TableError):
        gmid.model_header(corner, "/opt/nokit")


def test_mixed_res_and_cap_corner():
    corner = {"name": "odd", "process": "tt", "temp": 27, "res": "high", "cap": "low"}
    with pytest.raises(gmid.TableError):
        gmid.model_header(corner, "/opt/pdk")


def test_replica_vsg_from_the_pass_current(cases):
    table = tables.ReplicaTable(cases / "replica_case_tt.csv")
    assert table.vsg_at(1e-5) == pytest.approx(0.6, abs=1e-9)
    assert table.vsg_at(10 ** -5.5) == pytest.approx(0.55, abs=1e-9)
    assert table.vsg_at(10 ** -4.5) == pytest.approx(0.65, abs=1e-9)


def test_replica_between_grid_points(cases):
    table = tables.ReplicaTable(cases / "replica_case_tt.csv")
    point = table.at(0.62, 0.4)
    replica = 1e-8 * 10 ** 1.2 * 2 ** -0.8
    assert point.replica_id == pytest.approx(replica, rel=1e-6)
    assert point.replica_gm == pytest.approx(20 * replica, rel=1e-6)
    assert point.cascode_gds == pytest.approx(3 * replica, rel=1e-6)
    assert point.cascode_gmbs == pytest.approx(4 * replica, rel=1e-6)
    assert point.pass_id == pytest.approx(10 ** -4.8, rel=1e-6)
    assert point.pass_gm == pytest.approx(20 * 10 ** -4.8, rel=1e-6)
    assert point.repd == pytest.approx(1.04, abs=1e-9)

    other = table.at(0.53, 0.9)
    assert other.replica_id == pytest.approx(1e-8 * 10 ** 0.3 * 2 ** -1.8, rel=1e-6)


@pytest.mark.parametrize("vsg, drain", [(0.45, 0.5), (0.75, 0.5), (0.6, -0.1), (0.6, 1.2)])
def test_replica_outside_the_grid(cases, vsg, drain):
    table = tables.ReplicaTable(cases / "replica_case_tt.csv")
    with pytest.raises(ValueError):
        table.at(vsg, drain)


@pytest.mark.parametrize("current", [1e-7, 1e-3])
def test_pass_current_outside_the_grid(cases, current):
    with pytest.raises(ValueError):
        tables.ReplicaTable(cases / "replica_case_tt.csv").vsg_at(current)


@pytest.mark.parametrize("name, message", [
    ("replica_ragged_tt.csv", "finite values"),
    ("replica_holed_tt.csv", "missing or repeated"),
    ("replica_zero_tt.csv", "replica_id_a is not positive"),
    ("replica_falling_tt.csv", "does not rise"),
    ("gmid_nfet_case_tt.csv", "header"),
])
def test_garbled_replica_table(cases, name, message):
    with pytest.raises(tables.TableError, match=message):
        tables.ReplicaTable(cases / name)


def test_missing_replica_table(cases):
    with pytest.raises(tables.TableError, match="no such table"):
        tables.load_replica("nocorner", folder=cases)


def test_replica_deck_takes_the_core_as_drawn():
    corner = {"name": "tt", "process": "tt", "temp": 27, "vdd": 1.8, "params": {"vref": 0.6}}
    instances = gmid.core_instances()
    deck = gmid.replica_deck(corner, "/opt/pdk", instances)
    core = (gmid.ROOT / "ip" / "ldo_core.spice").read_text()
    for line in instances:
        assert " ".join(line.split()) in " ".join(core.split())
        assert line in deck
    assert "vsupply vin 0 1.8" in deck
    assert "vcascode vref_int 0 0.6" in deck
    assert "dc vdrain 0 1.7 0.01 vgate 0.2 1.2 0.01" in deck
    assert "@m.xmrc.msky130_fd_pr__pfet_01v8_lvt[gmbs]" in deck


def test_core_without_the_replica_cascode(tmp_path):
    core = tmp_path / "ldo_core.spice"
    lines = (gmid.ROOT / "ip" / "ldo_core.spice").read_text().splitlines()
    core.write_text("\n".join(line for line in lines if not line.startswith("xmrc ")) + "\n")
    with pytest.raises(gmid.TableError, match="no xmrc"):
        gmid.core_instances(core)


def test_core_with_the_replica_moved(tmp_path):
    core = tmp_path / "ldo_core.spice"
    text = (gmid.ROOT / "ip" / "ldo_core.spice").read_text()
    core.write_text(text.replace("xmr repd gate vin vin", "xmr repd vout vin vin"))
    with pytest.raises(gmid.TableError, match="xmr is on repd vout vin vin"):
        gmid.core_instances(core)


def test_corner_without_a_reference():
    corner = {"name": "tt", "process": "tt", "temp": 27, "vdd": 1.8}
    with pytest.raises(gmid.TableError, match="no vdd or vref"):
        gmid.replica_deck(corner, "/opt/pdk", gmid.core_instances())


def test_replica_rows():
    probes = gmid.replica_probes(gmid.core_instances())
    sweep = {"v(gate)": [1.2, 1.0], "v(irep)": [0.4, 0.5], "v(repd)": [1.0, 1.1]}
    for k, name in enumerate(probes):
        sweep[name] = [-(k + 1) * 1e-6, (k + 1) * 2e-6]
    rows = gmid.replica_rows(sweep, 1.8, probes)
    assert rows[0][:3] == pytest.approx([0.6, 0.4, 1.0])
    assert rows[1][:3] == pytest.approx([0.8, 0.5, 1.1])
    assert rows[0][3:] == pytest.approx([(k + 1) * 1e-6 for k in range(len(probes))])

    del sweep[probes[-1]]
    with pytest.raises(gmid.TableError, match="gmbs"):
        gmid.replica_rows(sweep, 1.8, probes)
