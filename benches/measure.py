#!/usr/bin/env python3
"""Figures of the PAVIC column benches, read from the runs' wrdata tables."""

import argparse
import json
import math
import os
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"
CODE_BITS = 5
SLICES = 8
READ_DELAY_NS = 1.0
# Gated-rail decap of the header (20 units of 0.315 pF), for the decap current estimate
DECAP_PF = 6.3
SETTLED_SHARE = 0.99
# A wake case that names the phase of pd against the clock at the pins must hold it this closely
PIN_LEAD_TOLERANCE_NS = 0.02


# Scale of the power-down bench's charge integrators, whose node reads each rail's charge
COULOMBS_PER_VOLT = 1e-16


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty table")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: no header with a time column")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(f) for f in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if any(math.isnan(v) for v in values):
            raise MeasureError(f"{path}:{number}: not a number")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 2 or any(b < a for a, b in zip(time, time[1:])):
        raise MeasureError(f"{path}: time column is short or not ascending")
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}")
    return table[name]


def value_at(time, values, t):
    """Linear interpolation of a sampled waveform."""
    if t < time[0] or t > time[-1]:
        raise MeasureError(f"time {t:.4g} s is outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= t:
            low = middle
        else:
            high = middle
    t0, t1 = time[low], time[high]
    if t1 == t0:
        return values[high]
    return values[low] + (values[high] - values[low]) * (t - t0) / (t1 - t0)


def crossings(time, values, threshold, rising=True, after=0.0):
    """Times at which a waveform crosses a threshold in one direction."""
    found = []
    for i in range(1, len(time)):
        if time[i] <= after:
            continue
        v0, v1 = values[i - 1], values[i]
        if rising and v0 < threshold <= v1 or not rising and v0 > threshold >= v1:
            found.append(time[i - 1] + (threshold - v0) * (time[i] - time[i - 1]) / (v1 - v0))
    return found


def worst(values, larger_is_worse=True):
    """The worst of a list of figures; an empty list has none."""
    if not values:
        raise MeasureError("no figure to pick the worst of")
    return max(values) if larger_is_worse else min(values)


def conversions(table, expected, vdd):
    """Code, count and start-to-done time of every expected conversion."""
    time = column(table, "time")
    start = column(table, "v(start)")
    done = column(table, "v(done)")
    bits = [column(table, f"v(code{b})") for b in range(CODE_BITS)]
    half = vdd / 2
    period = expected["period_ns"] * 1e-9
    results = []
    for conversion in expected["conversions"]:
        e0 = conversion["e0_ns"] * 1e-9
        held = conversion.get("start_held", False)
        if held:
            # A start held high through the wake has no edge of its own, so it gives no latency
            if value_at(time, start, e0) <= half:
                raise MeasureError(f"start is not high at E0 {e0 * 1e9:.2f} ns")
        else:
            starts = crossings(time, start, half, True, e0 - period)
            if not starts or starts[0] > e0:
                raise MeasureError(f"no start edge before E0 at {e0 * 1e9:.2f} ns")
        # A held start is taken at the first rising edge after pd_hold falls, which may be one period late
        last = e0 + (8 if held else 7) * period
        dones = crossings(time, done, half, True, e0)
        if not dones or dones[0] > last:
            results.append({"count": conversion["count"], "code": None, "latency_ns": None,
                            "e0": e0, "done": None})
            continue
        read = dones[0] + READ_DELAY_NS * 1e-9
        code = sum((value_at(time, bits[b], read) > half) << b for b in range(CODE_BITS))
        results.append({"count": conversion["count"], "code": code,
                        "latency_ns": None if held else (dones[0] - starts[0]) * 1e9,
                        "e0": e0, "done": dones[0]})
    return results


def code_figures(results):
    errors = sum(r["code"] != r["count"] for r in results)
    latencies = [r["latency_ns"] for r in results if r["latency_ns"] is not None]
    figures = {"code_errors": errors, "conversions": len(results)}
    if latencies:
        figures["start_to_done_ns"] = worst(latencies)
    return figures


def printed_code_figures(table, expected, vdd):
    results = conversions(table, expected, vdd)
    for r in results:
        print(f"measure: count {r['count']:2d} code {r['code']} start to done {r['latency_ns']}")
    figures = code_figures(results)
    figures["vddg_min_v"] = rail_lowest(table, results, expected["period_ns"])
    return figures


def rail_lowest(table, results, period_ns):
    """Lowest gated rail from each E0 until its code is read; a conversion with no done is taken for 7 periods."""
    if not results:
        raise MeasureError("no conversion to take the gated rail over")
    time = column(table, "time")
    vddg = column(table, "v(vddg)")
    lowest = []
    for r in results:
        t_from = r["e0"]
        t_to = r["done"] + READ_DELAY_NS * 1e-9 if r["done"] is not None else t_from + 7 * period_ns * 1e-9
        t_to = min(t_to, time[-1])
        inside = [v for t, v in zip(time, vddg) if t_from < t < t_to]
        lowest.append(min(inside + [value_at(time, vddg, t_from), value_at(time, vddg, t_to)]))
    return worst(lowest, larger_is_worse=False)


def settle_ns(table, release_ns, e0_ns, vdd):
    """Time from pd falling until vddg stays within 1% of vdd, up to E0."""
    time = column(table, "time")
    vddg = column(table, "v(vddg)")
    t_from, t_to = release_ns * 1e-9, e0_ns * 1e-9
    if not time[0] <= t_from < t_to <= time[-1]:
        raise MeasureError(f"pd release {release_ns} ns and E0 {e0_ns} ns are not inside the run")
    level = SETTLED_SHARE * vdd
    if value_at(time, vddg, t_to) < level:
        raise MeasureError(f"vddg is not within 1% of {vdd} V at E0 {e0_ns} ns")
    rises = crossings(time, vddg, level, True, t_from)
    rises = [t for t in rises if t <= t_to]
    if not rises or value_at(time, vddg, t_from) >= level:
        raise MeasureError("vddg does not rise from below 1% of vdd after pd falls")
    return (rises[-1] - t_from) * 1e9


def average(time, values, t_from, t_to):
    """Time average of a sampled waveform by the trapezoid rule."""
    if not time[0] <= t_from < t_to <= time[-1]:
        raise MeasureError(f"window {t_from:.4g} to {t_to:.4g} s is outside the run")
    points = [(t_from, value_at(time, values, t_from))]
    points += [(t, v) for t, v in zip(time, values) if t_from < t < t_to]
    points.append((t_to, value_at(time, values, t_to)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (t_to - t_from)


def supply_power_uw(table, vdd, vaon, t_from, t_to):
    """Average power drawn from both rails; ngspice gives a source's current into its + node."""
    time = column(table, "time")
    power = [-(vdd * i_vdd + vaon * i_vaon) for i_vdd, i_vaon
             in zip(column(table, "i(vvdd)"), column(table, "i(vvaon)"))]
    return average(time, power, t_from, t_to) * 1e6


def power_figures(table, expected, vdd, vaon):
    """Supply power and the sequencer's share over the power window."""
    if not expected.get("window_ns"):
        raise MeasureError("no power window")
    t_from, t_to = (t * 1e-9 for t in expected["window_ns"])
    starts = sum(t_from <= c["e0_ns"] * 1e-9 < t_to for c in expected["conversions"])
    if starts < 2:
        raise MeasureError("the power window needs two conversions")
    rate = starts / (t_to - t_from)
    active = supply_power_uw(table, vdd, vaon, t_from, t_to)

    # The ammeter's + node is the sequencer's side, so a drawn current reads negative as the supplies do
    time = column(table, "time")
    sequencer = -vdd * average(time, column(table, "i(vsequencer)"), t_from, t_to) * 1e6
    if not 0 < sequencer < active:
        raise MeasureError(f"sequencer power {sequencer:.4g} uW is not between 0 and the total {active:.4g} uW")

    return {"active_uw": active, "sequencer_uw": sequencer,
            "energy_pj": active / (rate / 1e6),
            "conversion_rate_msps": rate / 1e6}


def cell_nodes(row):
    """Stored node and complement of one weight, as named in the extracted row bank."""
    bank, slice_ = divmod(row, SLICES)
    return f"v(xcolumn.xrows{bank}.xslice{slice_}_q)", f"v(xcolumn.xrows{bank}.xslice{slice_}_qb)"


def powerdown_figures(table, expected, vaon):
    """Supply current in power-down and the worst stored node's distance from its rail."""
    time = column(table, "time")
    t_from, t_to = (t * 1e-9 for t in expected["window_ns"])
    drawn = 0.0
    for name in ("v(qdd)", "v(qaon)"):
        charge = column(table, name)
        drawn -= (value_at(time, charge, t_to) - value_at(time, charge, t_from)) * COULOMBS_PER_VOLT
    distances = []
    for row, bit in enumerate(expected["weights"]):
        high, low = cell_nodes(row)[::1 if bit else -1]
        distances.append((vaon - value_at(time, column(table, high), t_to)) / vaon)
        distances.append(value_at(time, column(table, low), t_to) / vaon)
    vddg = column(table, "v(vddg)")
    drift = value_at(time, vddg, t_to) - value_at(time, vddg, t_from)
    return {"current_na": drawn / (t_to - t_from) * 1e9,
            "retention_pct": worst(distances) * 100,
            "vddg_mv": value_at(time, vddg, t_to) * 1e3,
            "decap_current_na": abs(DECAP_PF * 1e-12 * drift / (t_to - t_from)) * 1e9}


def idle_figures(table, expected, vdd, vaon):
    """Awake idle current with the reset closed, and the energy that a wake-up from power-down costs."""
    time = column(table, "time")
    t_from, t_to = (t * 1e-9 for t in expected["window_ns"])
    release = expected["marks_ns"]["pd_release"] * 1e-9
    if not time[0] <= release < t_from:
        raise MeasureError("pd must fall before the idle window")

    # Check the rail, the reset and done across the window before averaging
    for name, low, high in (("v(vddg)", 0.99 * vdd, 1.01 * vdd), ("v(xcolumn.rst)", 0.9 * vdd, 1.1 * vdd),
                            ("v(done)", -0.1 * vaon, 0.1 * vaon)):
        values = column(table, name)
        inside = [v for t, v in zip(time, values) if t_from <= t <= t_to]
        if not inside or min(inside) < low or max(inside) > high:
            raise MeasureError(f"{name} leaves {low:.3g} to {high:.3g} V in the idle window")

    i_vdd = -average(time, column(table, "i(vvdd)"), t_from, t_to)
    i_vaon = -average(time, column(table, "i(vvaon)"), t_from, t_to)
    idle_uw = (vdd * i_vdd + vaon * i_vaon) * 1e6
    if idle_uw <= 0:
        raise MeasureError(f"idle power {idle_uw:.4g} uW is not positive")
    wake_uw = supply_power_uw(table, vdd, vaon, release, t_from)
    wake_pj = (wake_uw - idle_uw) * (t_from - release) * 1e6
    return {"vdd_ua": i_vdd * 1e6, "vaon_ua": i_vaon * 1e6, "power_uw": idle_uw,
            "wake_energy_pj": wake_pj, "break_even_ns": wake_pj / idle_uw * 1e3}


def peak_supply_ma(table, window_ns, source="i(vvdd)"):
    """Largest current drawn from a supply within a window; a drawn current is negative in ngspice."""
    if not window_ns:
        raise MeasureError("no window for the peak current")
    time = column(table, "time")
    current = column(table, source)
    t_from, t_to = (t * 1e-9 for t in window_ns)
    if not time[0] <= t_from < t_to <= time[-1]:
        raise MeasureError(f"window {t_from:.4g} to {t_to:.4g} s is outside the run")
    drawn = [-i for t, i in zip(time, current) if t_from <= t <= t_to]
    if not drawn:
        raise MeasureError("no sample in the peak current window")
    return max(drawn) * 1e3


def wake_figures(table, expected, vdd):
    """Codes, peak vdd current, settling and the lowest gated rail over the wake cases, one column each."""
    if not expected.get("cases"):
        raise MeasureError("no wake case")
    results, peaks, settles, lowest, leads = [], [], [], [], []
    for case in expected["cases"]:
        suffix = case["suffix"]
        names = ["v(start)", "v(done)", "i(vvdd)", "v(vddg)"] + [f"v(code{b})" for b in range(CODE_BITS)]
        view = {"time": column(table, "time")}
        for name in names:
            view[name] = column(table, name.replace(")", f"{suffix})"))
        job = {"period_ns": expected["period_ns"], "conversions": case["conversions"]}
        found = conversions(view, job, vdd)
        for r in found:
            print(f"measure: count {r['count']:2d} code {r['code']} start to done {r['latency_ns']}")
        results += found
        peaks.append(peak_supply_ma(view, case["window_ns"]))
        settles.append(settle_ns(view, case["release_ns"], case["conversions"][0]["e0_ns"], vdd))
        lowest.append(rail_lowest(view, found, expected["period_ns"]))
        print(f"measure: wake case '{suffix}', peak {peaks[-1]:.3f} mA, vddg within 1% after {settles[-1]:.3f} ns")
        if "pd_lead_ns" in case:
            leads.append(pd_lead_ns(table, case, suffix, vdd))
    figures = code_figures(results)
    figures["peak_vdd_ma"] = worst(peaks)
    figures["vddg_settle_ns"] = worst(settles)
    figures["vddg_min_v"] = worst(lowest, larger_is_worse=False)
    if leads:
        figures["pd_lead_ns"] = worst(leads)
    return figures


def pd_lead_ns(table, case, suffix, vdd):
    """Time from pd falling to the next falling clock edge at the column's pins, which must be the case's."""
    time = column(table, "time")
    release = case["release_ns"] * 1e-9
    pd_falls = crossings(time, column(table, f"v(pd{suffix})"), vdd / 2, False, release - 1e-9)
    if not pd_falls:
        raise MeasureError(f"pd does not fall near {case['release_ns']} ns")
    clock_falls = crossings(time, column(table, f"v(clk{suffix})"), vdd / 2, False, pd_falls[0])
    if not clock_falls:
        raise MeasureError("no falling clock edge after pd falls")
    lead = (clock_falls[0] - pd_falls[0]) * 1e9
    print(f"measure: wake case '{suffix}', pd falls {lead:.3f} ns before a falling clock edge at the pins")
    if abs(lead - case["pd_lead_ns"]) > PIN_LEAD_TOLERANCE_NS:
        raise MeasureError(f"pd falls {lead:.3f} ns before the clock edge at the pins, "
                           f"not the case's {case['pd_lead_ns']} ns")
    return lead


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def environment_volts(name):
    text = os.environ.get(name)
    if text is None:
        raise MeasureError(f"{name} is not set")
    return float(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["convert", "fast", "transfer", "power", "powerdown", "wake", "pdwrite",
                                          "idle", "wakeheld", "wakeedge"])
    parser.add_argument("--table", help="wrdata file (default: BENCH.dat in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        table = read_table(args.table or folder / f"{args.bench}.dat")
        expected = json.loads((CASES / f"stimulus_{args.bench}.json").read_text())
        vdd = environment_volts("SIGNOFF_VDD")
        print(f"measure: {args.bench}, {len(column(table, 'time'))} samples, vdd {vdd} V")
        if args.bench == "power":
            figures = power_figures(table, expected, vdd, environment_volts("SIGNOFF_VAON"))
            figures |= printed_code_figures(table, expected, vdd)
        elif args.bench == "powerdown":
            figures = powerdown_figures(table, expected, environment_volts("SIGNOFF_VAON"))
        elif args.bench == "idle":
            figures = idle_figures(table, expected, vdd, environment_volts("SIGNOFF_VAON"))
        elif args.bench in ("wake", "wakeheld", "wakeedge"):
            figures = wake_figures(table, expected, vdd)
        else:
            figures = printed_code_figures(table, expected, vdd)
            if args.bench == "transfer":
                figures["errors"] = figures.pop("code_errors")
    except (MeasureError, OSError, ValueError, KeyError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
