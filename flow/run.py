#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kinvo.seq import BENCH, BENCH_SUMMARY, CELL_DEFINES, BenchError, cell_models, simulate, summary_count  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
WRAPPER = ROOT / "rtl" / "kinvo_digital.sv"
WORK = ROOT / "build" / "flow"
STAGE = "sky130hd/kinvo_digital/base"
CORNERS = ("slow", "fast")

# EN is asynchronous to CLK_REF, so the EN gate's enable has no hold check
GATE_CHECKS = (("clock_gate", "setup"), ("comparator_gate", "setup"), ("comparator_gate", "hold"))


class FlowError(RuntimeError):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def metric(metrics, name):
    value = metrics.get(name)
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"metric {name} missing or not a count: {value!r}")
    return value


def route_violations(metrics_path, drc_path):
    """Routing DRC markers plus antenna nets after detailed routing."""
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics_path}: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowError(f"{metrics_path}: no metrics")
    drc = metric(metrics, "detailedroute__route__drc_errors")
    antenna = metric(metrics, "detailedroute__antenna__violating__nets")

    # the router writes an empty marker file when it ends clean
    lines = read_text(drc_path).splitlines()
    markers = sum(line.lstrip().startswith("violation type:") for line in lines)
    if markers != drc:
        raise FlowError(f"{drc_path} lists {markers} violations, the metrics {drc}")
    return drc + antenna


def corner_slack(path, corners=CORNERS):
    """Worst setup and hold slack in ns over the corners of corner_slack.tcl's report."""
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[1] not in ("setup", "hold"):
            raise FlowError(f"{path}:{number}: unreadable line {line!r}")
        try:
            value = float(words[2])
        except ValueError as error:
            raise FlowError(f"{path}:{number}: unreadable slack {words[2]!r}") from error
        # an unconstrained corner reports an infinite slack
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{path}:{number}: no constrained path ({value})")
        found[(words[0], words[1])] = value

    slack = {}
    for check in ("setup", "hold"):
        missing = [corner for corner in corners if (corner, check) not in found]
        if missing:
            raise FlowError(f"{path}: no {check} slack for {', '.join(missing)}")
        slack[check] = min(found[(corner, check)] for corner in corners)
    return slack


def gate_slack(path, corners=CORNERS, required=GATE_CHECKS):
    """Worst setup and hold slack in ns at the clock gates' enables, from corner_slack.tcl's
    report. Each required check must have a path at every corner."""
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 4 or words[2] not in ("setup", "hold"):
            raise FlowError(f"{path}:{number}: unreadable line {line!r}")
        if words[3] == "none":
            continue
        try:
            value = float(words[3])
        except ValueError as error:
            raise FlowError(f"{path}:{number}: unreadable slack {words[3]!r}") from error
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{path}:{number}: no constrained path ({value})")
        found[(words[0], words[1], words[2])] = value

    missing = [f"{gate} {check} at {corner}" for gate, check in required for corner in corners
               if (corner, gate, check) not in found]
    if missing:
        raise FlowError(f"{path}: no check of {', '.join(missing)}")
    return {check: min(found[(corner, gate, kind)] for gate, kind in required if kind == check
                       for corner in corners)
            for check in ("setup", "hold")}


def instances(text):
    """Kit cells instantiated by name in Verilog text, as {instance: cell}."""
    pattern = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\w+)\s*\(", re.MULTILINE)
    return {name: cell for cell, name in pattern.findall(text)}


def lost_cells(wrapper_path, netlist_path):
    """The wrapper's cells that the routed netlist lacks or holds as another cell."""
    wanted = instances(read_text(wrapper_path))
    if not wanted:
        raise FlowError(f"{wrapper_path}: no kit cells")
    placed = instances(read_text(netlist_path))
    return [f"{name} ({cell})" for name, cell in wanted.items() if placed.get(name) != cell]


def routed_failures(netlist, folder):
    """Failed checks of the logic bench on the routed netlist with the kit's cell models."""
    if not Path(netlist).is_file():
        raise FlowError(f"no routed netlist at {netlist}")
    try:
        text = simulate("routed", BENCH + [str(netlist)] + cell_models(), folder, root=ROOT,
                        defines=CELL_DEFINES + ("-DGATE_LEVEL",))
        return summary_count(text, BENCH_SUMMARY)
    except BenchError as error:
        raise FlowError(f"routed netlist: {error}") from error


def run_flow(work=WORK):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")

    # every run starts from the RTL
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # The run ends at finish, before the flow's own lvs target, which fails
    # as installed. No LVS of the sequencer is made here.
    print("note: the flow's make lvs is skipped, it fails as installed", file=sys.stderr)
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "finish"]
    # run under make test, the parent's -j and jobserver would reach the flow's make through
    # MAKEFLAGS and run its steps out of order, so the flow gets a serial make of its own
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if result.returncode:
        raise FlowError(f"the flow failed (exit {result.returncode}), see {work / 'flow.log'}")


def figures(work=WORK):
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    netlist = work / "results" / STAGE / "6_final.v"
    slack = corner_slack(reports / "6_corner_slack.rpt")
    gates = gate_slack(reports / "6_gate_slack.rpt")
    lost = lost_cells(WRAPPER, netlist)
    if lost:
        raise FlowError(f"the routed netlist lost the wrapper's {', '.join(lost)}")
    return {
        "violations": route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt"),
        "setup_slack_ns": slack["setup"],
        "hold_slack_ns": slack["hold"],
        "gate_setup_slack_ns": gates["setup"],
        "gate_hold_slack_ns": gates["hold"],
        "routed_failures": routed_failures(netlist, work),
    }


def main(argv):
    if len(argv) != 1:
        print("usage: python3 flow/run.py", file=sys.stderr)
        return 2
    try:
        run_flow()
        result = figures()
    except FlowError as error:
        print(f"flow error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
