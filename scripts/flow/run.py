#!/usr/bin/env python3
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
BUILD = ROOT / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNERS = {
    "slow": KIT_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": KIT_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
STAGE = "ihp-sg13g2/gb_ctrl/base"

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
DRC_TYPE = re.compile(r"violation type: \S.*")
DRC_SOURCES = re.compile(r"\s+srcs:.*")
DRC_BOX = re.compile(
    rf"\s+bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+"
)
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
STA_FIGURE = re.compile(rf"flow_figure (\w+) ({NUMBER})$")


class FlowError(Exception):
    pass


# REPORT PARSING

def count_drc_report(text):
    count = 0
    expected = DRC_TYPE
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if not expected.fullmatch(line):
            raise FlowError(f"DRC report line {number} not understood: {line!r}")
        if expected is DRC_TYPE:
            count += 1
            expected = DRC_SOURCES
        elif expected is DRC_SOURCES:
            expected = DRC_BOX
        else:
            expected = DRC_TYPE
    if expected is not DRC_TYPE:
        raise FlowError("DRC report ends inside a violation")
    return count


def last_count(pattern, text, what):
    found = pattern.findall(text)
    if not found:
        raise FlowError(f"no {what} count in the route log")
    return int(found[-1])


def route_violations(report, log):
    # A clean run leaves an empty report, so the router's last count in its log must
    # agree, which tells a clean report from a lost or cut one.
    if not report.is_file():
        raise FlowError(f"missing DRC report {report}")
    if not log.is_file():
        raise FlowError(f"missing route log {log}")
    counted = count_drc_report(report.read_text())
    logged = last_count(ROUTER_COUNT, log.read_text(), "router violation")
    if counted != logged:
        raise FlowError(f"DRC report lists {counted} violations, the router logged {logged}")
    return counted


def sta_figures(text, corner):
    figures = {}
    for line in text.splitlines():
        match = STA_FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in (f"setup_slack_{corner}_ns", f"hold_slack_{corner}_ns"):
        if name not in figures:
            raise FlowError(f"no {name} in the timing log")
        # OpenSTA reports 1e30 when no path is timed.
        if not math.isfinite(figures[name]) or abs(figures[name]) > 1e3:
            raise FlowError(f"{name} = {figures[name]}: no timed path")
    for name in (f"electrical_violations_{corner}", "cells"):
        if name not in figures:
            raise FlowError(f"no {name} in the timing log")
    return figures


# STEPS

def run(command, log, env=None, cwd=BUILD):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"{command[0]} exited {result.returncode}, see {log}")


def flow(env):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(BUILD / folder, ignore_errors=True)
    run(["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={HERE / 'config.mk'}",
         f"WORK_HOME={BUILD}", f"FLOW_HOME={FLOW_HOME}"],
        BUILD / "flow.log", env)


def timing(env, corner, liberty):
    results = BUILD / "results" / STAGE
    check = BUILD / f"check_setup_{corner}.txt"
    log = BUILD / f"sta_{corner}.log"
    corner_env = dict(env, FLOW_CORNER=corner, FLOW_LIBERTY=str(liberty),
                      FLOW_ODB=str(results / "6_final.odb"), FLOW_SPEF=str(results / "6_final.spef"),
                      FLOW_SDC=str(HERE / "constraint.sdc"), FLOW_CHECK=str(check))
    run(["openroad", "-exit", "-no_init", "-no_splash", str(HERE / "sta.tcl")],
        log, corner_env)
    text = log.read_text()
    if re.search(r"^(\[ERROR|Error)", text, re.M):
        raise FlowError(f"openroad reported an error, see {log}")
    if not check.is_file():
        raise FlowError(f"check_setup wrote nothing, see {log}")
    if check.read_text().strip():
        raise FlowError(f"check_setup found problems at {corner}, see {check}")
    parasitics = re.findall(r"^flow_parasitics (\w+)$", text, re.M)
    if len(parasitics) != 1:
        raise FlowError(f"no parasitics source in {log}")
    return sta_figures(text, corner), parasitics[0]


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(FLOW_HOME), PDK_ROOT=str(PDK_ROOT))
    try:
        flow(env)
        figures = {}
        cells = set()
        sources = set()
        for corner, liberty in CORNERS.items():
            corner_figures, parasitics = timing(env, corner, liberty)
            cells.add(corner_figures.pop("cells"))
            sources.add(parasitics)
            figures.update(corner_figures)
        if len(cells) != 1 or len(sources) != 1:
            raise FlowError("the corners read different designs")
        reports = BUILD / "reports" / STAGE
        logs = BUILD / "logs" / STAGE
        violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
        antenna_nets = last_count(ANTENNA_COUNT, (logs / "5_2_route.log").read_text(), "antenna")
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    source = {"spef": "the flow's OpenRCX SPEF (6_final.spef)",
              "global_routing": "global-route estimates"}[sources.pop()]
    print(f"parasitics: {source}, one RC set at both corners")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value:.0f}")
    print(f"setup_slack_ns = {min(figures[f'setup_slack_{corner}_ns'] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(figures[f'hold_slack_{corner}_ns'] for corner in CORNERS):.4f}")
    print(f"route_violations = {violations}")
    print(f"antenna_nets = {antenna_nets}")
    print(f"cells = {cells.pop():.0f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
