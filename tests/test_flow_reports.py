# ---------------------------------------------------------------------------
# test_flow_reports.py  report reader of the flow bench
# ---------------------------------------------------------------------------
import json
import shutil
from pathlib import Path

import pytest

from lickstart.benches import flow

CASES  = Path(__file__).parent / "cases" / "flow"
REPORT = CASES / flow.CORNER_REPORT


def work_folder(tmp_path, report=None, route=None, final=None):
    """A finished flow's folders under tmp_path holding the fixtures, or the given replacements."""
    where = flow.folders(tmp_path)
    for folder in where.values():
        folder.mkdir(parents=True)
    (where["reports"] / flow.CORNER_REPORT).write_text(report if report is not None else REPORT.read_text())
    (where["logs"] / flow.ROUTE_METRICS).write_text(route if route is not None else
                                                    (CASES / flow.ROUTE_METRICS).read_text())
    (where["logs"] / flow.FINAL_METRICS).write_text(final if final is not None else
                                                    (CASES / flow.FINAL_METRICS).read_text())
    return tmp_path


def printed(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


# known answer
def test_figures_from_fixtures(tmp_path):
    figures = printed(flow.figures(work_folder(tmp_path)))
    assert figures["route_violations"] == 3
    assert figures["setup_slack_ss_ps"] == pytest.approx(462.21)
    assert figures["hold_slack_ss_ps"] == pytest.approx(14.25)
    assert figures["setup_slack_ff_ps"] == pytest.approx(2391.0)
    assert figures["hold_slack_ff_ps"] == pytest.approx(-3.5)
    assert figures["area_um2"] == pytest.approx(881.25)
    assert figures["cells"] == 7012
    assert figures["power_ss_uw"] == pytest.approx(1160)
    assert figures["power_ff_uw"] == pytest.approx(1960)


def test_time_unit_read_not_assumed(tmp_path):
    text = REPORT.read_text().replace(" time 1ps", " time 1ns")
    figures = printed(flow.figures(work_folder(tmp_path, report=text)))
    assert figures["setup_slack_ss_ps"] == pytest.approx(462210)
    assert figures["hold_slack_ff_ps"] == pytest.approx(-3500)


def test_power_unit_read(tmp_path):
    text = REPORT.read_text().replace("Power (Watts)", "Power (mW)")
    figures = printed(flow.figures(work_folder(tmp_path, report=text)))
    assert figures["power_ss_uw"] == pytest.approx(1.16)


def test_corners_not_swapped(tmp_path):
    found = flow.corners(work_folder(tmp_path) / "reports" / "asap7" / "lickstart_logic" / "base" /
                         flow.CORNER_REPORT)
    assert found["slow"].setup_s == pytest.approx(462.21e-12)
    assert found["fast"].setup_s == pytest.approx(2391.0e-12)
    assert found["slow"].hold_s == pytest.approx(14.25e-12)
    assert found["fast"].hold_s == pytest.approx(-3.5e-12)


# missing and garbled input
def test_missing_report_fails(tmp_path):
    work = work_folder(tmp_path)
    (flow.folders(work)["reports"] / flow.CORNER_REPORT).unlink()
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.figures(work)


def test_missing_route_metrics_fails(tmp_path):
    work = work_folder(tmp_path)
    (flow.folders(work)["logs"] / flow.ROUTE_METRICS).unlink()
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.figures(work)


def test_missing_corner_fails(tmp_path):
    text = REPORT.read_text().split("corner fast")[0]
    with pytest.raises(flow.FlowError, match="no corner fast"):
        flow.figures(work_folder(tmp_path, report=text))


def test_garbled_slack_fails(tmp_path):
    text = REPORT.read_text().replace("812.50", "812.5.0")
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.figures(work_folder(tmp_path, report=text))


def test_missing_hold_table_fails(tmp_path):
    text = REPORT.read_text().replace("slack min\n", "", 1)
    with pytest.raises(flow.FlowError, match="corner slow: no slack min"):
        flow.figures(work_folder(tmp_path, report=text))


def test_empty_slack_table_fails(tmp_path):
    slow, fast = REPORT.read_text().split("corner fast")
    head, tail = slow.split("slack min")
    table = "\n".join(line for line in head.splitlines() if not line.startswith(("asynchronous", "path", "clk")))
    text = table + "\nslack min" + tail + "corner fast" + fast
    with pytest.raises(flow.FlowError, match="no slack table"):
        flow.figures(work_folder(tmp_path, report=text))


def test_worst_of_groups_in_either_order():
    table = "Group   Slack\n-------------\nclk_ref   {}\nclk_div   {}\n"
    assert flow.worst(table.format(12.5, -3.0), "report", "slow") == -3.0
    assert flow.worst(table.format(-3.0, 12.5), "report", "slow") == -3.0


def test_unknown_time_unit_fails(tmp_path):
    text = REPORT.read_text().replace(" time 1ps", " time 1furlong")
    with pytest.raises(flow.FlowError, match="time unit"):
        flow.figures(work_folder(tmp_path, report=text))


def test_missing_time_unit_fails(tmp_path):
    text = REPORT.read_text().replace(" time 1ps\n", "")
    with pytest.raises(flow.FlowError, match="time units"):
        flow.figures(work_folder(tmp_path, report=text))


def test_garbled_power_fails(tmp_path):
    text = REPORT.read_text().replace("1.16e-03 100.0%", "1.16e-03")
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.figures(work_folder(tmp_path, report=text))


def test_route_violations_not_a_number_fails(tmp_path):
    route = json.dumps({"detailedroute__route__drc_errors": "N/A"})
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.figures(work_folder(tmp_path, route=route))


def test_route_violations_missing_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="has no detailedroute__route__drc_errors"):
        flow.figures(work_folder(tmp_path, route="{}"))


def test_garbled_metrics_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="no JSON"):
        flow.figures(work_folder(tmp_path, final='{"finish__design__instance__area__stdcell": 8'))
