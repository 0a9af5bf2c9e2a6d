import os

import numpy as np
import pytest

from model import records
from model.records import RecordError, peak_to_peak, read_parameters, step_undershoot


def test_undershoot_of_a_known_dip():
    time = np.linspace(0, 40e-6, 4001)
    vout = 1.2 - 0.1 * np.exp(-(((time - 21e-6) / 0.3e-6) ** 2)) + 0.05 * (time < 19e-6)
    assert step_undershoot(time, vout, 20e-6) == pytest.approx(0.1, rel=1e-3)
    assert step_undershoot(time, 2.4 - vout, 20e-6) == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(RecordError):
        step_undershoot(time, vout, 50e-6)


def test_peak_to_peak_of_a_known_sine():
    time = np.linspace(0, 10e-6, 10001)
    vout = 1.2 + 0.004 * np.sin(2 * np.pi * 1e6 * time) + 0.1 * (time < 5e-6)
    assert peak_to_peak(time, vout, 6e-6) == pytest.approx(0.008, rel=1e-3)
    with pytest.raises(RecordError):
        peak_to_peak(time, vout, 9.999e-6)


def test_parameters_file_read_and_garbage_refused(tmp_path):
    good = tmp_path / "parameters.txt"
    good.write_text("cc1 9.8e-13\ncout 1e-10\n")
    assert read_parameters(good) == {"cc1": 9.8e-13, "cout": 1e-10}
    bad = tmp_path / "bad.txt"
    bad.write_text("cc1 9.8e-13 extra\n")
    with pytest.raises(RecordError):
        read_parameters(bad)
    bad.write_text("cc1 one\n")
    with pytest.raises(RecordError):
        read_parameters(bad)
    with pytest.raises(OSError):
        read_parameters(tmp_path / "missing.txt")


def stub_ngspice(folder, fails_with):
    """An ngspice on PATH that fails for decks whose power-up step is in fails_with, and else
    writes a two-column trace with vout at 1.2 V."""
    stub = folder / "bin" / "ngspice"
    stub.parent.mkdir()
    stub.write_text("#!/bin/sh\n"
                    f"for step in {' '.join(fails_with) or 'none'}; do\n"
                    "  grep -q \"optran 0 0 0 $step \" \"$2\" && { echo 'Error: Transient op failed'; exit 1; }\n"
                    "done\n"
                    "printf ' time v(vout)\\n 0 1.2\\n 1e-06 1.2\\n' > run.dat\n")
    stub.chmod(0o755)
    return stub.parent


def make_deck(step):
    return f"title\n.control\noptran 0 0 0 {step} 100u 0\nwrdata run.dat v(vout)\n.endc\n"


@pytest.mark.parametrize("fails_with, used", [((), "300n"), (("300n",), "1u"), (("300n", "1u"), "100n")])
def test_simulate_takes_the_first_power_up_step_that_runs(tmp_path, monkeypatch, fails_with, used):
    monkeypatch.setenv("PATH", f"{stub_ngspice(tmp_path, fails_with)}:{os.environ['PATH']}")
    time, vout = records.simulate(tmp_path, "run", make_deck)
    assert list(vout) == [1.2, 1.2]
    assert f"optran 0 0 0 {used} 100u 0" in (tmp_path / "run.sp").read_text()


def test_simulate_fails_when_no_power_up_step_runs(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{stub_ngspice(tmp_path, records.POWER_STEPS)}:{os.environ['PATH']}")
    with pytest.raises(RecordError, match="every power-up step"):
        records.simulate(tmp_path, "run", make_deck)
