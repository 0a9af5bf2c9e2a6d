#!/usr/bin/env python3
"""Runs the test logic through the stock OpenROAD flow on sky130hd and prints its slack and violations."""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "ldo_test_logic"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text(errors="replace")


def worst_slacks(text):
    """Worst setup and hold slack in ns over both corners, from the log of final.tcl."""
    found = {}
    for kind, corner, value in re.findall(r"^(setup|hold)_slack (\S+) (\S+)\s*$", text, re.M):
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{kind} slack at {corner} is not a number: {value}") from None
        if not math.isfinite(number):
            raise FlowError(f"{kind} slack at {corner} is {value}")
        if (kind, corner) in found:
            raise FlowError(f"{kind} slack at {corner} is given twice")
        found[kind, corner] = number

    missing = [f"{kind}/{corner}" for kind in ("setup", "hold") for corner in CORNERS if (kind, corner) not in found]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")

    complete = re.findall(r"^constraints_complete (\S+)\s*$", text, re.M)
    if complete != ["1"]:
        raise FlowError("check_setup found unconstrained or unclocked paths" if complete else "no check_setup result")

    return min(found["setup", corner] for corner in CORNERS), min(found["hold", corner] for corner in CORNERS)


def antenna_violations(text):
    values = re.findall(r"^antenna_nets (\S+)\s*$", text, re.M)
    if len(values) != 1 or not values[0].isdigit():
        raise FlowError("no antenna check result")
    return int(values[0])


def route_violations(report, log):
    """Violations left by the detailed router, counted in its report and checked against its log."""
    text = read(report)
    count = len(re.findall(r"^\s*violation type:", text, re.M))
    if text.strip() and not count:
        raise FlowError(f"{report}: no violation entries in a non-empty report")

    totals = re.findall(r"Number of violations = (\d+)", read(log))
    if not totals:
        raise FlowError(f"{log}: no violation count")
    if int(totals[-1]) != count:
        raise FlowError(f"{report} lists {count} violations, the router's log {totals[-1]}")
    return count


def drc_violations(path):
    """Items in a KLayout report database."""
    read(path)
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{path}: not a report database with items")
    return len(items.findall("item"))


def run_flow(work, cores):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not installed")

    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    make = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}"]
    steps = {
        "flow": ["finish"],
        "drc": ["drc"],
        "final": ["run", f"RUN_SCRIPT={FLOW / 'final.tcl'}", "RUN_LOG_NAME_STEM=7_final"],
    }
    environment = dict(os.environ, NUM_CORES=str(cores))
    for name, targets in steps.items():
        with open(work / f"{name}.log", "w") as log:
            result = subprocess.run(make + targets, stdout=log, stderr=subprocess.STDOUT, env=environment)
        if result.returncode:
            raise FlowError(f"make {targets[0]} failed, see {work / name}.log")


def figures(work):
    reports = work / "reports" / "sky130hd" / DESIGN / "base"
    logs = work / "logs" / "sky130hd" / DESIGN / "base"
    final = read(work / "final.log")

    setup, hold = worst_slacks(final)
    routing = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    antennas = antenna_violations(final)
    drc = drc_violations(reports / "6_drc.lyrdb")
    return setup, hold, routing, antennas, drc


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "orfs" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    parser.add_argument("--work", type=pathlib.Path, default=default, help="the flow's WORK_HOME, emptied first")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--reports-only", action="store_true", help="read the figures of an earlier run")
    arguments = parser.parse_args()
    work = arguments.work.resolve()

    start = time.monotonic()
    try:
        if not arguments.reports_only:
            run_flow(work, arguments.cores)
        setup, hold, routing, antennas, drc = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow: {work}, {time.monotonic() - start:.0f} s; router {routing}, antenna {antennas}, klayout drc {drc}",
          file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {routing + antennas + drc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
