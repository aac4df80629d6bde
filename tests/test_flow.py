import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "flow"))

from run import (FlowError, corner_slack, gate_slack, instances, lost_cells,  # noqa: E402
                 route_violations, routed_failures)


# routing and antenna violations

def test_markers_and_antenna_nets_add_up():
    assert route_violations(CASES / "flow_route.json", CASES / "flow_route_drc.rpt") == 3


def test_clean_route_with_empty_marker_file(tmp_path):
    metrics = json.loads((CASES / "flow_route.json").read_text())
    metrics["detailedroute__route__drc_errors"] = 0
    metrics["detailedroute__antenna__violating__nets"] = 0
    (tmp_path / "route.json").write_text(json.dumps(metrics))
    (tmp_path / "drc.rpt").write_text("")
    assert route_violations(tmp_path / "route.json", tmp_path / "drc.rpt") == 0


def test_marker_count_must_match_the_metrics(tmp_path):
    (tmp_path / "drc.rpt").write_text("")
    with pytest.raises(FlowError):
        route_violations(CASES / "flow_route.json", tmp_path / "drc.rpt")


def test_missing_or_garbled_route_reports_fail(tmp_path):
    with pytest.raises(FlowError):
        route_violations(tmp_path / "none.json", CASES / "flow_route_drc.rpt")
    with pytest.raises(FlowError):
        route_violations(CASES / "flow_route.json", tmp_path / "none.rpt")
    (tmp_path / "cut.json").write_text('{"detailedroute__route__drc_errors": 2,')
    with pytest.raises(FlowError):
        route_violations(tmp_path / "cut.json", CASES / "flow_route_drc.rpt")
    (tmp_path / "partial.json").write_text('{"detailedroute__route__drc_errors": 2}')
    with pytest.raises(FlowError):
        route_violations(tmp_path / "partial.json", CASES / "flow_route_drc.rpt")


# slack

def test_worst_slack_over_both_corners_keeps_its_sign():
    slack = corner_slack(CASES / "flow_corner_slack.rpt")
    assert slack["setup"] == pytest.approx(4.4143)
    assert slack["hold"] == pytest.approx(-0.0312)


def test_negative_setup_slack(tmp_path):
    text = (CASES / "flow_corner_slack.rpt").read_text()
    text = text.replace("slow setup 4.4143", "slow setup -1.2500")
    (tmp_path / "slack.rpt").write_text(text)
    assert corner_slack(tmp_path / "slack.rpt")["setup"] == pytest.approx(-1.25)


def test_missing_corner_or_garbled_slack_fails(tmp_path):
    lines = (CASES / "flow_corner_slack.rpt").read_text().splitlines()
    cases = {
        "no_fast_hold": [line for line in lines if line != "fast hold -0.0312"],
        "garbled": lines + ["fast hold"],
        "not_a_number": [line.replace("0.6522", "0.65x") for line in lines],
        "unconstrained": [line.replace("4.8125", "1e+30") for line in lines],
        "empty": [],
    }
    for name, text in cases.items():
        path = tmp_path / f"{name}.rpt"
        path.write_text("\n".join(text) + "\n")
        with pytest.raises(FlowError):
            corner_slack(path)
    with pytest.raises(FlowError):
        corner_slack(tmp_path / "none.rpt")


# clock gates

def test_gate_slack_worst_of_the_required_checks():
    slack = gate_slack(CASES / "flow_gate_slack.rpt")
    assert slack["setup"] == pytest.approx(3.8903)
    assert slack["hold"] == pytest.approx(0.3479)


def test_gate_slack_keeps_its_sign(tmp_path):
    text = (CASES / "flow_gate_slack.rpt").read_text()
    text = text.replace("fast comparator_gate hold 0.3479", "fast comparator_gate hold -0.0200")
    (tmp_path / "gates.rpt").write_text(text)
    assert gate_slack(tmp_path / "gates.rpt")["hold"] == pytest.approx(-0.02)


def test_missing_gate_check_or_garbled_report_fails(tmp_path):
    lines = (CASES / "flow_gate_slack.rpt").read_text().splitlines()
    cases = {
        "unchecked_enable": [line.replace("slow comparator_gate hold 1.2222", "slow comparator_gate hold none")
                             for line in lines],
        "no_en_gate_setup": [line for line in lines if line != "fast clock_gate setup 4.6883"],
        "garbled": lines + ["fast comparator_gate"],
        "not_a_number": [line.replace("28.3395", "28.3x") for line in lines],
        "unconstrained": [line.replace("30.2168", "1e+30") for line in lines],
        "empty": [],
    }
    for name, text in cases.items():
        path = tmp_path / f"{name}.rpt"
        path.write_text("\n".join(text) + "\n")
        with pytest.raises(FlowError):
            gate_slack(path)
    with pytest.raises(FlowError):
        gate_slack(tmp_path / "none.rpt")


# the wrapper's cells in the routed netlist

WRAPPER = """
  sky130_fd_sc_hd__buf_1 en_buffer (.A(en), .X(en_buffered));
  sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk_ref), .GATE(en_buffered), .GCLK(clk_gated));
  kinvo_seq sequencer (
"""

NETLIST = """
 sky130_fd_sc_hd__dlclkp_1 clock_gate (.GATE(en_buffered),
    .GCLK(clk_gated));
 sky130_fd_sc_hd__buf_1 en_buffer (.A(en),
 sky130_fd_sc_hd__dfrtp_1 \\sequencer.ready$_DFFE_PN0P_  (.D(_12_),
"""


def test_instances_of_kit_cells():
    assert instances(WRAPPER) == {"en_buffer": "sky130_fd_sc_hd__buf_1",
                                  "clock_gate": "sky130_fd_sc_hd__dlclkp_1"}


def test_lost_or_resized_wrapper_cells(tmp_path):
    (tmp_path / "wrapper.sv").write_text(WRAPPER)
    (tmp_path / "kept.v").write_text(NETLIST)
    assert lost_cells(tmp_path / "wrapper.sv", tmp_path / "kept.v") == []
    (tmp_path / "resized.v").write_text(NETLIST.replace("dlclkp_1", "dlclkp_2"))
    assert lost_cells(tmp_path / "wrapper.sv", tmp_path / "resized.v") == ["clock_gate (sky130_fd_sc_hd__dlclkp_1)"]
    (tmp_path / "removed.v").write_text(NETLIST.replace("en_buffer", "_17_"))
    assert lost_cells(tmp_path / "wrapper.sv", tmp_path / "removed.v") == ["en_buffer (sky130_fd_sc_hd__buf_1)"]
    with pytest.raises(FlowError):
        lost_cells(tmp_path / "wrapper.sv", tmp_path / "none.v")


# the logic bench on a netlist

def netlist_of(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def rtl():
    return "\n".join((ROOT / "rtl" / name).read_text() for name in ("kinvo_digital.sv", "kinvo_seq.sv"))


def test_logic_bench_on_a_netlist(tmp_path):
    assert routed_failures(netlist_of(tmp_path, "good.v", rtl()), tmp_path) == 0
    short = rtl().replace("HOLD_WIDTH'(HOLD_CYCLES - 1)", "HOLD_WIDTH'(HOLD_CYCLES - 2)")
    assert routed_failures(netlist_of(tmp_path, "short.v", short), tmp_path) > 0


def test_missing_broken_or_silent_netlist_fails(tmp_path):
    with pytest.raises(FlowError):
        routed_failures(tmp_path / "none.v", tmp_path)
    with pytest.raises(FlowError):
        routed_failures(netlist_of(tmp_path, "broken.v", rtl().replace("endmodule", "endmodul", 1)), tmp_path)
    silent = """module kinvo_digital (input clk_ref, en, det,
  output bias_en, bias_enb, det_clk, det_clk_en, ready, timeout);
  initial $finish;
endmodule
"""
    with pytest.raises(FlowError):
        routed_failures(netlist_of(tmp_path, "silent.v", silent), tmp_path)
