#!/usr/bin/env python3
# ======================================================================
# run_flow.py  OpenROAD flow of the stage control logic
# ======================================================================
"""Usage: python3 logic/flow/run_flow.py [WORK_FOLDER]

Runs the stock flow for sky130hd into WORK_FOLDER (default: flow/ in
$SIGNOFF_DIR, else build/flow), then prints violations, slack_slow_ns and
slack_fast_ns. Exits non-zero when a step fails or a figure cannot be read."""

import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
FLOW   = ROOT / "logic" / "flow"
CONFIG = FLOW / "config.mk"
DESIGN = "sky130hd/stage_control/base"

TOOLS   = ("make", "yosys", "openroad", "klayout")
CORNERS = ("slow", "fast")

ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
FIGURE           = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$", re.MULTILINE)


class FlowError(Exception):
    pass


def make(work, target, log, **variables):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    environment = dict(os.environ, PROJECT_ROOT=str(ROOT), **variables)

    # The flow writes some files to the folder it starts in, so it starts
    # in the work folder and never in FLOW_HOME.
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"FLOW_HOME={flow_home}", target]
    with open(work / log, "w") as output:
        result = subprocess.run(command, cwd=work, env=environment,
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join((work / log).read_text().splitlines(keepends=True)[-30:])
        raise FlowError(f"make {target} failed, see {work / log}\n{tail}")
    return (work / log).read_text()


# ----------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------

def routing_violations(work):
    log = work / "logs" / DESIGN / "5_2_route.log"
    if not log.is_file():
        raise FlowError(f"{log} is missing")
    counts = ROUTE_VIOLATIONS.findall(log.read_text())
    if not counts:
        raise FlowError(f"{log} gives no count of violations")
    return int(counts[-1])


def layout_violations(work):
    report = work / "reports" / DESIGN / "6_drc.lyrdb"
    try:
        tree = ElementTree.parse(report)
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"KLayout's DRC report cannot be read: {error}")
    items = tree.getroot().find("items")
    if tree.getroot().find("categories") is None or items is None:
        raise FlowError(f"{report} has no categories or items")
    return len(items.findall("item"))


def corner_figures(work, corner):
    text = make(work, "run", f"report_{corner}.log", REPORT_CORNER=corner,
                RUN_SCRIPT=str(FLOW / "report.tcl"), RUN_LOG_NAME_STEM=f"report_{corner}")
    figures = {}
    for name, value in FIGURE.findall(text):
        figures[name] = float(value)
    needed = ("setup_slack_ns", "hold_slack_ns", "electrical_violations", "antenna_violations")
    missing = [name for name in needed if name not in figures]
    if missing or "Error" in text:
        raise FlowError(f"the {corner} report lacks {', '.join(missing) or 'nothing'} "
                        f"or has an error, see {work / f'report_{corner}.log'}")
    return figures


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def main(arguments):
    if arguments:
        work = Path(arguments[0])
    elif "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        work = ROOT / "build" / "flow"
    work = work.resolve()

    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise FlowError(f"{', '.join(missing)} not on PATH")
        if not Path(os.environ.get("PDK_ROOT", ""), "sky130A").is_dir():
            raise FlowError("PDK_ROOT does not hold sky130A")

        # A fresh run every time, because the flow would reuse old results
        for folder in ("logs", "objects", "reports", "results"):
            shutil.rmtree(work / folder, ignore_errors=True)
        work.mkdir(parents=True, exist_ok=True)

        make(work, "finish", "flow.log")
        make(work, "drc", "drc.log")

        routing = routing_violations(work)
        layout  = layout_violations(work)
        corners = {corner: corner_figures(work, corner) for corner in CORNERS}
    except FlowError as error:
        print(f"run_flow.py: {error}", file=sys.stderr)
        return 1

    antenna    = max(int(corners[corner]["antenna_violations"]) for corner in CORNERS)
    electrical = sum(int(corners[corner]["electrical_violations"]) for corner in CORNERS)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"flow: {routing} routing, {antenna} antenna, {layout} layout DRC and "
          f"{electrical} slew or capacitance violations")
    print(f"flow: CPU time {cpu.ru_utime + cpu.ru_stime:.0f} s")
    print(f"violations = {routing + antenna + layout + electrical}")
    for corner in CORNERS:
        slack = min(corners[corner]["setup_slack_ns"], corners[corner]["hold_slack_ns"])
        print(f"slack_{corner}_ns = {slack:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
