"""Tests of the flow's report reading"""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# flow_corner_slack.rpt is the slack report of one run of flow/run.py

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def write(tmp_path, text):
    path = tmp_path / "6_corner_slack.rpt"
    path.write_text(text)
    return path


def test_worst_group_at_each_corner():
    setup, hold = flow_run.read_corner_slack(CASES / "flow_corner_slack.rpt")
    assert setup == pytest.approx(1300.7844)
    assert hold == pytest.approx(0.1403)


def report(setup, hold):
    lines = []
    for title, groups in (("setup at slow", setup), ("hold at fast", hold)):
        lines += [title, "Group Slack", "-----"] + [f"{name} {value}" for name, value in groups] + [""]
    return "\n".join(lines)


def test_worst_group_in_either_order(tmp_path):
    groups = [("asynchronous", "19.8626"), ("CLK", "0.1403")]
    for order in (groups, groups[::-1]):
        path = write(tmp_path, report(order, order))
        assert flow_run.read_corner_slack(path) == pytest.approx((0.1403, 0.1403))


def test_negative_slack_is_kept(tmp_path):
    text = (CASES / "flow_corner_slack.rpt").read_text().replace(" 0.1403", "-0.0250")
    assert flow_run.read_corner_slack(write(tmp_path, text))[1] == pytest.approx(-0.025)


def test_missing_corner_fails(tmp_path):
    text = (CASES / "flow_corner_slack.rpt").read_text()
    with pytest.raises(SystemExit):
        flow_run.read_corner_slack(write(tmp_path, text.split("hold at fast")[0]))


def test_garbled_and_missing_reports_fail(tmp_path):
    text = (CASES / "flow_corner_slack.rpt").read_text().replace("0.1403", "INF")
    with pytest.raises(SystemExit):
        flow_run.read_corner_slack(write(tmp_path, text))
    with pytest.raises(SystemExit):
        flow_run.read_corner_slack(tmp_path / "absent.rpt")


def test_metric_must_be_a_number(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 3, "other": "N/A"}))
    assert flow_run.read_metric(path, "detailedroute__route__drc_errors") == 3
    with pytest.raises(SystemExit):
        flow_run.read_metric(path, "other")
    with pytest.raises(SystemExit):
        flow_run.read_metric(path, "missing")
    path.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(SystemExit):
        flow_run.read_metric(path, "detailedroute__route__drc_errors")
