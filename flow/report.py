import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
RUN = "ihp-sg13g2/selftest/base"

HEADER = re.compile(r"== (\w+) (\w+)")
SLACK = re.compile(r"\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def corner_slacks(text):
    """Worst slack in ns of each check and corner in the report that flow/corners.tcl writes."""
    slacks = {}
    section = None
    for line in text.splitlines():
        header = HEADER.fullmatch(line.strip())
        if header:
            check, corner = header.groups()
            if check not in CHECKS or corner not in CORNERS or (check, corner) in slacks:
                raise ValueError(f"unexpected section {line.strip()!r}")
            section = (check, corner)
            slacks[section] = []
            continue

        if section is None:
            if line.strip():
                raise ValueError(f"text ahead of the first section: {line.strip()!r}")
            continue
        check, corner = section
        if line.startswith("Corner:") and line.split()[1] != corner:
            raise ValueError(f"a path of corner {line.split()[1]} under {check} {corner}")
        if line.startswith("Path Type:") and line.split()[2] != CHECKS[check]:
            raise ValueError(f"a {line.split()[2]} path under {check} {corner}")

        if "slack (" in line:
            match = SLACK.fullmatch(line.rstrip())
            if not match:
                raise ValueError(f"garbled slack line {line.strip()!r}")
            value = float(match.group(1))
            violated = match.group(2) == "VIOLATED"
            if violated != (value < 0) and value != 0:
                raise ValueError(f"slack {value} marked {match.group(2)}")
            # a miss smaller than the last printed digit prints as -0.0000; it still counts as one
            if violated and value == 0:
                value = -1e-4
            slacks[section].append(value)

    for check in CHECKS:
        for corner in CORNERS:
            if not slacks.get((check, corner)):
                raise ValueError(f"no {check} slack at the {corner} corner")
    return {key: min(values) for key, values in slacks.items()}


def worst_slacks(text):
    """Worst setup and hold slack in ns over both corners."""
    slacks = corner_slacks(text)
    return {check: min(slacks[check, corner] for corner in CORNERS) for check in CHECKS}


def route_violations(log_text, report_text):
    """Violations left by the detailed router, from its log and its final report, which must agree."""
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise ValueError("the detailed router's log gives no violation count")
    if "Complete detail routing" not in log_text:
        raise ValueError("the detailed router did not complete")
    count = int(counts[-1])

    listed = sum(1 for line in report_text.splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise ValueError(f"the router's log gives {count} violations and its report {listed}")
    return count


def main(work):
    reports = Path(work) / "reports" / RUN
    logs = Path(work) / "logs" / RUN

    violations = route_violations((logs / "5_2_route.log").read_text(),
                                  (reports / "5_route_drc.rpt").read_text())
    slacks = corner_slacks((reports / "6_corners.rpt").read_text())
    worst = worst_slacks((reports / "6_corners.rpt").read_text())

    for (check, corner), value in sorted(slacks.items()):
        print(f"flow: {check} slack at {corner} {value:.4f} ns")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: report.py WORK_HOME")
    try:
        main(sys.argv[1])
    except (OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
