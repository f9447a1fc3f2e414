#!/usr/bin/env python3
"""Datasheet plots of the PAVIC column, from named runs of its benches."""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
COLOURS = {"tt": "#1f77b4", "ss": "#d62728", "ff": "#2ca02c", "sf": "#9467bd", "fs": "#ff7f0e"}
CONDITIONS = {"tt": "1.8 V, 27 C", "ss": "1.62 V, 0 C", "ff": "1.98 V, 85 C", "sf": "1.62 V, 85 C", "fs": "1.62 V, 0 C"}
CONVERSION_LINE = re.compile(r"^measure: count\s+(\d+) code (\S+) start to done (\S+)$")


class PlotError(Exception):
    pass


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)
    print(f"plot: wrote {output}")


def read_values(path):
    """Rows of signoff's values.csv as (row, where, value)."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path}: no row, where and value columns")
        rows = []
        for record in reader:
            try:
                rows.append((record["row"], record["where"], float(record["value"])))
            except (TypeError, ValueError):
                raise PlotError(f"{path}: unreadable value in {record}") from None
    print(f"plot: {len(rows)} values from {path}")
    return rows


def per_corner(rows, name):
    """Values of one row at each corner, a list for each (several where it drew mismatch samples)."""
    found = {corner: [] for corner in CORNERS}
    for row, where, value in rows:
        if row != name:
            continue
        corner = where.split()[0]
        if corner not in found:
            raise PlotError(f"row {name}: unknown place '{where}'")
        found[corner].append(value)
    missing = [corner for corner, values in found.items() if not values]
    if missing:
        raise PlotError(f"row {name}: no value at {', '.join(missing)}")
    return found


def read_sweep(path):
    """The first 17 conversions of a transfer bench's log, which sweep the count from 0 to 16."""
    results = []
    for line in Path(path).read_text().splitlines():
        found = CONVERSION_LINE.match(line.strip())
        if found:
            code = None if found.group(2) == "None" else int(found.group(2))
            results.append((int(found.group(1)), code))
    sweep = results[:17]
    if [count for count, _ in sweep] != list(range(17)):
        raise PlotError(f"{path}: the log does not start with counts 0 to 16")
    if any(code is None for _, code in sweep):
        raise PlotError(f"{path}: a conversion of the sweep gave no code")
    return sweep


def conversion(args):
    # Read the run and keep the conversion of count 9
    table = measure.read_table(args.input)
    time = [t * 1e9 for t in table["time"]]
    keep = [i for i, t in enumerate(time) if 120 <= t <= 175]
    pick = lambda name: [table[name][i] for i in keep]  # noqa: E731
    t = [time[i] for i in keep]
    print(f"plot: {len(t)} samples from {args.input}")

    # Draw the floating node against its reset level, then the plates and logic
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    trip = measure.value_at(table["time"], table["v(fg)"], 126e-9)
    top.plot(t, pick("v(fg)"), label="fg")
    top.axhline(trip, color="grey", linestyle=":", label="reset level")
    top.set_ylabel("V")
    top.legend(loc="lower right", fontsize=8)
    top.set_title(f"Count 9 at tt: trials 16, 8, 12, 10, 9 give code 9\n{args.label}", fontsize=9)
    for offset, name in enumerate(["v(clk)", "v(xcolumn.rst)", "v(xcolumn.cb4)", "v(xcolumn.cb3)", "v(cmp)", "v(done)"]):
        bottom.plot(t, [v / 1.8 * 0.8 + 1.0 * offset for v in pick(name)], linewidth=0.8)
        bottom.text(175.5, 1.0 * offset + 0.2, name[2:-1].replace("xcolumn.", ""), fontsize=7)
    bottom.set_yticks([])
    bottom.set_xlabel("ns")
    save(figure, args.output)


def transfer(args):
    # Read each corner's sweep
    folder = Path(args.input)
    sweeps = {corner: read_sweep(folder / f"{corner}.log") for corner in CORNERS}
    for corner, sweep in sweeps.items():
        wrong = sum(code != count for count, code in sweep)
        print(f"plot: {corner} {wrong} wrong codes of 17")

    # Draw code against count, each corner nudged sideways so that all five show
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot([0, 16], [0, 16], color="grey", linewidth=0.8, label="code = count")
    for index, corner in enumerate(CORNERS):
        shift = (index - 2) * 0.12
        axes.plot([count + shift for count, _ in sweeps[corner]], [code for _, code in sweeps[corner]],
                  "o", markersize=3.5, color=COLOURS[corner], label=f"{corner} ({CONDITIONS[corner]})")
    axes.set_xlabel("count of rows with activation and weight 1")
    axes.set_ylabel("code")
    axes.set_xticks(range(0, 17, 2))
    axes.set_yticks(range(0, 17, 2))
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title(f"Code against count, extracted core\n{args.label}", fontsize=9)
    save(figure, args.output)


def mismatch(args):
    # Read the comparator error of every mismatch sample
    errors = per_corner(read_values(args.input), "cmp_error")
    for corner, values in errors.items():
        print(f"plot: {corner} {len(values)} samples, worst {max(values):.3f} step")

    # Draw one strip of samples for each corner against the limit
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for index, corner in enumerate(CORNERS):
        values = errors[corner]
        spread = [index + (k % 7 - 3) * 0.05 for k in range(len(values))]
        axes.plot(spread, values, "o", markersize=3, color=COLOURS[corner])
        axes.text(index, max(values) + 0.012, f"{max(values):.3f}", ha="center", fontsize=7)
    axes.axhline(0.3, color="black", linestyle="--", linewidth=0.8, label="limit, 0.3 step")
    axes.set_xticks(range(len(CORNERS)), [f"{c}\n{CONDITIONS[c]}" for c in CORNERS], fontsize=7)
    axes.set_ylabel("|error| after reset (step)")
    axes.set_ylim(0, 0.33)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(f"Comparator error, {len(errors['tt'])} mismatch samples per corner, extracted core\n{args.label}",
                   fontsize=9)
    save(figure, args.output)


def powerdown(args):
    # Read the power-down current and retention at each corner
    rows = read_values(args.input)
    current = {corner: max(values) for corner, values in per_corner(rows, "pd_current").items()}
    retention = {corner: max(values) for corner, values in per_corner(rows, "pd_retention").items()}

    # Draw both on logarithmic scales against their limits
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3.2))
    places = range(len(CORNERS))
    left.bar(places, [current[c] for c in CORNERS], color=[COLOURS[c] for c in CORNERS])
    left.axhline(200, color="black", linestyle="--", linewidth=0.8, label="limit, 200 nA")
    left.set_yscale("log")
    left.set_ylabel("supply current, both rails (nA)")
    left.legend(fontsize=7, loc="center right")
    right.bar(places, [retention[c] for c in CORNERS], color=[COLOURS[c] for c in CORNERS])
    right.axhline(10, color="black", linestyle="--", linewidth=0.8, label="limit, 10%")
    right.set_yscale("log")
    right.set_ylabel("worst stored node from its rail (%)")
    right.legend(fontsize=7, loc="center right")
    for axes, values, form in ((left, current, "{:.1f}"), (right, retention, "{:.1g}")):
        axes.set_xticks(places, CORNERS)
        for index, corner in enumerate(CORNERS):
            axes.text(index, values[corner] * 1.15, form.format(values[corner]), ha="center", fontsize=7)
    figure.suptitle(f"Power-down at each corner, clock running, extracted core\n{args.label}", fontsize=9)
    save(figure, args.output)


def power(args):
    # Read the supplies and the conversions' start edges
    table = measure.read_table(args.input)
    expected = json.loads(Path(args.stimulus).read_text())
    time = measure.column(table, "time")
    rails = [-(args.vdd * i_vdd + args.vaon * i_vaon) for i_vdd, i_vaon
             in zip(measure.column(table, "i(vvdd)"), measure.column(table, "i(vvaon)"))]
    t_from, t_to = (t * 1e-9 for t in expected["window_ns"])
    edges = [c["e0_ns"] * 1e-9 for c in expected["conversions"] if t_from <= c["e0_ns"] * 1e-9 < t_to] + [t_to]
    if len(edges) < 3:
        raise PlotError("the power plot needs two conversions")
    sequencer = None
    if args.sequencer:
        sequencer = [-args.vdd * i for i in measure.column(table, args.sequencer)]

    # Energy of each conversion, from one start edge to the next
    energies = [measure.average(time, rails, a, b) * (b - a) * 1e12 for a, b in zip(edges, edges[1:])]
    average_uw = measure.average(time, rails, edges[0], edges[-1]) * 1e6
    print(f"plot: {len(energies)} conversions, {average_uw:.1f} uW, "
          f"{min(energies):.2f} to {max(energies):.2f} pJ each")

    # Draw the supply power smoothed over one clock period, and the energy of each conversion
    period = expected["period_ns"] * 1e-9
    grid = [edges[0] + k * period / 8 for k in range(int((edges[-1] - edges[0]) / period * 8))]
    smooth = [measure.average(time, rails, t, t + period) * 1e6 for t in grid[:-8]]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), gridspec_kw={"height_ratios": [3, 2]})
    top.plot([(t - edges[0]) * 1e9 for t in grid[:-8]], smooth, linewidth=0.8, label="both rails")
    if sequencer is not None:
        smooth_sequencer = [measure.average(time, sequencer, t, t + period) * 1e6 for t in grid[:-8]]
        top.plot([(t - edges[0]) * 1e9 for t in grid[:-8]], smooth_sequencer, linewidth=0.8, label="sequencer")
    top.axhline(average_uw, color="grey", linestyle=":", label=f"average {average_uw:.0f} uW")
    top.axhline(600, color="black", linestyle="--", linewidth=0.8, label="limit of the average, 600 uW")
    top.set_xlabel("ns from the first start edge")
    top.set_ylabel("uW, one-period average")
    top.set_ylim(0, 800)
    top.legend(fontsize=7, loc="upper center", ncol=4)
    bottom.bar(range(1, len(energies) + 1), energies, color="#1f77b4")
    bottom.set_xlabel("conversion")
    bottom.set_ylabel("energy (pJ)")
    figure.suptitle(f"Active power at 20 MS/s, 160 MHz, tt\n{args.label}", fontsize=9)
    save(figure, args.output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="plot", required=True)
    for name, about in (("conversion", "waveform.dat of the waveform bench"),
                        ("transfer", "folder of transfer bench logs, one per corner (make transfer-corners)"),
                        ("mismatch", "values.csv of a signoff run of signoff/pavic.toml"),
                        ("powerdown", "values.csv of a signoff run of signoff/pavic.toml"),
                        ("power", "power.dat of the power bench")):
        command = commands.add_parser(name)
        command.add_argument("input", help=about)
        command.add_argument("output", help="PNG to write")
        command.add_argument("--label", required=True, help="the run that made the input")
        if name == "power":
            command.add_argument("--stimulus", default="tests/cases/stimulus_power.json")
            command.add_argument("--vdd", type=float, default=1.8)
            command.add_argument("--vaon", type=float, default=1.8)
            command.add_argument("--sequencer", help="column of the sequencer's supply current, if the table has one")
    args = parser.parse_args()
    try:
        globals()[args.plot](args)
    except (PlotError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
