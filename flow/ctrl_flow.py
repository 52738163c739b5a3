#!/usr/bin/env python3
"""Runs sar_ctrl through the kit's OpenROAD flow in build/flow and prints its slack and routing violations."""

import os
import pathlib
import re
import shutil
import signal
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
STAGE = "ihp-sg13g2/sar_ctrl/base"
CORNERS = ("slow", "fast")
TIMEOUT_S = 1200


def fail(message):
    print(f"ctrl_flow: {message}", file=sys.stderr)
    sys.exit(1)


def run_flow():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        fail("FLOW_HOME is not set")

    # Old reports must never stand in for a failed run.
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={WORK}"]
    with open(WORK / "make.log", "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            status = process.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            fail(f"flow timed out after {TIMEOUT_S} s, see {WORK / 'make.log'}")
    if status != 0:
        fail(f"flow failed with status {status}, see {WORK / 'make.log'}")


def read(path):
    if not path.is_file():
        fail(f"missing report {path}")
    return path.read_text()


def corner_slack():
    text = read(WORK / "reports" / STAGE / "6_corner_slack.rpt")
    slack = {}
    for corner, check, value in re.findall(r"^(\w+) (setup|hold) (-?\d+\.\d+)$", text, re.M):
        slack[corner, check] = float(value)
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold") if (corner, check) not in slack]
    if missing:
        fail(f"no slack for {', '.join(missing)} in 6_corner_slack.rpt")
    return min(slack[c, "setup"] for c in CORNERS), min(slack[c, "hold"] for c in CORNERS)


def route_violations():
    log = read(WORK / "logs" / STAGE / "5_2_route.log")
    if "DRT-0198] Complete detail routing" not in log:
        fail("detailed routing did not complete")
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", log)
    if not counts:
        fail("no violation count in 5_2_route.log")

    # The router's final DRC report lists each violation it left.
    listed = len(re.findall(r"^\s*violation type:", read(WORK / "reports" / STAGE / "5_route_drc.rpt"), re.M))
    if listed != int(counts[-1]):
        fail(f"5_route_drc.rpt lists {listed} violations, the router's log {counts[-1]}")
    return listed


def main():
    run_flow()
    setup, hold = corner_slack()
    violations = route_violations()
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
