import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases/flow"
SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow/run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def paths(report):
    """The report's paths, each from its Startpoint line."""
    blocks = report.split("Startpoint:")
    return [f"Startpoint:{block}" for block in blocks[1:]]


# Routing violations
def test_clean_route_gives_the_last_count():
    assert flow.route_violations(case("route_clean.log")) == 0


def test_last_count_wins_over_a_lower_one_before_it():
    assert flow.route_violations(case("route_left.log")) == 3


def test_garbled_violation_count_fails():
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.route_violations(case("route_garbled.log"))


def test_routing_log_without_a_count_fails():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(case("route_stopped.log"))


def test_empty_routing_log_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("")


# Worst slack
def test_setup_report_gives_the_least_slack_in_either_order():
    report = case("setup_met.rpt")
    first, second = paths(report)
    assert flow.worst_slack(report) == pytest.approx(7.132, abs=1e-9)
    assert flow.worst_slack(second + first) == pytest.approx(7.132, abs=1e-9)
    assert flow.worst_slack(second) == pytest.approx(77.654, abs=1e-9)


def test_hold_report_keeps_the_negative_sign_in_either_order():
    report = case("hold_violated.rpt")
    first, second = paths(report)
    assert flow.worst_slack(report) == pytest.approx(-0.042, abs=1e-9)
    assert flow.worst_slack(second + first) == pytest.approx(-0.042, abs=1e-9)
    assert flow.worst_slack(second) == pytest.approx(0.157, abs=1e-9)


def test_report_without_paths_fails():
    with pytest.raises(flow.FlowError, match="no path"):
        flow.worst_slack(case("no_paths.rpt"))


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.worst_slack(case("slack_garbled.rpt"))


def test_slack_against_its_verdict_fails():
    with pytest.raises(flow.FlowError, match="disagree"):
        flow.worst_slack(case("hold_violated.rpt").replace("-0.042   slack (VIOLATED)", "-0.042   slack (MET)"))
    with pytest.raises(flow.FlowError, match="disagree"):
        flow.worst_slack(case("hold_violated.rpt").replace("0.157   slack (MET)", "0.157   slack (VIOLATED)"))


# Unconnected inputs
def test_connected_netlist_has_no_idle_input():
    assert flow.idle_inputs(case("netlist_connected.v")) == []


def test_input_that_drives_nothing_is_found():
    assert flow.idle_inputs(case("netlist_bs_unconnected.v")) == ["bs"]


def test_bus_input_bits_are_checked_one_by_one():
    netlist = ("module top (a, y);\n input [2:0] a;\n output y;\n"
               " sg13g2_and2_1 gate (.A(a[0]), .B(a[2]), .X(y));\nendmodule\n")
    assert flow.idle_inputs(netlist) == ["a[1]"]


def test_netlist_without_inputs_fails():
    with pytest.raises(flow.FlowError):
        flow.idle_inputs("")


# Missing tools
def test_missing_tools_stop_the_script(tmp_path):
    print("flow: running flow/run.py without tools on PATH")
    environment = dict(os.environ, PATH=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "flow/run.py")], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert "route_violations" not in result.stdout


def test_missing_flow_home_stops_the_script(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    for tool in flow.TOOLS:
        stand_in = tmp_path / tool
        stand_in.write_text("#!/bin/sh\nexit 0\n")
        stand_in.chmod(0o755)
    environment["PATH"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "flow/run.py")], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr


# Front ends on the decimator's RTL
def synthesize(tmp_path, reader):
    netlist = tmp_path / "sinc3.v"
    script = f"{reader}; synth -top sinc3; write_verilog -noattr {netlist}"
    print(f"flow: yosys {script}")
    subprocess.run(["yosys", "-q", "-p", script], check=True, cwd=tmp_path)
    return netlist.read_text()


def test_slang_keeps_every_input(tmp_path):
    netlist = synthesize(tmp_path, f"read_slang {ROOT / 'rtl/sinc3.sv'} --top sinc3")
    assert flow.idle_inputs(netlist) == []


# Yosys 0.69's own reader once turned -WIDTH'(1) into +1 and dropped bs; the RTL now
# names its +1 and -1 as typed constants
def test_yosys_reader_keeps_every_input(tmp_path):
    netlist = synthesize(tmp_path, f"read_verilog -sv {ROOT / 'rtl/sinc3.sv'}")
    assert flow.idle_inputs(netlist) == []
