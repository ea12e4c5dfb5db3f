#!/usr/bin/env python3
# Decimator flow bench

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
TIMING_TCL = ROOT / "flow/timing.tcl"
SDC = ROOT / "flow/sinc3.sdc"
WORK = ROOT / "build/flow"
TOOLS = ("make", "yosys", "openroad")

# corner: Liberty list in the flow, path check, figure
CORNERS = (
    ("slow", "SLOW_LIB_FILES", "max", "setup_slack_ns"),
    ("fast", "FAST_LIB_FILES", "min", "hold_slack_ns"),
)

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")


class FlowError(Exception):
    pass


def route_violations(text):
    """DRT's count after its last iteration, from the detailed routing log."""
    counts = []
    for line in text.splitlines():
        if "Number of violations" not in line:
            continue
        match = VIOLATIONS.search(line)
        if not match:
            raise FlowError(f"unparsed violation line: {line.strip()}")
        counts.append(int(match.group(1)))
    if not counts:
        raise FlowError("the routing log has no violation count")
    return counts[-1]


def worst_slack(text):
    """The least slack of the paths in an OpenSTA report_checks report, in ns."""
    slacks = []
    for line in text.splitlines():
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise FlowError(f"unparsed slack line: {line.strip()}")
        value, state = float(match.group(1)), match.group(2)
        if (state == "MET" and value < 0) or (state == "VIOLATED" and value > 0):
            raise FlowError(f"slack and verdict disagree: {line.strip()}")
        slacks.append(value)
    if not slacks:
        raise FlowError("the timing report has no path")
    return min(slacks)


def idle_inputs(netlist):
    """Input ports of a structural Verilog netlist that no cell pin or assignment uses."""
    body = re.sub(r"\bmodule\b[^;]*;", "", netlist, count=1)
    declarations = re.findall(r"^\s*input\s+(?:\[(\d+):(\d+)\]\s*)?([^;]+);", body, re.M)
    if not re.search(r"\bmodule\b", netlist) or not declarations:
        raise FlowError("the netlist has no module with inputs")
    body = re.sub(r"^\s*(?:input|output|inout|wire)\b[^;]*;", "", body, flags=re.M)
    idle = []
    for high, low, names in declarations:
        for name in (name.strip() for name in names.split(",")):
            token = rf"(?<![\w$.\\]){re.escape(name)}"
            if re.search(token + r"(?![\w$\[])", body):
                continue
            if not high:
                idle.append(name)
                continue
            for bit in range(min(int(high), int(low)), max(int(high), int(low)) + 1):
                if not re.search(token + rf"\[{bit}\]", body):
                    idle.append(f"{name}[{bit}]")
    return idle


def make(arguments, log=None):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", *arguments]
    if log is None:
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode:
            raise FlowError(f"make {' '.join(arguments)} failed: {result.stderr.strip()[-500:]}")
        return result.stdout
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"the flow failed, see {log.relative_to(ROOT)}")
    return ""


def flow_variables(names):
    """Values of the flow's make variables, as the flow sees them with this configuration."""
    text = make(["-s"] + [f"print-{name}" for name in names])
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow gives no value for {', '.join(missing)}")
    return values


def require_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"{', '.join(missing)} not found on PATH")
    home = os.environ.get("FLOW_HOME", "")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")


def require_file(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} is missing or empty")
    return path


def time_corner(corner, liberty, check, odb, spef):
    """Run one OpenROAD session at one corner and return its report's path."""
    report = WORK / "timing" / f"{corner}_{check}.rpt"
    report.parent.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, TIMING_LIBERTY=liberty, TIMING_ODB=str(odb), TIMING_SPEF=str(spef),
                       TIMING_SDC=str(SDC), TIMING_CHECK=check)
    command = ["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(TIMING_TCL)]
    with open(report, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment, cwd=report.parent)
    if result.returncode:
        raise FlowError(f"the {corner} timing session failed, see {report.relative_to(ROOT)}")
    return report


def main():
    start = time.monotonic()
    require_tools()

    # Start from an empty work folder
    print(f"flow: working in {WORK.relative_to(ROOT)}", flush=True)
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # Run the stock flow from synthesis to the final routed design
    folders = flow_variables(["RESULTS_DIR", "LOG_DIR"] + [name for _, name, _, _ in CORNERS])
    results, logs = Path(folders["RESULTS_DIR"]), Path(folders["LOG_DIR"])
    print("flow: synthesis, floorplan, placement, clock tree, routing and final report", flush=True)
    make([str(logs / "6_report.log")], log=WORK / "make.log")

    # Stop on an input that synthesis left unconnected
    idle = idle_inputs(require_file(results / "6_final.v").read_text())
    if idle:
        raise FlowError(f"the routed netlist leaves {', '.join(idle)} unconnected")

    # Count the routing violations
    violations = route_violations(require_file(logs / "5_2_route.log").read_text())
    print(f"flow: detailed routing ended with {violations} violations", flush=True)

    # Time each corner in its own session
    odb, spef = require_file(results / "6_final.odb"), require_file(results / "6_final.spef")
    slacks = {}
    for corner, libraries, check, figure in CORNERS:
        print(f"flow: timing {check} paths at the {corner} corner", flush=True)
        report = time_corner(corner, folders[libraries], check, odb, spef)
        slacks[figure] = worst_slack(report.read_text())

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (usage.ru_utime + usage.ru_stime) / 60
    print(f"flow: {cpu_minutes:.1f} CPU minutes in {(time.monotonic() - start) / 60:.1f} minutes", flush=True)

    print(f"route_violations = {violations}")
    for figure, slack in slacks.items():
        print(f"{figure} = {slack:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
