#!/usr/bin/env python3
"""Stico decimator flow"""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
RTL = ROOT / "rtl" / "stico_sinc2.sv"
DESIGN = "stico_sinc2"
PLATFORM = "ihp-sg13g2"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
THREADS = 2

GROUP_SLACK = re.compile(r"(\S+)\s+(-?\d+\.\d+)")
SECTIONS = {"setup at slow": "setup", "hold at fast": "hold"}


def shown(path):
    return os.path.relpath(path, ROOT)


def fail(message):
    print(f"flow: {message}", flush=True)
    sys.exit(1)


def run_stage(flow_home, stage, log):
    command = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={WORK}",
        f"NUM_CORES={THREADS}",
        stage,
    ]
    print(f"flow: {stage}", flush=True)
    with open(log, "a") as stream:
        stream.write(f"\n#### {' '.join(command)}\n")
        stream.flush()
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        print("\n".join(tail))
        fail(f"{stage} failed (exit {result.returncode}), see {shown(log)}")


def read_metric(path, key):
    if not path.is_file():
        fail(f"no metrics file {shown(path)}")
    try:
        metrics = json.loads(path.read_text())
    except ValueError:
        fail(f"cannot parse {shown(path)}")
    if key not in metrics:
        fail(f"{key} missing from {path.name}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        fail(f"{key} in {path.name} is not a number: {value!r}")
    return value


def read_corner_slack(path):
    if not path.is_file():
        fail(f"no slack report {shown(path)}")
    groups = {}
    section = None
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("---") or line.split() == ["Group", "Slack"]:
            continue
        if line in SECTIONS:
            section = SECTIONS[line]
            groups[section] = []
            continue
        match = GROUP_SLACK.fullmatch(line)
        if section is None or not match:
            fail(f"cannot parse '{line}' in {path.name}")
        groups[section].append(float(match.group(2)))
    for check in SECTIONS.values():
        if not groups.get(check):
            fail(f"no {check} slack in {path.name}")

    # the worst path group at each corner
    return min(groups["setup"]), min(groups["hold"])


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold OpenROAD-flow-scripts")
    if not RTL.is_file():
        fail(f"no RTL at {shown(RTL)}")

    # start from an empty work folder, so no old report is read
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log = WORK / "make.log"
    start = time.monotonic()

    # run the stock flow, one stage at a time
    for stage in STAGES:
        run_stage(flow_home, stage, log)
    print(f"flow: finished in {time.monotonic() - start:.0f} s", flush=True)

    # read the flow's own reports
    tail = Path(PLATFORM, DESIGN, "base")
    setup, hold = read_corner_slack(WORK / "reports" / tail / "6_corner_slack.rpt")
    violations = read_metric(WORK / "logs" / tail / "5_2_route.json", "detailedroute__route__drc_errors")
    final = WORK / "logs" / tail / "6_report.json"
    cells = read_metric(final, "finish__design__instance__count__stdcell")
    area = read_metric(final, "finish__design__instance__area__stdcell")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {int(violations)}")
    print(f"cell_count = {int(cells)}")
    print(f"cell_area_um2 = {area:.1f}")


if __name__ == "__main__":
    main()
