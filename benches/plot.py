#!/usr/bin/env python3
"""Datasheet plot of one conversion, from a run of the waveform bench."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="waveform.dat from the waveform bench")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--label", required=True, help="the run that made the table")
    args = parser.parse_args()

    # Read the run and keep the conversion
    table = measure.read_table(args.table)
    time = [t * 1e9 for t in table["time"]]
    keep = [i for i, t in enumerate(time) if 120 <= t <= 175]
    pick = lambda name: [table[name][i] for i in keep]  # noqa: E731
    t = [time[i] for i in keep]
    print(f"plot: {len(t)} samples from {args.table}")

    # Draw the floating node against its reset level, then the plates and logic
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    trip = measure.value_at(table["time"], table["v(fg)"], 126e-9)
    top.plot(t, pick("v(fg)"), label="fg")
    top.axhline(trip, color="grey", linestyle=":", label="reset level")
    top.set_ylabel("V")
    top.legend(loc="lower right", fontsize=8)
    top.set_title(f"Count 9 at tt: trials 16, 8, 12, 10, 9 give code 9 ({args.label})", fontsize=9)
    for offset, name in enumerate(["v(clk)", "v(xcolumn.rst)", "v(xcolumn.cb4)", "v(xcolumn.cb3)", "v(cmp)", "v(done)"]):
        bottom.plot(t, [v / 1.8 * 0.8 + 1.0 * offset for v in pick(name)], linewidth=0.8)
        bottom.text(175.5, 1.0 * offset + 0.2, name[2:-1].replace("xcolumn.", ""), fontsize=7)
    bottom.set_yticks([])
    bottom.set_xlabel("ns")
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)
    print(f"plot: wrote {args.output}")


if __name__ == "__main__":
    main()
