# ==========================================================================
# test_flow_report.py: the flow's report reader on known and broken reports
# ==========================================================================
import os

import pytest

from flow import report
from flow.report import ReportError

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

# ---- known answers of the excerpts (flow/run.sh, 2026-12-25) ----
SETUP_SLOW = 34.616      # of 39.0189 (asynchronous group) and 34.6160 (clk)
HOLD_FAST  = 0.0911      # of 9.4990 and 0.0911
SETUP_FAST = 38.1382
HOLD_SLOW  = 0.83


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


SLACK = case("logic_flow_corner_slack.rpt")
ROUTE = case("logic_flow_route.log")


def swap_paths(text, section):
    """The section's two paths in the other order."""
    head, rest = text.split(f"==== {section}\n", 1)
    body, sep, tail = rest.partition("\n==== ")
    first, second = body.split("\n\nStartpoint:", 1)
    return head + f"==== {section}\n" + "Startpoint:" + second.rstrip("\n") + "\n\n" \
        + first.lstrip("\n") + "\n\n" + sep + tail


# ---- slack ----
def test_known_excerpt():
    s = report.corner_slacks(SLACK)
    assert s[("setup", "slow")] == pytest.approx(SETUP_SLOW, abs=1e-4)
    assert s[("hold", "fast")] == pytest.approx(HOLD_FAST, abs=1e-4)
    assert s[("setup", "fast")] == pytest.approx(SETUP_FAST, abs=1e-4)
    assert s[("hold", "slow")] == pytest.approx(HOLD_SLOW, abs=1e-4)


def test_worst_in_both_orders():
    for sec, key, want in (("setup slow", ("setup", "slow"), SETUP_SLOW),
                           ("hold fast", ("hold", "fast"), HOLD_FAST)):
        swapped = swap_paths(SLACK, sec)
        assert swapped != SLACK
        assert report.corner_slacks(swapped)[key] == pytest.approx(want, abs=1e-4)


def test_negative_slack_keeps_its_sign():
    bad = SLACK.replace("0.0911   slack (MET)", "-0.2500   slack (VIOLATED)", 1)
    assert report.corner_slacks(bad)[("hold", "fast")] == pytest.approx(-0.25)
    bad = SLACK.replace("34.6160   slack (MET)", "-1.5000   slack (VIOLATED)", 1)
    assert report.corner_slacks(bad)[("setup", "slow")] == pytest.approx(-1.5)


def test_sign_and_verdict_must_agree():
    with pytest.raises(ReportError):
        report.corner_slacks(SLACK.replace("0.0911   slack (MET)", "-0.0911   slack (MET)", 1))
    with pytest.raises(ReportError):
        report.corner_slacks(SLACK.replace("0.0911   slack (MET)", "0.0911   slack (VIOLATED)", 1))


def test_garbled_or_missing_sections_fail():
    with pytest.raises(ReportError):
        report.corner_slacks(SLACK.replace("34.6160   slack", "3x.6160   slack", 1))
    with pytest.raises(ReportError):
        report.corner_slacks(SLACK.replace("==== hold fast", "==== hold typical"))
    with pytest.raises(ReportError):
        report.corner_slacks(SLACK.split("==== setup fast")[0])
    with pytest.raises(ReportError):
        report.corner_slacks(SLACK.replace("Corner: fast", "Corner: slow", 1))
    with pytest.raises(ReportError):
        report.corner_slacks(SLACK.replace("   34.6160   slack (MET)\n", "", 1))
    with pytest.raises(ReportError):
        report.corner_slacks("")
    with pytest.raises(ReportError):
        report.corner_slacks("garbage\n" + SLACK)


# ---- routing ----
def test_route_known_excerpt():
    assert report.route_violations(ROUTE, "") == 0


def test_route_reads_the_last_count():
    late = ROUTE.replace("Number of violations = 0.", "Number of violations = 3.")
    drc = "  violation type: Short\n" * 3
    assert report.route_violations(late, drc) == 3
    ant = ROUTE.replace("Found 0 net violations.", "Found 2 net violations.")
    assert report.route_violations(ant, "") == 2


def test_route_refuses_broken_logs():
    with pytest.raises(ReportError):
        report.route_violations(ROUTE.replace("[INFO DRT-0198] Complete detail routing.", ""), "")
    with pytest.raises(ReportError):
        report.route_violations(ROUTE.replace("DRT-0199", "DRT-9999"), "")
    with pytest.raises(ReportError):
        report.route_violations(ROUTE.replace("ANT-0002", "ANT-9999"), "")
    late = ROUTE.replace("Number of violations = 0.", "Number of violations = 3.")
    with pytest.raises(ReportError):
        report.route_violations(late, "")
    with pytest.raises(ReportError):
        report.route_violations(ROUTE, "  violation type: Short\n")


# ---- files ----
def test_missing_reports_fail(tmp_path):
    with pytest.raises(ReportError):
        report.figures(str(tmp_path))
    assert report.main(["report", str(tmp_path)]) != 0
    assert report.main(["report"]) != 0


def test_figures_from_a_work_folder(tmp_path, capsys):
    for (kind, name), text in ((report.ROUTE_LOG, ROUTE), (report.ROUTE_DRC, ""),
                               (report.CORNER_RPT, SLACK)):
        p = report.path_of(str(tmp_path), kind, name)
        os.makedirs(os.path.dirname(p), exist_ok=True)
        with open(p, "w") as f:
            f.write(text)
    assert report.main(["report", str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "route_violations = 0" in out
    assert f"setup_slack_ns = {SETUP_SLOW}" in out
    assert f"hold_slack_ns = {HOLD_FAST}" in out
