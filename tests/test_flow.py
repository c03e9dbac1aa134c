"""Tests of the routed logic's figures."""

import json

import pytest

from tonebit import flow
from tonebit.records import RecordError

SLACK_REPORT = "Found 0 partially unannotated drivers.\nworst slack max 5.8726\nworst slack min 0.8910\nStartpoint: x\n"


def write(path, text):
    path.write_text(text)
    return path


def route_files(tmp_path, count, listed):
    metrics = write(tmp_path / "5_2_route.json", json.dumps({"detailedroute__route__drc_errors__iter:1": 4, flow.ROUTE_METRIC: count}))
    entry = "violation type: Short\n\tsrcs: net:a net:b\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
    report = write(tmp_path / "5_route_drc.rpt", entry * listed)
    return metrics, report


def test_slack_of_one_corner(tmp_path):
    slack = flow.read_slack(write(tmp_path / "slow.rpt", SLACK_REPORT))
    assert slack == {"setup": pytest.approx(5.8726), "hold": pytest.approx(0.891)}


def test_negative_slack_is_read(tmp_path):
    slack = flow.read_slack(write(tmp_path / "fast.rpt", "worst slack max -1.25\nworst slack min -0.0312\n"))
    assert slack == {"setup": pytest.approx(-1.25), "hold": pytest.approx(-0.0312)}


@pytest.mark.parametrize("values", [{"slow": 5.87, "fast": 19.97}, {"fast": 19.97, "slow": 5.87}])
def test_worst_setup_in_either_order(values):
    assert flow.worst(values) == ("slow", pytest.approx(5.87))


@pytest.mark.parametrize("values", [{"slow": 0.891, "fast": -0.094}, {"fast": -0.094, "slow": 0.891}])
def test_worst_hold_in_either_order(values):
    assert flow.worst(values) == ("fast", pytest.approx(-0.094))


def test_no_corners_fails():
    with pytest.raises(RecordError):
        flow.worst({})


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(RecordError):
        flow.read_slack(tmp_path / "none.rpt")


@pytest.mark.parametrize(
    "text",
    [
        "worst slack max 5.87\n",
        "worst slack min 0.89\n",
        "worst slack max 5.8.7\nworst slack min 0.89\n",
        "worst slack max INF\nworst slack min 0.89\n",
        "worst slack max 5.87\nworst slack max 4.0\nworst slack min 0.89\n",
        "",
    ],
)
def test_garbled_slack_report_fails(tmp_path, text):
    with pytest.raises(RecordError):
        flow.read_slack(write(tmp_path / "slow.rpt", text))


def test_clean_route(tmp_path):
    assert flow.read_route_violations(*route_files(tmp_path, 0, 0)) == 0


def test_route_violations_are_counted(tmp_path):
    assert flow.read_route_violations(*route_files(tmp_path, 3, 3)) == 3


def test_report_that_disagrees_fails(tmp_path):
    with pytest.raises(RecordError):
        flow.read_route_violations(*route_files(tmp_path, 0, 2))


def test_missing_route_metric_fails(tmp_path):
    metrics, report = route_files(tmp_path, 0, 0)
    write(metrics, json.dumps({"detailedroute__route__drc_errors__iter:0": 16}))
    with pytest.raises(RecordError):
        flow.read_route_violations(metrics, report)


@pytest.mark.parametrize("text", ["{not json", json.dumps({flow.ROUTE_METRIC: "none"}), json.dumps({flow.ROUTE_METRIC: -1})])
def test_garbled_route_metrics_fail(tmp_path, text):
    metrics, report = route_files(tmp_path, 0, 0)
    write(metrics, text)
    with pytest.raises(RecordError):
        flow.read_route_violations(metrics, report)


def test_missing_route_report_fails(tmp_path):
    metrics, report = route_files(tmp_path, 0, 0)
    report.unlink()
    with pytest.raises(RecordError):
        flow.read_route_violations(metrics, report)


def test_figures_are_printed(tmp_path, capsys):
    metrics, report = route_files(tmp_path, 0, 0)
    slow = write(tmp_path / "slow.rpt", SLACK_REPORT)
    fast = write(tmp_path / "fast.rpt", "worst slack max 19.9657\nworst slack min 0.0941\n")
    flow.main(["--metrics", str(metrics), "--drc", str(report), "--corner", f"slow={slow}", "--corner", f"fast={fast}"])
    lines = capsys.readouterr().out.splitlines()
    assert "route_violations = 0" in lines
    assert "setup_slack_ns = 5.8726" in lines
    assert "hold_slack_ns = 0.0941" in lines
    assert "hold_slack_slow_ns = 0.8910" in lines


def test_unreadable_corner_stops_the_report(tmp_path, capsys):
    metrics, report = route_files(tmp_path, 0, 0)
    slow = write(tmp_path / "slow.rpt", SLACK_REPORT)
    with pytest.raises(SystemExit) as stop:
        flow.main(["--metrics", str(metrics), "--drc", str(report), "--corner", f"slow={slow}", "--corner", f"fast={tmp_path / 'none.rpt'}"])
    assert stop.value.code != 0
    assert "_slack_ns" not in capsys.readouterr().out
