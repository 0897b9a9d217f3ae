import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("flow_report", ROOT / "flow" / "report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)

CORNERS = (CASES / "flow_corners.rpt").read_text()


def sections(text):
    parts = text.split("== ")[1:]
    return ["== " + part for part in parts]


def test_each_corner_gives_its_worst_path():
    slacks = report.corner_slacks(CORNERS)
    assert slacks == {
        ("setup", "slow"): 4.1713,
        ("setup", "fast"): 4.6789,
        ("hold", "slow"): 0.4341,
        ("hold", "fast"): -0.0512,
    }


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_over_corners_in_either_order(reverse):
    parts = sections(CORNERS)
    if reverse:
        parts.reverse()
    worst = report.worst_slacks("".join(parts))
    assert worst["setup"] == 4.1713
    assert worst["hold"] == -0.0512


def test_violated_slack_that_rounds_to_zero_stays_negative():
    text = CORNERS.replace("-0.0512   slack (VIOLATED)", "-0.0000   slack (VIOLATED)")
    assert report.worst_slacks(text)["hold"] < 0


@pytest.mark.parametrize("broken", [
    lambda text: "".join(sections(text)[:3]),
    lambda text: text.replace("4.6789   slack (MET)", "4.6789   slack (MET"),
    lambda text: text.replace("4.1713   slack (MET)", "-4.1713   slack (MET)"),
    lambda text: text.replace("Corner: fast", "Corner: slow", 1),
    lambda text: text.replace("== hold fast", "== hold typical"),
    lambda text: text.replace("Path Type: min\nCorner: fast", "Path Type: max\nCorner: fast", 1),
    lambda text: "\n".join(line for line in text.splitlines() if "slack (" not in line),
    lambda text: "",
])
def test_missing_or_garbled_report_raises(broken):
    with pytest.raises(ValueError):
        report.worst_slacks(broken(CORNERS))


def test_route_violations_from_log_and_report():
    log = (CASES / "flow_route.log").read_text()
    listing = (CASES / "flow_route_drc.rpt").read_text()
    assert report.route_violations(log, listing) == 2


@pytest.mark.parametrize("log_edit, listing_edit", [
    (lambda log: log.replace("Number of violations", "Violations"), lambda listing: listing),
    (lambda log: log.replace("[INFO DRT-0198] Complete detail routing.\n", ""), lambda listing: listing),
    (lambda log: log, lambda listing: listing.split("violation type: Cut")[0]),
    (lambda log: log, lambda listing: ""),
])
def test_route_violations_that_disagree_or_are_missing_raise(log_edit, listing_edit):
    log = (CASES / "flow_route.log").read_text()
    listing = (CASES / "flow_route_drc.rpt").read_text()
    with pytest.raises(ValueError):
        report.route_violations(log_edit(log), listing_edit(listing))


def test_missing_run_prints_no_figure(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "flow" / "report.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "=" not in run.stdout
