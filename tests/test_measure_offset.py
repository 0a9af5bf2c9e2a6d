import pytest

from measure.benches import offset
from measure.data import MeasureError


def test_offset_known_answer_and_sign(cases):
    figures = dict(offset(cases / "offset_sweep"))
    assert figures["offset_noload_mv"] == pytest.approx(1.2, abs=1e-6)
    assert figures["offset_4ma_mv"] == pytest.approx(-0.5, abs=1e-6)


def test_offset_refuses_a_false_point(cases):
    with pytest.raises(MeasureError, match="v\\(vout\\)"):
        offset(cases / "offset_false")


def test_offset_needs_both_loads(cases):
    with pytest.raises(MeasureError, match="0.004 A"):
        offset(cases / "offset_no4ma")


def test_offset_garbled_file_fails(cases):
    with pytest.raises(MeasureError, match="unreadable number"):
        offset(cases / "offset_garbled")
