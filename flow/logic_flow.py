#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_flow.py  bias_control place, route and sign-off timing
# ----------------------------------------------------------------------------
"""Run the ORFS flow on bias_control and time the routed design.

Usage: logic_flow.py   (in $SIGNOFF_DIR, else build/logic_flow)
"""
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PLATFORM = "ihp-sg13g2"
DESIGN = "bias_control"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SLACKS = ("setup_slack_ns", "hold_slack_ns")
ROUTE_METRIC = "detailedroute__route__drc_errors"

# The platform's tracks miss the cell grid (sites of 0.48 um, rows of
# 9 x 0.42 um), which slows the detailed router, so these replace them.
TRACKS = """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""


class FlowError(Exception):
    pass


def read_figures(text, names):
    """Each named figure of a log, which must appear exactly once."""
    figures = {}
    for name in names:
        lines = re.findall(rf"(?m)^{re.escape(name)} = (.*)$", text)
        if len(lines) != 1:
            raise FlowError(f"{name} appears {len(lines)} times, not once")
        try:
            value = float(lines[0])
        except ValueError:
            raise FlowError(f"{name} is not a number: {lines[0]!r}") from None
        if not math.isfinite(value):
            raise FlowError(f"{name} is not finite: {lines[0]!r}")
        figures[name] = value
    return figures


def worst(corners):
    """Smallest of every figure over the corners, by figure name."""
    if not corners:
        raise FlowError("no corner was timed")
    names = {frozenset(figures) for figures in corners.values()}
    if len(names) != 1:
        raise FlowError("the corners give different figures")
    return {name: min(figures[name] for figures in corners.values()) for name in sorted(names.pop())}


def route_violations(path):
    """Violations left by the detailed router, from its metrics file."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"route metrics {path}: {error}") from None
    value = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if type(value) is not int or value < 0:
        raise FlowError(f"{ROUTE_METRIC} in {path} is {value!r}, not a count")
    return value


def run(command, log, env=None):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text()


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_flow").resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    for tool in ("make", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile in {flow_home}")

    # ORFS run
    # The flow's own outputs are cleared first, because make does not see a
    # change to config.mk and would keep a stale layout.
    orfs = work / "orfs"
    shutil.rmtree(orfs, ignore_errors=True)
    orfs.mkdir(parents=True)
    tracks = orfs / "make_tracks.tcl"
    tracks.write_text(TRACKS)
    results = orfs / "results" / PLATFORM / DESIGN / "base"
    logs = orfs / "logs" / PLATFORM / DESIGN / "base"
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
         f"WORK_HOME={orfs}", f"MAKE_TRACKS={tracks}", "NUM_CORES=1", str(logs / "6_report.log")],
        work / "flow.log")
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {results / name}")

    # Sign-off timing
    corners = {}
    for corner, liberty in CORNERS.items():
        env = dict(os.environ,
                   LOGIC_STA_CORNER=corner,
                   LOGIC_STA_LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / liberty),
                   LOGIC_STA_RESULTS=str(results),
                   LOGIC_STA_SDC=str(ROOT / "flow" / "bias_control.sdc"),
                   LOGIC_STA_REPORT=str(work / f"timing_{corner}.rpt"))
        text = run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
                    str(ROOT / "flow" / "logic_sta.tcl")],
                   work / f"sta_{corner}.log", env)
        corners[corner] = read_figures(text, SLACKS)

    slacks = worst(corners)
    violations = route_violations(logs / "5_2_route.json")
    for name in SLACKS:
        print(f"{name} = {slacks[name]:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        sys.exit(f"logic_flow: {error}")
