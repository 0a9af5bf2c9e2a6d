import importlib.util
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

# flow/ is a folder of scripts, not a package
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

FLOW_CASES = CASES / "flow"


def final_log():
    return (FLOW_CASES / "final.log").read_text()


def swap_corners(text):
    return text.replace(" slow ", " corner ").replace(" fast ", " slow ").replace(" corner ", " fast ")


# slack

@pytest.mark.parametrize("order", ["as written", "swapped"])
def test_worst_slacks(order):
    text = final_log() if order == "as written" else swap_corners(final_log())
    assert run.worst_slacks(text) == (45.9802, 0.1385)


def test_negative_slack_keeps_its_sign():
    text = final_log().replace("hold_slack slow 0.7623", "hold_slack slow -0.2500")
    assert run.worst_slacks(text) == (45.9802, -0.25)


@pytest.mark.parametrize("old, new", [
    ("hold_slack fast 0.1385\n", ""),
    ("setup_slack slow 45.9802", "setup_slack slow nan"),
    ("setup_slack fast 49.0297", "setup_slack fast INF"),
    ("hold_slack slow 0.7623", "hold_slack slow 0.76ns"),
    ("hold_slack fast 0.1385", "hold_slack fast 0.1385\nhold_slack fast 0.2000"),
    ("constraints_complete 1", "constraints_complete 0"),
    ("constraints_complete 1\n", ""),
])
def test_garbled_slack_fails(old, new):
    text = final_log()
    assert old in text
    with pytest.raises(run.FlowError):
        run.worst_slacks(text.replace(old, new))


# violations

def test_antenna_violations():
    assert run.antenna_violations(final_log()) == 3
    with pytest.raises(run.FlowError):
        run.antenna_violations(final_log().replace("antenna_nets 3", "antenna_nets"))


def test_route_violations():
    assert run.route_violations(FLOW_CASES / "route_drc_two.rpt", FLOW_CASES / "route_two.log") == 2
    assert run.route_violations(FLOW_CASES / "route_drc_clean.rpt", FLOW_CASES / "route_clean.log") == 0


@pytest.mark.parametrize("report, log", [
    ("route_drc_two.rpt", "route_clean.log"),
    ("route_drc_clean.rpt", "route_two.log"),
    ("route_drc_garbled.rpt", "route_clean.log"),
    ("route_drc_missing.rpt", "route_clean.log"),
    ("route_drc_clean.rpt", "final.log"),
])
def test_route_violations_garbled(report, log):
    with pytest.raises(run.FlowError):
        run.route_violations(FLOW_CASES / report, FLOW_CASES / log)


def test_drc_violations():
    assert run.drc_violations(FLOW_CASES / "drc_three.lyrdb") == 3
    assert run.drc_violations(FLOW_CASES / "drc_clean.lyrdb") == 0


@pytest.mark.parametrize("name", ["drc_no_items.lyrdb", "drc_truncated.lyrdb", "drc_missing.lyrdb", "final.log"])
def test_drc_violations_garbled(name):
    with pytest.raises(run.FlowError):
        run.drc_violations(FLOW_CASES / name)


# the script on the reports of a finished run

def finished_run(folder, drc="drc_three.lyrdb"):
    reports = folder / "reports" / "sky130hd" / run.DESIGN / "base"
    logs = folder / "logs" / "sky130hd" / run.DESIGN / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(FLOW_CASES / "final.log", folder / "final.log")
    shutil.copy(FLOW_CASES / "route_drc_two.rpt", reports / "5_route_drc.rpt")
    shutil.copy(FLOW_CASES / "route_two.log", logs / "5_2_route.log")
    shutil.copy(FLOW_CASES / drc, reports / "6_drc.lyrdb")


def read_reports(folder):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "run.py"), "--reports-only", "--work", str(folder)],
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    finished_run(tmp_path)
    result = read_reports(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["setup_slack_ns = 45.9802", "hold_slack_ns = 0.1385", "violations = 8"]


@pytest.mark.parametrize("missing", ["final.log", "reports/sky130hd/ldo_test_logic/base/6_drc.lyrdb",
                                     "logs/sky130hd/ldo_test_logic/base/5_2_route.log"])
def test_script_fails_without_a_report(tmp_path, missing):
    finished_run(tmp_path, drc="drc_clean.lyrdb")
    (tmp_path / missing).unlink()
    result = read_reports(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout
