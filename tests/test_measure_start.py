import pytest

from conftest import write_wrdata
from measure import start
from measure.data import MeasureError
from test_measure_loop import FREQUENCY, two_pole
from test_measure_stability import break_columns


def write_sample(run, name, fb_gain):
    folder = run / "spec" / "stability" / name
    folder.mkdir(parents=True)
    columns = {"frequency": FREQUENCY}
    columns.update(break_columns("gate", two_pole(1000, 1e3, 1e6)))
    columns.update(break_columns("fb", fb_gain))
    write_wrdata(folder / "stability.dat", columns)


@pytest.mark.parametrize("signs", [(1, -1, 1), (-1, 1, 1)])
def test_counts_the_wrong_sign(tmp_path, signs):
    for number, sign in enumerate(signs, start=1):
        write_sample(tmp_path, f"tt_iload_0.0_sample_{number}", sign * two_pole(1000, 1e3, 1e6))
    write_sample(tmp_path, "ss_cold_iload_0.0_sample_1", -two_pole(1000, 1e3, 1e6))
    rows = {group: (count, wrong, void) for group, count, wrong, void in start.count_rows(tmp_path, "fb")}
    assert rows == {"tt_iload_0.0": (3, 1, 0), "ss_cold_iload_0.0": (1, 1, 0)}


def test_phase_of_a_regenerative_start(tmp_path):
    write_sample(tmp_path, "tt_iload_0.0_sample_1", -two_pole(1000, 1e3, 1e6))
    phase = start.start_phase(tmp_path / "spec" / "stability" / "tt_iload_0.0_sample_1", "fb")
    assert abs(phase) == pytest.approx(180, abs=0.1)


def test_sample_without_data_is_counted_apart(tmp_path):
    write_sample(tmp_path, "tt_iload_0.0_sample_1", two_pole(1000, 1e3, 1e6))
    (tmp_path / "spec" / "stability" / "tt_iload_0.0_sample_2").mkdir()
    assert start.count_rows(tmp_path, "fb") == [("tt_iload_0.0", 2, 0, 1)]
    assert start.main(["fb", str(tmp_path)]) == 1


def test_missing_run(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        start.count_rows(tmp_path, "fb")
