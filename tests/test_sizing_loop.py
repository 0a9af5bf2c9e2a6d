import functools
import math
import shutil

import numpy as np
import pytest

from conftest import CASES, ROOT
from sizing import loop


def rc(resistance, capacitance):
    net = loop.Network(["vin", "vout"])
    net.conductance("vin", "vout", 1 / resistance)
    net.cap("vout", None, capacitance)
    return net


def pass_device(gm, gds, gate, load, capacitance):
    net = loop.Network(["vin", "gate", "vout"], grounded=() if gate == "vin" else ("gate",),
                       joined=[("vin", "gate")] if gate == "vin" else ())
    net.mos("vout", "gate", "vin", gm, gds)
    net.conductance("vout", None, 1 / load)
    net.cap("vout", None, capacitance)
    return net


@pytest.mark.parametrize("scale", [1, 10])
def test_rc_transfer(scale):
    corner = 1 / (2 * math.pi * 10e3 * 1e-9)
    gain = rc(10e3, 1e-9).transfer("vin", "vout", scale * corner)
    assert gain == pytest.approx(1 / (1 + 1j * scale), rel=1e-9)


@pytest.mark.parametrize("gate", ["vss", "vin"])
def test_pass_device_transfer(gate):
    # gds near gm, so a swapped sign of either term changes the answer by far more than 2
    gm, gds, load, capacitance, frequency = 2e-3, 1e-3, 1e3, 100e-12, 1e6
    forward = gm + gds if gate == "vss" else gds
    expected = forward / (1 / load + gds + 2j * math.pi * frequency * capacitance)
    gain = pass_device(gm, gds, gate, load, capacitance).transfer("vin", "vout", frequency)
    assert gain == pytest.approx(expected, rel=1e-9)


def test_rejection_in_db(monkeypatch):
    corner = 1 / (2 * math.pi * 10e3 * 1e-9)
    monkeypatch.setattr(loop, "admittance", lambda *args, **kwargs: rc(10e3, 1e-9))
    assert loop.rejection(None, frequency=corner) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert loop.rejection(None, frequency=10 * corner) == pytest.approx(10 * math.log10(101), abs=1e-9)


def test_rejection_without_a_path_fails(monkeypatch):
    net = loop.Network(["vin", "vout"])
    net.conductance("vout", None, 1e-3)
    monkeypatch.setattr(loop, "admittance", lambda *args, **kwargs: net)
    with pytest.raises(ValueError, match="supply gain"):
        loop.rejection(None)


@pytest.mark.parametrize("own_first", [False, True])
def test_own_roots_are_left_out(own_first):
    fast, slow = 1e6, 1e3
    poles = [slow, fast] if own_first else [fast, slow]
    G = np.diag([1.0, 1.0])
    C = np.diag([1 / p for p in poles])
    kept = loop.roots(G, C, own=[0])
    assert kept == pytest.approx([-poles[1]])
    assert sorted(loop.roots(G, C).real) == pytest.approx(sorted(-p for p in poles))


def test_netlist_in_step():
    assert loop.check_netlist() == []


def test_missing_booster_device_fails(tmp_path):
    for path in (ROOT / "ip").glob("*.spice"):
        shutil.copy(path, tmp_path)
    core = tmp_path / "ldo_core.spice"
    lines = core.read_text().splitlines()
    core.write_text("\n".join(line for line in lines if not line.startswith(("xcps ", "xmbt "))) + "\n")
    wrong = loop.check_netlist(folder=tmp_path)
    assert any(line.startswith("ldo_core xcps w = None") for line in wrong)
    assert any(line.startswith("ldo_core xmbt l = None") for line in wrong)
    assert not any("xmb " in line for line in wrong)


@pytest.fixture
def table_folder(tmp_path, monkeypatch):
    for path in loop.tables.FOLDER.glob("gmid_*_tt.csv"):
        shutil.copy(path, tmp_path)
    shutil.copy(loop.tables.FOLDER / "replica_tt.csv", tmp_path)
    monkeypatch.setattr(loop.tables, "load", functools.partial(loop.tables.load, folder=tmp_path))
    monkeypatch.setattr(loop.tables, "load_replica", functools.partial(loop.tables.load_replica, folder=tmp_path))
    return tmp_path


def test_garbled_table_fails(table_folder):
    shutil.copy(CASES / "gmid_nfet_garbled_tt.csv", table_folder / "gmid_nfet_01v8_lvt_tt.csv")
    with pytest.raises(loop.tables.TableError):
        loop.circuit("tt", 1e-3, 100e-12)


def test_missing_table_fails(table_folder):
    (table_folder / "gmid_pfet_01v8_tt.csv").unlink()
    with pytest.raises(loop.tables.TableError, match="no such table"):
        loop.circuit("tt", 1e-3, 100e-12)


def test_missing_replica_table_fails(table_folder):
    (table_folder / "replica_tt.csv").unlink()
    with pytest.raises(loop.tables.TableError, match="no such table"):
        loop.circuit("tt", 1e-3, 100e-12)


@pytest.mark.parametrize("case", ["replica_ragged_tt.csv", "replica_holed_tt.csv"])
def test_garbled_replica_table_fails(table_folder, case):
    shutil.copy(CASES / case, table_folder / "replica_tt.csv")
    with pytest.raises(loop.tables.TableError):
        loop.circuit("tt", 1e-3, 100e-12)


# pass current over replica current in the psrr bench's operating point at tt
@pytest.mark.parametrize("load, share", [(10e-6, 289), (1e-3, 397), (4e-3, 590)])
def test_replica_share_follows_the_load(load, share):
    p = loop.circuit("tt", load, 100e-12)
    assert p["pass_current"] / p["bias"]["replica"] == pytest.approx(share, rel=0.03)


def test_replica_sits_on_its_load_line():
    p = loop.circuit("tt", 4e-3, 100e-12)
    point = p["bias"]["point"]
    current = point.replica_id
    vbn = loop.operating("nfet_01v8", "tt", 1.0, current, 12.0)["vgs"]
    assert point.drain == pytest.approx(vbn + current * loop.clamp_resistance("tt"), abs=2e-3)
    assert loop.tables.load_replica("tt").at(point.vsg, point.drain).replica_id == pytest.approx(current, rel=1e-3)


def test_replica_cascode_in_triode_near_the_clamp():
    # the bench gives xmrc gds/gm of 0.06 at 1 mA and 2.7 at 4 mA (tt)
    light = loop.circuit("tt", 1e-3, 100e-12)
    heavy = loop.circuit("tt", 4e-3, 100e-12)
    assert light["gds_replica_cascode"] < 0.2 * light["gm_replica_cascode"]
    assert heavy["gds_replica_cascode"] > 1.5 * heavy["gm_replica_cascode"]


def test_clamp_limits_the_replica(monkeypatch):
    free = loop.bias("tt", 4e-3)["replica"]
    monkeypatch.setattr(loop, "clamp_resistance", lambda corner, d=loop.DESIGN: 200e3)
    point = loop.bias("tt", 4e-3)["point"]
    vbn = loop.operating("nfet_01v8", "tt", 1.0, point.replica_id, 12.0)["vgs"]
    assert point.replica_id < 0.85 * free
    assert point.replica_id == pytest.approx((point.drain - vbn) / 200e3, rel=0.01)


def test_clamp_past_the_sweep_fails(monkeypatch):
    monkeypatch.setattr(loop, "clamp_resistance", lambda corner, d=loop.DESIGN: 1e6)
    with pytest.raises(ValueError, match="top of the replica sweep"):
        loop.bias("tt", 4e-3)


def test_pass_device_from_its_own_fingers():
    # the psrr bench's pass device at tt and 4 mA: gm 3.62 mS and gds 0.198 mS a unit
    p = loop.circuit("tt", 4e-3, 100e-12)
    assert p["gmp"] == pytest.approx(12 * 3.62e-3, rel=0.03)
    assert p["gdsp"] == pytest.approx(12 * 0.198e-3, rel=0.03)


def test_booster_gains_and_the_loop_does_not_see_it():
    p = loop.circuit("tt", 4e-3, 100e-12)
    assert loop.rejection(p) - loop.rejection(p, booster=False) > 6
    on, off = loop.break_margins(p), loop.break_margins(p, booster=False)
    for port in loop.BREAKS:
        assert on[port][0] == pytest.approx(off[port][0], abs=0.1)
        assert on[port][1] == pytest.approx(off[port][1], rel=0.01)

    # the low-passed vin's own corner is no root of the loop
    corner = p["g_lowpass"] / p["c_lowpass"]
    assert not np.any(np.isclose(np.abs(loop.closed_loop_roots(p)), corner, rtol=0.3))
