#!/usr/bin/env python3
# pledac_digital through the stock ORFS flow on sky130hd, and its figures from the final database

import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"


def flow_variables(environment):
    """Library and result paths as the flow's own Makefile expands them."""
    names = ["SLOW_LIB_FILES", "FAST_LIB_FILES", "SDC_FILE", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]
    result = subprocess.run(["make", "-s", "-C", environment["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
                             f"WORK_HOME={WORK}"] + [f"print-{name}" for name in names],
                            capture_output=True, text=True, env=environment, check=True)
    values = dict(re.findall(r"^(\w+): (.*)$", result.stdout, re.M))
    missing = [name for name in names if name not in values]
    if missing:
        raise RuntimeError(f"flow: make printed no {', '.join(missing)}")
    return values


def route_drc_count(reports, logs):
    """The detailed router's last count, or its markers (one "violation type" line each) if more."""
    report = reports / "5_route_drc.rpt"
    metrics = logs / "5_2_route.json"
    if not report.exists() or not metrics.exists():
        raise RuntimeError("flow: the detailed router left no report or metrics")
    counted = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    return max(int(counted), len(re.findall(r"^\s*violation type", report.read_text(), re.M)))


def power_mw(reports, corner):
    """Total power of the flow's own final report at one corner, with OpenSTA's default activity."""
    text = (reports / "6_finish.rpt").read_text().split("report_power")[-1]
    found = re.search(rf"^Corner: {corner}\n(?:.*\n)*?^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", text, re.M)
    if not found:
        raise RuntimeError(f"flow: no {corner}-corner power in 6_finish.rpt")
    return float(found.group(1)) * 1e3


def main():
    environment = dict(os.environ, NUM_CORES="1")
    if "FLOW_HOME" not in environment or "PDK_ROOT" not in environment:
        print("flow: FLOW_HOME and PDK_ROOT must be set")
        return 2
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    log = WORK / "flow.log"
    with log.open("w") as output:
        run = subprocess.run(["make", "-C", environment["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
                              f"WORK_HOME={WORK}", "finish"], stdout=output, stderr=subprocess.STDOUT,
                             env=environment)
    if run.returncode != 0:
        print(f"flow: make finish failed, see {log}")
        print(log.read_text()[-3000:])
        return 1

    variables = flow_variables(environment)
    environment.update(variables)
    report = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(ROOT / "flow" / "report.tcl")],
                            capture_output=True, text=True, env=environment)
    text = report.stdout + report.stderr
    (WORK / "report.log").write_text(text)
    if report.returncode != 0:
        print(f"flow: the final report failed\n{text[-3000:]}")
        return 1

    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M))
    needed = ["setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns",
              "antenna_nets", "area_um2", "cell_count"]
    missing = [name for name in needed if name not in figures]
    if missing:
        print(f"flow: the final report printed no {', '.join(missing)}\n{text[-3000:]}")
        return 1

    reports = pathlib.Path(variables["REPORTS_DIR"])
    drc = route_drc_count(reports, pathlib.Path(variables["LOG_DIR"]))
    antenna = int(figures["antenna_nets"])
    setup = min(float(figures["setup_slack_slow_ns"]), float(figures["setup_slack_fast_ns"]))
    hold = min(float(figures["hold_slack_slow_ns"]), float(figures["hold_slack_fast_ns"]))

    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {float(figures[f'setup_slack_{corner}_ns']):.4f}")
        print(f"hold_slack_{corner}_ns = {float(figures[f'hold_slack_{corner}_ns']):.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"route_violations = {drc + antenna}")
    print(f"power_mw = {power_mw(reports, 'slow'):.4f}")
    print(f"power_fast_mw = {power_mw(reports, 'fast'):.4f}")
    print(f"area_um2 = {float(figures['area_um2']):.1f}")
    print(f"cell_count = {int(figures['cell_count'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
