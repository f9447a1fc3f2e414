#!/usr/bin/env python3
"""Merge identical parallel MOSFETs of an extracted netlist into one instance with m."""

import argparse
import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^X\S*\s+(\S+\s+\S+\s+\S+\s+\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$", re.I)


def merge(lines):
    """Lines of a netlist, with every run of devices that share nodes, model and sizes made one."""
    kept, first, counts = [], {}, {}
    for line in lines:
        match = DEVICE.match(line)
        if not match:
            kept.append(line)
            continue
        nodes, model, sizes = match.groups()
        if re.search(r"(^|\s)m=", sizes, re.I):
            raise ValueError(f"device already multiplied: {line}")
        key = (nodes.split(), model.lower(), tuple(sorted(sizes.split())))
        key = (tuple(key[0]), key[1], key[2])
        if key in first:
            counts[key] += 1
            continue
        first[key] = len(kept)
        counts[key] = 1
        kept.append(line)
    for key, index in first.items():
        if counts[key] > 1:
            kept[index] = f"{kept[index]} m={counts[key]}"
    return kept, sum(counts.values()), len(first)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted netlist, as signoff extract writes it")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    text = Path(args.netlist).read_text()
    if ".subckt" not in text.lower():
        print(f"merge_parallel: no subcircuit in {args.netlist}", file=sys.stderr)
        return 1
    try:
        lines, devices, instances = merge(text.splitlines())
    except ValueError as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 1
    if devices == 0:
        print(f"merge_parallel: no MOSFET in {args.netlist}", file=sys.stderr)
        return 1
    header = f"* Written by benches/merge_parallel.py from {args.netlist}: {devices} MOSFETs as {instances} instances"
    Path(args.output).write_text("\n".join([header] + lines) + "\n")
    print(f"merge_parallel: {devices} MOSFETs written as {instances} instances to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
