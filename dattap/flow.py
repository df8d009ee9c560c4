import argparse
import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

STAGE = Path("sky130hd", "dattap_seq", "base")
CORNERS = ("slow", "fast")
SLACK = re.compile(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", re.M)
CORNER = re.compile(r"^Corner: (\S+)\s*$", re.M)


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from error


def section(report, title):
    """Body of one titled section of an ORFS metrics report."""
    parts = re.split(r"^=+\n(.*)\n-+\n", report, flags=re.M)
    bodies = [body for name, body in zip(parts[1::2], parts[2::2]) if name.strip() == title]
    if len(bodies) != 1:
        raise FlowError(f"{len(bodies)} sections '{title}', expected exactly one")
    return bodies[0]


def corner_slacks(body):
    """Worst slack of each corner over the paths of a report_checks section, in ns."""
    paths = body.split("Startpoint:")[1:]
    if not paths:
        raise FlowError("no timing path in the section")
    worst = {}
    for path in paths:
        corners, slacks = CORNER.findall(path), SLACK.findall(path)
        if len(corners) != 1 or len(slacks) != 1:
            raise FlowError("a path without exactly one corner and one slack")
        if corners[0] not in CORNERS:
            raise FlowError(f"unknown corner {corners[0]}")
        try:
            slack = float(slacks[0])
        except ValueError as error:
            raise FlowError(f"slack '{slacks[0]}' is not a number") from error
        worst[corners[0]] = min(slack, worst.get(corners[0], slack))
    return worst


def worst_slack(report, delay):
    """Worst slack over the slow and fast corners for -path_delay max or min."""
    worst = corner_slacks(section(report, f"finish report_checks -path_delay {delay}"))
    return min(worst.values())


def route_violations(path):
    """Violations left by the detailed router, and nets that break the antenna rule."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from error
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if not isinstance(metrics.get(key), int):
            raise FlowError(f"{path}: no count {key}")
        total += metrics[key]
    return total


def drc_violations(path):
    """Items of the KLayout DRC report of the final GDS."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{path}: no item list")
    return len(items.findall("item"))


def figures(work):
    """Setup and hold slack in ns, and violations, of an ORFS run under work."""
    # 6_finish.rpt: final timing, 5_2_route.json: router, 6_drc.lyrdb: GDS
    reports, logs = Path(work, "reports", STAGE), Path(work, "logs", STAGE)
    timing = read_text(reports / "6_finish.rpt")
    return {
        "setup_slack_ns": worst_slack(timing, "max"),
        "hold_slack_ns": worst_slack(timing, "min"),
        "violations": route_violations(logs / "5_2_route.json") + drc_violations(reports / "6_drc.lyrdb"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m dattap.flow",
        description="Print the worst slacks over both corners and the violations of the routed sequencer.")
    parser.add_argument("work", help="the flow's WORK_HOME, such as build/flow")
    args = parser.parse_args(argv)
    try:
        found = figures(args.work)
    except FlowError as error:
        print(f"dattap.flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
