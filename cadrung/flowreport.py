"""Figures of the routed logic from the flow's reports."""

import argparse
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
FIGURE = re.compile(r"^flow_figure (\S+) (\S+) (\S+)\s*$")


class FlowReportError(RuntimeError):
    pass


def read_figures(paths):
    """Collect every 'flow_figure CORNER NAME VALUE' line of the timing logs."""
    figures = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise FlowReportError(f"timing log {path} is missing")
        for line in path.read_text().splitlines():
            if not line.startswith("flow_figure"):
                continue
            match = FIGURE.match(line)
            if not match:
                raise FlowReportError(f"unreadable line in {path}: {line!r}")
            corner, name, value = match.groups()
            try:
                figures[(corner, name)] = float(value)
            except ValueError:
                raise FlowReportError(f"unreadable value in {path}: {line!r}") from None
    return figures


def worst_slack(figures, name):
    """Return the smallest slack of both corners; each corner must report it."""
    slacks = []
    for corner in CORNERS:
        if (corner, name) not in figures:
            raise FlowReportError(f"no {name} at the {corner} corner")
        slacks.append(figures[(corner, name)])
    return min(slacks)


def route_violations(path):
    """Count the detailed router's violations; an empty report means none."""
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"routing DRC report {path} is missing")
    text = path.read_text()
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if text.strip() and count == 0:
        raise FlowReportError(f"routing DRC report {path} holds text but no violation line")
    return count


def drc_violations(path):
    """Count the items of KLayout's DRC marker database."""
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"DRC report {path} is missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowReportError(f"DRC report {path} is not valid XML: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowReportError(f"DRC report {path} has no item list")
    return len(items.findall("item"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", nargs="+", required=True)
    parser.add_argument("--route-drc", required=True)
    parser.add_argument("--drc", required=True)
    args = parser.parse_args(argv)

    try:
        figures = read_figures(args.timing)
        setup = worst_slack(figures, "setup_slack_ns")
        hold = worst_slack(figures, "hold_slack_ns")
        if ("all", "antenna_violations") not in figures:
            raise FlowReportError("no antenna count in the timing logs")
        antenna = int(figures[("all", "antenna_violations")])
        routing = route_violations(args.route_drc)
        drc = drc_violations(args.drc)
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow: routing {routing}, DRC {drc}, antenna {antenna} violations")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {routing + drc + antenna}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
