import numpy as np
import pytest

from conftest import write_wrdata
from measure import benches
from measure.benches import system_undershoot
from measure.data import MeasureError


def figures(bench, folder):
    return dict(benches.run(bench, folder))


def ramp(time, start, duration):
    return np.clip((time - start) / duration, 0.0, 1.0)


# testsink: 10 uA from 1 us, 4 mA enabled from 4 us to 12 us. The step is a
# linear ramp 0.05 us after the enable over 1 us (10% at 0.15 us, 10 to 90% in
# 0.8 us), the release a linear ramp 0.1 us after the enable over 1.5 us
# (90 to 10% in 1.2 us), and the lower leg drops to 9 uA after the release.

def write_sink(folder, facts="enable v(en_4m)\nbeneath v(en_10u)\n", beneath_on=1e-6, beneath_off=None,
               end=16e-6, supply=True):
    time = np.linspace(0, end, int(round(end / 1e-9)) + 1)
    enable = 1.8 * (ramp(time, 4e-6, 1e-9) - ramp(time, 12e-6, 1e-9))
    beneath = 1.8 * ramp(time, beneath_on, 1e-9)
    if beneath_off is not None:
        beneath -= 1.8 * ramp(time, beneath_off, 1e-9)
    lower = np.where(time < 1e-6, -3e-9, np.where(time < 13.6e-6, 10e-6, 9e-6))
    upper = 4e-3 * (ramp(time, 4.05e-6, 1e-6) - ramp(time, 12.1e-6, 1.5e-6))
    columns = {
        "time": time, "v(vin)": np.full(time.size, 1.8), "isink": lower + upper,
        "v(en_4m)": enable, "v(en_10u)": beneath,
    }
    if supply:
        columns["isupply"] = np.where(time < 1e-6, 2e-9, 3e-6)
    write_wrdata(folder / "testsink.dat", columns)
    (folder / "testsink.txt").write_text(facts)


def test_testsink_known_answers(tmp_path):
    write_sink(tmp_path)
    result = figures("testsink", tmp_path)
    assert result["i4m_ma"] == pytest.approx(4.01, abs=1e-4)
    assert result["edge_us"] == pytest.approx(0.8, abs=0.002)
    assert result["delay_us"] == pytest.approx(0.15, abs=0.002)
    assert result["fall_us"] == pytest.approx(1.2, abs=0.002)
    assert result["i10u_ua"] == pytest.approx(10.0, abs=1e-3)
    assert result["i10u_after_ua"] == pytest.approx(9.0, abs=1e-3)
    # magnitudes of -3 nA from vout and 2 nA from the supply
    assert result["idle_na"] == pytest.approx(5.0, abs=0.01)


@pytest.mark.parametrize("facts", [
    "enable v(en_4m)\n",
    "enable v(en_4m)\nbeneath v(en_1m)\n",
    "enable v(en_4m)\nbeneath en_10u\n",
    "enable v(en_4m)\nbeneath v(en_10u)\nbeneath v(en_10u)\n",
])
def test_testsink_garbled_facts_fail(tmp_path, facts):
    write_sink(tmp_path, facts=facts)
    with pytest.raises(MeasureError):
        figures("testsink", tmp_path)


def test_testsink_lower_leg_enabled_late_fails(tmp_path):
    write_sink(tmp_path, beneath_on=3e-6)
    with pytest.raises(MeasureError, match="not high"):
        figures("testsink", tmp_path)


def test_testsink_lower_leg_released_fails(tmp_path):
    write_sink(tmp_path, beneath_off=8e-6)
    with pytest.raises(MeasureError, match="stay high"):
        figures("testsink", tmp_path)


def test_testsink_missing_supply_fails(tmp_path):
    write_sink(tmp_path, supply=False)
    with pytest.raises(MeasureError, match="isupply"):
        figures("testsink", tmp_path)


def test_testsink_short_trace_fails(tmp_path):
    write_sink(tmp_path, end=14e-6)
    with pytest.raises(MeasureError, match="within 1 us"):
        figures("testsink", tmp_path)


# system undershoot: settled 1.199 V at 10 uA, 1.203 V with observe closed just
# before the step, dips to 1.100 V and 1.150 V in the step

def system_trace(first_dip, second_dip):
    time = np.linspace(0, 70e-6, 70001)
    vout = np.full(time.size, 1.2)
    vout[(time >= 30e-6) & (time <= 36e-6)] = 1.199
    vout[(time >= 40e-6) & (time <= 45e-6)] = 1.203
    vout[(time >= 47e-6) & (time <= 47.2e-6)] = first_dip
    vout[(time >= 52e-6) & (time <= 52.2e-6)] = second_dip
    return time, vout


@pytest.mark.parametrize("dips", [(1.100, 1.150), (1.150, 1.100)])
def test_undershoot_from_the_last_settled_window(dips):
    time, vout = system_trace(*dips)
    windows = [(10e-6, 20e-6), (30e-6, 35e-6), (40e-6, 45e-6), (62e-6, 65e-6)]
    assert system_undershoot(time, vout, windows, (45e-6, 60e-6)) == pytest.approx(0.103, abs=1e-6)


def test_undershoot_ignores_windows_after_the_step_start():
    time, vout = system_trace(1.1, 1.15)
    windows = [(30e-6, 35e-6), (44e-6, 50e-6)]
    assert system_undershoot(time, vout, windows, (45e-6, 60e-6)) == pytest.approx(0.099, abs=1e-6)


def test_undershoot_without_a_window_before_the_step_fails():
    time, vout = system_trace(1.1, 1.15)
    with pytest.raises(MeasureError, match="no window ends before"):
        system_undershoot(time, vout, [(46e-6, 50e-6)], (45e-6, 60e-6))


def test_undershoot_step_outside_the_trace_fails():
    time, vout = system_trace(1.1, 1.15)
    with pytest.raises(MeasureError, match="not inside the trace"):
        system_undershoot(time, vout, [(40e-6, 45e-6)], (45e-6, 80e-6))


def write_system(folder, facts):
    time, vout = system_trace(1.1, 1.15)
    supply = np.where((time >= 46e-6) & (time <= 66e-6), 4.01e-3, 10e-6)
    write_wrdata(folder / "system.dat", {
        "time": time, "v(vin)": np.full(time.size, 1.8), "v(vout)": vout,
        "v(tst_out)": vout, "v(obs_en)": np.where(time >= 38e-6, 1.8, 0.0), "isupply": supply,
    })
    (folder / "system.txt").write_text(facts)


@pytest.mark.parametrize("order", [1, -1])
def test_system_prints_the_undershoot(tmp_path, order):
    lines = ["window 10e-6 20e-6 reset", "window 30e-6 35e-6 sink10u", "window 40e-6 45e-6 observe10u",
             "window 62e-6 65e-6 sink4m", "step 45e-6 60e-6", "observe v(obs_en)", "reading observe10u sink4m"]
    write_system(tmp_path, "\n".join(lines[::order]) + "\n")
    result = figures("system", tmp_path)
    assert result["undershoot_mv"] == pytest.approx(103.0, abs=1e-3)
    assert result["vout_error_mv"] == pytest.approx(3.0, abs=1e-3)
    assert result["sink_reading_ma"] == pytest.approx(4.0, abs=1e-6)


def test_system_with_no_window_before_the_step_fails(tmp_path):
    write_system(tmp_path, "window 62e-6 65e-6 sink4m\nwindow 44e-6 46e-6 idle\nstep 45e-6 60e-6\n"
                           "observe v(obs_en)\nreading idle sink4m\n")
    with pytest.raises(MeasureError, match="no window ends before"):
        figures("system", tmp_path)
