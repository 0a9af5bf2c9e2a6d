import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, write_wrdata
from measure import benches
from measure.data import MeasureError
from test_measure_loop import FREQUENCY, probe_readings, two_pole, two_pole_answer


def figures(bench, folder):
    return dict(benches.run(bench, folder))


# regulation

def write_regulation(folder, vout, top=4e-3):
    load = np.linspace(0, top, len(vout))
    vout = np.array(vout)
    write_wrdata(folder / "regulation.dat", {
        "i-sweep": load, "v(vin)": np.full(len(vout), 1.8), "v(vout)": vout, "v(xdut.fb)": vout / 2,
    })


@pytest.mark.parametrize("order", [1, -1])
def test_regulation_extremes(tmp_path, order):
    write_regulation(tmp_path, [1.201, 1.199, 1.19, 1.21, 1.195][::order])
    result = figures("regulation", tmp_path)
    assert result["vout_min_v"] == pytest.approx(1.19)
    assert result["vout_max_v"] == pytest.approx(1.21)


def test_regulation_short_sweep_fails(tmp_path):
    write_regulation(tmp_path, [1.2, 1.2, 1.2], top=1e-3)
    with pytest.raises(MeasureError, match="0 to 4 mA"):
        figures("regulation", tmp_path)


def test_regulation_false_operating_point_fails(tmp_path):
    write_regulation(tmp_path, [1.2, 0.9, 1.2])
    with pytest.raises(MeasureError, match="1.0 to 1.4"):
        figures("regulation", tmp_path)


# quiescent

def test_quiescent_mean_is_weighted_by_time(tmp_path):
    # 10 uA up to 95 us in two samples, then 6 uA in a thousand
    time = np.concatenate(([0, 90e-6, 95e-6], np.linspace(95e-6 + 1e-12, 100e-6, 1000)))
    current = np.where(time <= 95e-6, 10e-6, 6e-6)
    write_wrdata(tmp_path / "quiescent.dat", {
        "time": time, "v(vin)": np.full(time.size, 1.8), "isupply": current,
        "v(vout)": np.full(time.size, 1.2),
    })
    assert figures("quiescent", tmp_path)["iq_ua"] == pytest.approx(8.0, abs=0.01)


def test_quiescent_missing_column_fails(tmp_path):
    time = np.linspace(0, 100e-6, 11)
    write_wrdata(tmp_path / "quiescent.dat", {
        "time": time, "v(vin)": np.full(11, 1.8), "v(vout)": np.full(11, 1.2),
    })
    with pytest.raises(MeasureError, match="isupply"):
        figures("quiescent", tmp_path)


# stability

def write_stability(folder, forward_gain, output_impedance, input_admittance):
    readings = probe_readings(forward_gain, output_impedance, input_admittance)
    columns = {"frequency": FREQUENCY}
    for loop_break in ["gate", "fb"]:
        for name, value in zip(["return_v", "forward_v", "return_i", "forward_i"], readings):
            columns[f"{loop_break}_{name}_re"] = value.real
            columns[f"{loop_break}_{name}_im"] = value.imag
    write_wrdata(folder / "stability.dat", columns)


def test_stability_of_a_loaded_two_pole_loop(tmp_path, cases):
    shutil.copy(cases / "op_point.dat", tmp_path / "op.dat")
    write_stability(tmp_path, two_pole(1000, 1e3, 1e6), 100e3, np.full(FREQUENCY.shape, 1 / 100e3))
    result = figures("stability", tmp_path)
    expected_margin, expected_crossover = two_pole_answer(500, 1e3, 1e6)
    assert result["pm_deg"] == pytest.approx(expected_margin, abs=0.2)
    assert result["crossover_hz"] == pytest.approx(expected_crossover, rel=5e-3)


def test_stability_needs_a_good_operating_point(tmp_path):
    write_stability(tmp_path, two_pole(1000, 1e3, 1e6), 100e3, np.full(FREQUENCY.shape, 1 / 100e3))
    with pytest.raises(MeasureError, match="op.dat: missing"):
        figures("stability", tmp_path)
    write_wrdata(tmp_path / "op.dat", {"vin": [1.8], "v(vin)": [1.8], "v(vout)": [300.0]})
    with pytest.raises(MeasureError, match="v\\(vout\\)"):
        figures("stability", tmp_path)


def test_stability_missing_column_fails(tmp_path, cases):
    shutil.copy(cases / "op_point.dat", tmp_path / "op.dat")
    write_wrdata(tmp_path / "stability.dat", {"frequency": FREQUENCY, "return_v_re": FREQUENCY})
    with pytest.raises(MeasureError, match="no column"):
        figures("stability", tmp_path)


# loadstep

def dip(time, centre, depth):
    return depth * np.exp(-(((time - centre) / 0.2e-6) ** 2))


def write_loadstep(folder, sign=1, dips=(), ripple=0.0, output="v(vout)"):
    time = np.round(np.linspace(0, 62e-6, 62001), 15)
    load = np.interp(time, [0, 20e-6, 21e-6, 41e-6, 42e-6, 62e-6], [10e-6, 10e-6, 4e-3, 4e-3, 10e-6, 10e-6])
    # the output starts to move 40 ns after each edge start at 20.01 and 41.01 us
    rise, fall = 20.05e-6, 41.05e-6
    tau = 0.5e-6
    vout = np.full(time.size, 1.2)
    loaded = (time >= rise) & (time < fall)
    vout[loaded] = 1.19 - 0.09 * np.exp(-(time[loaded] - rise) / tau)
    vout[loaded] += ripple * np.sin(2 * np.pi * 1e6 * time[loaded])
    released = time >= fall
    vout[released] = 1.2 + 0.05 * np.exp(-(time[released] - fall) / tau)
    for centre, depth in dips:
        vout -= dip(time, centre, depth)
    write_wrdata(folder / "loadstep.dat", {
        "time": time, "v(vin)": np.full(time.size, 1.8), output: vout, "iload": sign * load,
        "v(xdut.fb)": vout / 2,
    })


def test_loadstep_figures(tmp_path):
    write_loadstep(tmp_path)
    result = figures("loadstep", tmp_path)
    assert result["undershoot_mv"] == pytest.approx(100, abs=0.5)
    assert result["overshoot_mv"] == pytest.approx(50, abs=0.5)
    assert result["settle_us"] == pytest.approx(0.04 + 0.5 * np.log(30), abs=0.01)
    assert result["settle_fine_us"] == pytest.approx(0.04 + 0.5 * np.log(75), abs=0.01)
    assert result["release_low_v"] == pytest.approx(1.2, abs=1e-4)
    assert result["release_dip_mv"] == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("dips", [
    ((44e-6, 0.08), (47e-6, 0.03)),
    ((44e-6, 0.03), (47e-6, 0.08)),
])
def test_loadstep_release_dip_is_the_deepest_after_the_peak(tmp_path, dips):
    write_loadstep(tmp_path, dips=dips)
    result = figures("loadstep", tmp_path)
    assert result["release_dip_mv"] == pytest.approx(80, abs=0.5)
    assert result["release_low_v"] == pytest.approx(1.12, abs=5e-4)


def test_loadstep_release_dip_ignores_the_undershoot(tmp_path):
    write_loadstep(tmp_path, dips=((45e-6, 0.02),))
    result = figures("loadstep", tmp_path)
    assert result["undershoot_mv"] == pytest.approx(100, abs=0.5)
    assert result["release_dip_mv"] == pytest.approx(20, abs=0.5)


def test_loadstep_ripple_between_the_bands_delays_only_the_fine_settling(tmp_path):
    write_loadstep(tmp_path, ripple=2e-3)
    result = figures("loadstep", tmp_path)
    assert 0.04 + 0.5 * np.log(30) <= result["settle_us"] <= 0.04 + 0.5 * np.log(90)
    assert result["settle_fine_us"] > 20


def test_loadstep_without_the_output_fails(tmp_path):
    write_loadstep(tmp_path, output="v(out)")
    with pytest.raises(MeasureError, match="v\\(vout\\)"):
        figures("loadstep", tmp_path)


def test_loadstep_with_the_load_sign_swapped_fails(tmp_path):
    write_loadstep(tmp_path, sign=-1)
    with pytest.raises(MeasureError, match="rising"):
        figures("loadstep", tmp_path)


# psrr

PSRR_FREQUENCY = np.logspace(2, 8, 121)


def booster_gains(frequency):
    """Booster on: one zero at 1 kHz. Booster off: a second zero at 100 kHz, 20.04 dB worse at 1 MHz."""
    on = 1e-3 * np.sqrt(1 + (frequency / 1e3) ** 2)
    return on, on * np.sqrt(1 + (frequency / 1e5) ** 2)


def write_psrr(folder, cases, top=1e8, swapped=False, states=("op_booster_on.dat", "op_booster_off.dat")):
    for name, state in zip(["op.dat", "op_off.dat"], states):
        if state is not None:
            shutil.copy(cases / state, folder / name)
    frequency = PSRR_FREQUENCY[PSRR_FREQUENCY <= top * (1 + 1e-9)]
    on, off = booster_gains(frequency)
    if swapped:
        on, off = off, on
    write_wrdata(folder / "psrr.dat", {"frequency": frequency, "gain": on, "gain_off": off})


def test_psrr_points(tmp_path, cases):
    write_psrr(tmp_path, cases)
    result = figures("psrr", tmp_path)
    assert result["psrr_1k_db"] == pytest.approx(60 - 10 * np.log10(2), abs=0.01)
    assert result["psrr_100k_db"] == pytest.approx(20.0, abs=0.01)
    assert result["psrr_1meg_db"] == pytest.approx(0.0, abs=0.01)
    assert result["psrr_1k_off_db"] == pytest.approx(60 - 10 * np.log10(2), abs=0.01)
    assert result["psrr_100k_off_db"] == pytest.approx(20 - 10 * np.log10(2), abs=0.01)
    assert result["psrr_1meg_off_db"] == pytest.approx(-10 * np.log10(101), abs=0.01)
    assert result["boost_gain_1meg_db"] == pytest.approx(10 * np.log10(101), abs=0.01)


def test_psrr_booster_that_loses_has_a_negative_gain(tmp_path, cases):
    write_psrr(tmp_path, cases, swapped=True)
    result = figures("psrr", tmp_path)
    assert result["psrr_1meg_db"] == pytest.approx(-10 * np.log10(101), abs=0.01)
    assert result["psrr_1meg_off_db"] == pytest.approx(0.0, abs=0.01)
    assert result["boost_gain_1meg_db"] == pytest.approx(-10 * np.log10(101), abs=0.01)


def test_psrr_short_sweep_fails(tmp_path, cases):
    write_psrr(tmp_path, cases, top=1e5)
    with pytest.raises(MeasureError, match="outside the sweep"):
        figures("psrr", tmp_path)


@pytest.mark.parametrize("states", [(None, "op_booster_off.dat"), ("op_booster_on.dat", None)])
def test_psrr_without_an_operating_point_fails(tmp_path, cases, states):
    write_psrr(tmp_path, cases, states=states)
    with pytest.raises(MeasureError, match="missing"):
        figures("psrr", tmp_path)


@pytest.mark.parametrize("states", [
    ("op_booster_off.dat", "op_booster_off.dat"), ("op_booster_on.dat", "op_booster_on.dat"),
    ("op_booster_off.dat", "op_booster_on.dat"),
])
def test_psrr_with_the_booster_in_the_wrong_state_fails(tmp_path, cases, states):
    write_psrr(tmp_path, cases, states=states)
    with pytest.raises(MeasureError, match="boost_off"):
        figures("psrr", tmp_path)


def test_psrr_false_operating_point_fails(tmp_path, cases):
    write_psrr(tmp_path, cases)
    write_wrdata(tmp_path / "op_off.dat", {"vin": [1.8], "v(vin)": [1.8], "v(vout)": [300.0], "v(boost_off)": [1.8]})
    with pytest.raises(MeasureError, match="v\\(vout\\)"):
        figures("psrr", tmp_path)


def test_psrr_without_the_booster_off_run_fails(tmp_path, cases):
    write_psrr(tmp_path, cases)
    frequency = PSRR_FREQUENCY
    write_wrdata(tmp_path / "psrr.dat", {"frequency": frequency, "gain": booster_gains(frequency)[0]})
    with pytest.raises(MeasureError, match="gain_off"):
        figures("psrr", tmp_path)


def test_psrr_garbled_sweep_fails(tmp_path, cases):
    write_psrr(tmp_path, cases)
    lines = (tmp_path / "psrr.dat").read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    (tmp_path / "psrr.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="unreadable number"):
        figures("psrr", tmp_path)


def test_psrr_zero_gain_fails(tmp_path, cases):
    write_psrr(tmp_path, cases)
    frequency = PSRR_FREQUENCY
    on, off = booster_gains(frequency)
    off[60] = 0.0
    write_wrdata(tmp_path / "psrr.dat", {"frequency": frequency, "gain": on, "gain_off": off})
    with pytest.raises(MeasureError, match="positive"):
        figures("psrr", tmp_path)


# startup

def test_startup_figures(tmp_path):
    time = np.linspace(0, 40e-6, 40001)
    vin = np.clip(time / 10e-6, 0, 1) * 1.8
    micro = time * 1e6
    vout = 1.2 * (1 - np.exp(-micro / 2)) + 0.05 * np.exp(-((micro - 15) ** 2) / (2 * 0.5**2))
    vout = np.minimum(vout, vin)
    write_wrdata(tmp_path / "startup.dat", {
        "time": time, "v(vin)": vin, "v(vout)": vout, "v(xdut.fb)": vout / 2,
    })
    result = figures("startup", tmp_path)
    assert result["peak_v"] == pytest.approx(1.2 * (1 - np.exp(-7.5)) + 0.05, abs=1e-4)
    assert result["settle_us"] == pytest.approx(15 + np.sqrt(0.5 * np.log(0.05 / 0.012)), abs=0.02)


# testsink

def write_testsink(folder, facts="enable v(sink_4m)\nbeneath v(sink_10u)\n", direction=1):
    time = np.linspace(0, 20e-6, 20001)
    enable = np.interp(time, [0, 4e-6, 4.01e-6, 15e-6, 15.01e-6, 20e-6], [0, 0, 1.8, 1.8, 0, 0])
    beneath = np.interp(time, [0, 1e-6, 1.01e-6, 20e-6], [0, 0, 1.8, 1.8])
    start, stop = 4.005e-6, 15.005e-6
    current = np.where(time > start, 4e-3 * (1 - np.exp(-(time - start) / 0.3e-6)), 0.0)
    current = np.where(time > stop, current * np.exp(-(time - stop) / 0.3e-6), current)
    if direction < 0:
        current = 4e-3 - current
    write_wrdata(folder / "testsink.dat", {
        "time": time, "v(vin)": np.full(time.size, 1.8), "isink": current,
        "isupply": np.zeros(time.size), "v(sink_4m)": enable, "v(sink_10u)": beneath,
        "v(vout)": np.full(time.size, 1.2),
    })
    (folder / "testsink.txt").write_text(facts)


def test_testsink_figures(tmp_path):
    write_testsink(tmp_path)
    result = figures("testsink", tmp_path)
    assert result["i4m_ma"] == pytest.approx(4.0, abs=0.01)
    assert result["edge_us"] == pytest.approx(0.3 * np.log(9), abs=0.005)


def test_testsink_falling_current_fails(tmp_path):
    write_testsink(tmp_path, direction=-1)
    with pytest.raises(MeasureError, match="does not rise"):
        figures("testsink", tmp_path)


@pytest.mark.parametrize("facts", [
    "", "enable sink_4m\nbeneath v(sink_10u)\n", "enable v(sink_4m)\nbeneath v(sink_10u)\nwindow 1 2 x\n",
    "enable v(sink_1m)\nbeneath v(sink_10u)\n", "enable v(sink_4m)\n",
])
def test_testsink_bad_facts_fail(tmp_path, facts):
    write_testsink(tmp_path, facts=facts)
    with pytest.raises(MeasureError):
        figures("testsink", tmp_path)


# observe

@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_observe_error(tmp_path, offset):
    time = np.linspace(0, 5e-6, 5001)
    vout = np.full(time.size, 1.2)
    tester = np.where(time < 4e-6, 1.19, 1.2 + offset)
    write_wrdata(tmp_path / "observe.dat", {
        "time": time, "v(vin)": np.full(time.size, 1.8), "v(vout)": vout, "v(tst_out)": tester,
    })
    assert figures("observe", tmp_path)["error_mv"] == pytest.approx(2.0, abs=0.01)


def test_observe_error_is_a_mean_of_magnitudes(tmp_path):
    time = np.linspace(0, 5e-6, 5001)
    vout = np.full(time.size, 1.2)
    tester = 1.2 + 2e-3 * np.sign(np.sin(2 * np.pi * time / 0.1e-6) + 1e-9)
    write_wrdata(tmp_path / "observe.dat", {
        "time": time, "v(vin)": np.full(time.size, 1.8), "v(vout)": vout, "v(tst_out)": tester,
    })
    assert figures("observe", tmp_path)["error_mv"] == pytest.approx(2.0, rel=0.05)


# system

def write_system(folder, observe_closed=True, step=4e-3, facts=None):
    time = np.linspace(0, 100e-6, 10001)
    vout = np.full(time.size, 1.2)
    vout[(time >= 10e-6) & (time <= 20e-6)] = 1.205
    vout[(time >= 40e-6) & (time <= 50e-6)] = 1.188
    tester = np.full(time.size, 0.9)
    switch = np.zeros(time.size)
    if observe_closed:
        closed = (time >= 35e-6) & (time <= 55e-6)
        switch[closed] = 1.8
        tester[closed] = 1.18
    supply = np.where((time >= 35e-6) & (time <= 55e-6), 10e-6 + step, 10e-6)
    write_wrdata(folder / "system.dat", {
        "time": time, "v(vin)": np.full(time.size, 1.8), "v(vout)": vout, "v(tst_out)": tester,
        "v(obs_en)": switch, "isupply": supply,
    })
    if facts is None:
        facts = ("window 40e-6 50e-6 load4m\nwindow 10e-6 20e-6 idle\nstep 30e-6 60e-6\nobserve v(obs_en)\n"
                 "reading idle load4m\n")
    (folder / "system.txt").write_text(facts)


def test_system_error_counts_the_closed_test_pin(tmp_path):
    write_system(tmp_path)
    assert figures("system", tmp_path)["vout_error_mv"] == pytest.approx(20.0, abs=1e-6)


def test_system_error_skips_the_open_test_pin(tmp_path):
    write_system(tmp_path, observe_closed=False)
    assert figures("system", tmp_path)["vout_error_mv"] == pytest.approx(12.0, abs=1e-6)


def test_system_error_windows_in_either_order(tmp_path):
    facts = "reading idle load4m\nobserve v(obs_en)\nstep 30e-6 60e-6\nwindow 10e-6 20e-6 idle\nwindow 40e-6 50e-6 load4m\n"
    write_system(tmp_path, facts=facts)
    assert figures("system", tmp_path)["vout_error_mv"] == pytest.approx(20.0, abs=1e-6)


def test_system_without_the_load_step_fails(tmp_path):
    write_system(tmp_path, step=2e-3)
    with pytest.raises(MeasureError, match="under 3 mA"):
        figures("system", tmp_path)


def test_system_reading_is_the_supply_rise_between_its_windows(tmp_path):
    write_system(tmp_path)
    assert figures("system", tmp_path)["sink_reading_ma"] == pytest.approx(4.0, abs=1e-6)


def test_system_reading_counts_half_a_window_in_the_load(tmp_path):
    facts = ("window 30e-6 40e-6 half\nwindow 10e-6 20e-6 idle\nstep 30e-6 60e-6\nobserve v(obs_en)\n"
             "reading idle half\n")
    write_system(tmp_path, step=6e-3, facts=facts)
    assert figures("system", tmp_path)["sink_reading_ma"] == pytest.approx(3.0, abs=0.005)


def test_system_reading_with_its_windows_swapped_fails(tmp_path):
    facts = ("window 40e-6 50e-6 load4m\nwindow 10e-6 20e-6 idle\nstep 30e-6 60e-6\nobserve v(obs_en)\n"
             "reading load4m idle\n")
    write_system(tmp_path, facts=facts)
    with pytest.raises(MeasureError, match="does not rise"):
        figures("system", tmp_path)


GOOD_WINDOWS = "window 10e-6 20e-6 idle\nwindow 40e-6 50e-6 load4m\n"
GOOD_READING = "reading idle load4m\n"


@pytest.mark.parametrize("facts, match", [
    (GOOD_WINDOWS + "step 30e-6 60e-6\n" + GOOD_READING, "observe"),
    (GOOD_WINDOWS + "observe v(obs_en)\n" + GOOD_READING, "step line"),
    ("step 30e-6 60e-6\nobserve v(obs_en)\n", "no window"),
    ("window 20e-6 10e-6 idle\nwindow 40e-6 50e-6 load4m\nstep 30e-6 60e-6\nobserve v(obs_en)\n" + GOOD_READING,
     "ends before"),
    (GOOD_WINDOWS + "step 30e-6 60e-6\nobserve v(obs_en)\n" + GOOD_READING + "settle 1\n", "unknown line"),
    ("window 10e-6 later idle\nwindow 40e-6 50e-6 load4m\nstep 30e-6 60e-6\nobserve v(obs_en)\n" + GOOD_READING,
     "unreadable time"),
    (GOOD_WINDOWS + "step 30e-6 60e-6\nobserve v(obs_en)\n", "reading line"),
    (GOOD_WINDOWS + "step 30e-6 60e-6\nobserve v(obs_en)\nreading idle load\n", "no window 'load'"),
    (GOOD_WINDOWS + "step 30e-6 60e-6\nobserve v(obs_en)\nreading idle\n", "needs 2 fields"),
    ("window 10e-6 20e-6 idle\nwindow 40e-6 50e-6 idle\nstep 30e-6 60e-6\nobserve v(obs_en)\nreading idle idle\n",
     "named twice"),
])
def test_system_bad_facts_fail(tmp_path, facts, match):
    write_system(tmp_path, facts=facts)
    with pytest.raises(MeasureError, match=match):
        figures("system", tmp_path)


# command line

def post(bench, folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "measure", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    write_regulation(tmp_path, [1.2, 1.19, 1.21])
    result = post("regulation", tmp_path)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["vout_min_v = 1.19", "vout_max_v = 1.21"]


def test_command_failure_prints_no_figure(tmp_path):
    write_regulation(tmp_path, [1.2, 1.5, 1.21])
    result = post("regulation", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "v(vout)" in result.stderr


def test_command_prints_the_psrr_rows_names(tmp_path, cases):
    write_psrr(tmp_path, cases)
    result = post("psrr", tmp_path)
    assert result.returncode == 0
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == [
        "psrr_1k_db", "psrr_100k_db", "psrr_1meg_db", "psrr_1k_off_db", "psrr_100k_off_db", "psrr_1meg_off_db",
        "boost_gain_1meg_db",
    ]


def test_command_without_a_run_folder_fails(tmp_path):
    assert post("regulation", None).returncode != 0
    assert post("regulation", tmp_path).returncode != 0
    assert post("nobench", tmp_path).returncode != 0


# ladder_ac

DIVIDER_FREQUENCY = np.logspace(3, 8, 101)


def lagging_divider(pole):
    return 0.5 / (1 + 1j * DIVIDER_FREQUENCY / pole)


def test_divider_flat_has_no_error():
    gain, phase = benches.divider_error(DIVIDER_FREQUENCY, np.full(101, 0.5 + 0j), 0.5, 10e6)
    assert gain == pytest.approx(0, abs=1e-9)
    assert phase == pytest.approx(0, abs=1e-9)


def test_divider_pole_at_ten_megahertz():
    # one pole at 10 MHz: 3.01 dB low and 45 degrees late at 10 MHz
    gain, phase = benches.divider_error(DIVIDER_FREQUENCY, lagging_divider(10e6), 0.5, 10e6)
    assert gain == pytest.approx(3.0103, abs=1e-3)
    assert phase == pytest.approx(45.0, abs=1e-6)


def test_divider_error_ignores_what_lies_above_the_band():
    gain, phase = benches.divider_error(DIVIDER_FREQUENCY, lagging_divider(100e6), 0.5, 10e6)
    assert gain == pytest.approx(10 * np.log10(1.01), abs=1e-4)
    assert phase == pytest.approx(np.degrees(np.arctan(0.1)), abs=1e-6)


def test_divider_ratio_of_one_third_is_an_error():
    gain, _ = benches.divider_error(DIVIDER_FREQUENCY, np.full(101, 1 / 3 + 0j), 0.5, 10e6)
    assert gain == pytest.approx(20 * np.log10(1.5), abs=1e-9)


def test_divider_inverted_is_a_half_turn_late():
    _, phase = benches.divider_error(DIVIDER_FREQUENCY, np.full(101, -0.5 + 0j), 0.5, 10e6)
    assert phase == pytest.approx(180.0)


def test_divider_short_sweep_fails():
    with pytest.raises(MeasureError, match="reach"):
        benches.divider_error(DIVIDER_FREQUENCY[:50], lagging_divider(10e6)[:50], 0.5, 10e6)


def write_ladder_ac(folder, ratio, vout=1.2):
    write_wrdata(folder / "op.dat", {"vin": [1.8], "v(vin)": [1.8], "v(vout)": [vout], "v(fb)": [vout / 2]})
    write_wrdata(folder / "ladder_ac.dat", {
        "frequency": DIVIDER_FREQUENCY, "ratio_re": ratio.real, "ratio_im": ratio.imag,
    })


def test_ladder_ac_bench(tmp_path):
    write_ladder_ac(tmp_path, lagging_divider(10e6))
    result = figures("ladder_ac", tmp_path)
    assert result["divider_gain_error_db"] == pytest.approx(3.0103, abs=1e-3)
    assert result["divider_phase_error_deg"] == pytest.approx(45.0, abs=1e-3)


def test_ladder_ac_false_operating_point_fails(tmp_path):
    write_ladder_ac(tmp_path, lagging_divider(10e6), vout=300.0)
    with pytest.raises(MeasureError):
        figures("ladder_ac", tmp_path)


def test_ladder_ac_missing_column_fails(tmp_path):
    write_ladder_ac(tmp_path, lagging_divider(10e6))
    text = (tmp_path / "ladder_ac.dat").read_text().replace("ratio_im", "ratio_xx")
    (tmp_path / "ladder_ac.dat").write_text(text)
    with pytest.raises(MeasureError):
        figures("ladder_ac", tmp_path)
