import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def metrics(name, **changes):
    found = json.loads(case(name))
    found.update(changes)
    return found


def run(corners="flow_corners.rpt", **changes):
    return flow.figures(case(corners), metrics("flow_report.json", **changes),
                        metrics("flow_route.json"), case("flow_route_drc.rpt"))


def test_known_slack():
    found = run()
    assert found["setup_slack_slow_ns"] == pytest.approx(1.861)
    assert found["setup_slack_fast_ns"] == pytest.approx(3.098)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.196)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.050)
    assert found["setup_slack_ns"] == pytest.approx(1.861)
    assert found["hold_slack_ns"] == pytest.approx(0.050)


def test_worst_corner_in_both_orders():
    swapped = run("flow_corners_swapped.rpt")
    assert swapped["setup_slack_fast_ns"] == pytest.approx(1.861)
    assert swapped["hold_slack_slow_ns"] == pytest.approx(0.050)
    assert swapped["setup_slack_ns"] == pytest.approx(1.861)
    assert swapped["hold_slack_ns"] == pytest.approx(0.050)


def test_negative_slack_stays_negative():
    found = run("flow_corners_negative.rpt", finish__timing__setup__ws=-0.4121,
                finish__timing__hold__ws=-0.0306)
    assert found["setup_slack_ns"] == pytest.approx(-0.412)
    assert found["hold_slack_ns"] == pytest.approx(-0.031)


def test_violations_add_up():
    found = run()
    assert found["route_drc_violations"] == 2
    assert found["antenna_violations"] == 0
    assert found["max_fanout_violations"] == 1
    assert found["violations"] == 3


def test_missing_corner_fails():
    text = case("flow_corners.rpt")
    with pytest.raises(flow.FlowError, match="no setup slack at fast"):
        flow.figures(text[:text.index("setup slack, corner fast")], metrics("flow_report.json"),
                     metrics("flow_route.json"), case("flow_route_drc.rpt"))


def test_garbled_line_fails():
    text = case("flow_corners.rpt").replace("1.861", "INF")
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.figures(text, metrics("flow_report.json"), metrics("flow_route.json"), case("flow_route_drc.rpt"))


def test_stock_metrics_must_agree():
    with pytest.raises(flow.FlowError, match="setup slack"):
        run(finish__timing__setup__ws=3.098)


def test_missing_count_fails():
    route = metrics("flow_route.json")
    del route["detailedroute__antenna__violating__nets"]
    with pytest.raises(flow.FlowError, match="not a count"):
        flow.figures(case("flow_corners.rpt"), metrics("flow_report.json"), route, case("flow_route_drc.rpt"))


def test_drc_report_must_match_count():
    with pytest.raises(flow.FlowError, match="routing DRC"):
        flow.figures(case("flow_corners.rpt"), metrics("flow_report.json"), metrics("flow_route.json"), "")


def work_folder(root):
    reports = root / "reports" / flow.DESIGN
    logs = root / "logs" / flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_corners.rpt", reports / "6_finish_corners.rpt")
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    return reports, logs


def test_reads_work_folder(tmp_path):
    work_folder(tmp_path)
    assert flow.read_figures(tmp_path)["setup_slack_ns"] == pytest.approx(1.861)


def test_missing_report_fails(tmp_path):
    reports, _ = work_folder(tmp_path)
    (reports / "6_finish_corners.rpt").unlink()
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.read_figures(tmp_path)


def test_garbled_metrics_fail(tmp_path):
    _, logs = work_folder(tmp_path)
    (logs / "6_report.json").write_text('{"finish__timing__setup__ws": 1.86')
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.read_figures(tmp_path)
