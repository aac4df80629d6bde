import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "flow"))

from run import FlowError, corner_slack, route_violations  # noqa: E402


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
