#!/usr/bin/env python3
"""Flow bench figures."""

import argparse
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNERS = ("slow", "fast")


class FigureError(Exception):
    pass


def session_figures(text):
    """Worst slacks, clock-to-output, antenna count and power from the timing session's log."""
    slacks = {}
    outputs = {}
    single = {}
    for line in text.splitlines():
        corner = re.fullmatch(rf"figure: (\w+) corner, setup slack ({NUMBER}) ns, hold slack ({NUMBER}) ns", line)
        output = re.fullmatch(rf"figure: clock to output (\S+) ({NUMBER}) ns", line)
        value = re.fullmatch(rf"figure: (antenna_violations|power_uw) ({NUMBER})", line)
        if corner:
            slacks[corner[1]] = (float(corner[2]), float(corner[3]))
        elif output:
            outputs[output[1]] = float(output[2])
        elif value:
            single[value[1]] = float(value[2])
        elif line.startswith("figure:"):
            raise FigureError(f"unread figure line: {line}")
    missing = [c for c in CORNERS if c not in slacks] + [n for n in ("antenna_violations", "power_uw") if n not in single]
    if missing or not outputs:
        raise FigureError(f"no figure for {', '.join(missing) or 'any output'} in the session's log")
    antenna = single["antenna_violations"]
    if antenna < 0 or antenna != int(antenna):
        raise FigureError(f"antenna count {antenna} is not a count")
    return {
        "setup_slack_ns": min(slacks[c][0] for c in CORNERS),
        "hold_slack_ns": min(slacks[c][1] for c in CORNERS),
        "clock_to_output_ns": max(outputs.values()),
        "antenna_violations": int(antenna),
        "power_uw": single["power_uw"],
    }


def route_violations(log_text, report_text):
    """Detailed routing violations, which the router's last count and its report must agree on."""
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FigureError("no violation count in the detailed router's log")
    listed = report_text.count("violation type")
    if int(counts[-1]) != listed:
        raise FigureError(f"the router's log gives {counts[-1]} violations and its report {listed}")
    return listed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("session_log")
    parser.add_argument("route_log")
    parser.add_argument("route_report")
    args = parser.parse_args(argv)
    try:
        figures = session_figures(Path(args.session_log).read_text())
        drc = route_violations(Path(args.route_log).read_text(), Path(args.route_report).read_text())
    except (FigureError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"flow: routing DRC violations {drc}, antenna violations {figures['antenna_violations']}")
    print(f"violations = {drc + figures['antenna_violations']}")
    for name, digits in (("setup_slack_ns", 4), ("hold_slack_ns", 4), ("clock_to_output_ns", 4), ("power_uw", 2)):
        print(f"{name} = {figures[name]:.{digits}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
