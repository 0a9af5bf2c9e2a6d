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
