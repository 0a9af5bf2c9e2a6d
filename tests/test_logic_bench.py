import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
RUNNER = ROOT / "tb" / "run.py"

# patch: (the testbench catches it, the reset test catches it)
MUTANTS = {
    "tests/faults/strobe_edge.patch": (True, False),
    "tests/cases/logic/strobe_half_rate.patch": (True, False),
    "tests/cases/logic/strobe_first_edge_up.patch": (True, False),
    "tests/cases/logic/strobe_ignored.patch": (True, False),
    "tests/cases/logic/strobe_phase_kept.patch": (True, False),
    "tests/cases/logic/legs_swapped.patch": (True, False),
    "tests/cases/logic/lsb_first.patch": (True, False),
    "tests/cases/logic/shift_during_load.patch": (True, False),
    "tests/cases/logic/word_not_reset.patch": (True, True),
    "tests/cases/logic/reset_synchronous.patch": (True, True),
}


def run(out, *rtl):
    return subprocess.run([sys.executable, str(RUNNER), str(out), *map(str, rtl)], capture_output=True, text=True)


def figure(output, name):
    found = re.findall(rf"(?m)^{name} = (\d+)$", output)
    assert len(found) == 1, output
    return int(found[0])


def test_logic_passes(tmp_path):
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "errors") == 0
    assert figure(done.stdout, "unknown_outputs") == 0
    assert figure(done.stdout, "checks") > 10000


def test_every_case_is_listed():
    listed = {pathlib.Path(name).name for name in MUTANTS}
    assert {path.name for path in CASES.glob("*.patch")} | {"strobe_edge.patch"} == listed


@pytest.mark.parametrize("patch", sorted(MUTANTS))
def test_mutant_is_caught(tmp_path, patch):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(ROOT / patch)], check=True)
    done = run(tmp_path / "out", *sorted((tmp_path / "rtl").glob("*.sv")))
    assert done.returncode == 0, done.stderr
    bench, reset = MUTANTS[patch]
    assert (figure(done.stdout, "errors") > 0) == bench
    assert (figure(done.stdout, "unknown_outputs") > 0) == reset


@pytest.mark.parametrize("rtl", ["missing.sv", "garbled.sv", "other_module.sv"])
def test_bad_rtl_fails(tmp_path, rtl):
    done = run(tmp_path, CASES / rtl)
    assert done.returncode != 0
    assert "errors = " not in done.stdout


def test_no_arguments_fail():
    done = subprocess.run([sys.executable, str(RUNNER)], capture_output=True, text=True)
    assert done.returncode != 0
