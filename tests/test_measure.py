"""Known-answer tests of the bench measurements."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

VDD = 1.8
PERIOD_NS = 6.25


def write_table(path, names, rows):
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{v:.9e}" for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def step(t, at, low, high):
    return high if t >= at else low


def conversion_table(path, events, stop_ns=200.0, vddg=1.79):
    """Start, done and code waveforms with sharp edges: events are (start_ns, done_ns, code).

    done falls 6 ns after its start edge, as the sequencer drops it once the start is taken.
    The gated rail is steady at vddg.
    """
    names = ["v(start)", "v(done)"] + [f"v(code{b})" for b in range(5)] + ["v(vddg)"]
    times = sorted({0.0, stop_ns * 1e-9}
                   | {t * 1e-9 for s, d, _ in events for t in (s - 0.01, s, s + 5.99, s + 6, d - 0.01, d, d + 0.01)})
    rows = []
    for t in times:
        start = sum(VDD if s * 1e-9 <= t < (s + 6) * 1e-9 else 0.0 for s, _, _ in events)
        done = 0.0
        code = 0
        for s, d, c in events:
            if t >= d * 1e-9:
                done, code = VDD, c
            if t >= (s + 6) * 1e-9:
                done = VDD if t >= d * 1e-9 else 0.0
        rows.append([t, start, done] + [VDD * ((code >> b) & 1) for b in range(5)] + [vddg])
    write_table(path, names, rows)


def expected(events):
    return {"period_ns": PERIOD_NS,
            "conversions": [{"start_ns": s, "e0_ns": s + 5.75, "count": c} for s, _, c in events]}


def test_known_codes_and_latency(tmp_path):
    print("measure: codes 1, 6 and 16 with 44 ns and 41 ns start to done")
    events = [(10.0, 54.0, 1), (70.0, 111.0, 6), (130.0, 174.0, 16)]
    conversion_table(tmp_path / "t.dat", events)
    table = measure.read_table(tmp_path / "t.dat")
    results = measure.conversions(table, expected(events), VDD)
    assert [r["code"] for r in results] == [1, 6, 16]
    assert [round(r["latency_ns"], 3) for r in results] == [44.0, 41.0, 44.0]
    figures = measure.code_figures(results)
    assert figures["code_errors"] == 0
    assert figures["start_to_done_ns"] == pytest.approx(44.0, abs=1e-3)


def test_wrong_code_and_missing_done_count_as_errors(tmp_path):
    events = [(10.0, 54.0, 3), (70.0, 111.0, 6)]
    conversion_table(tmp_path / "t.dat", events, stop_ns=300.0)
    job = expected(events)
    job["conversions"][0]["count"] = 12
    job["conversions"].append({"start_ns": 200.0, "e0_ns": 205.75, "count": 0})
    rows = (tmp_path / "t.dat").read_text().splitlines()
    table = measure.read_table(tmp_path / "t.dat")
    table["v(start)"] = [measure.value_at(table["time"], table["v(start)"], t) for t in table["time"]]
    assert len(rows) > 3
    # Add a start edge at 200 ns with no done after it
    table["time"] += [199.99e-9, 200.0e-9, 300.0e-9 + 1e-12]
    table["v(start)"] += [0.0, VDD, VDD]
    table["v(done)"] += [0.0, 0.0, 0.0]
    for b in range(5):
        table[f"v(code{b})"] += [0.0, 0.0, 0.0]
    results = measure.conversions(table, job, VDD)
    assert [r["code"] for r in results] == [3, 6, None]
    assert measure.code_figures(results)["code_errors"] == 2


@pytest.mark.parametrize("values", [[41.5, 44.25], [44.25, 41.5]])
def test_worst_latency_in_both_orders(values):
    results = [{"count": 1, "code": 1, "latency_ns": v} for v in values]
    assert measure.code_figures(results)["start_to_done_ns"] == 44.25


@pytest.mark.parametrize("values", [[0.02, 0.07], [0.07, 0.02]])
def test_worst_retention_in_both_orders(values):
    assert measure.worst(values) == 0.07


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([])


def supply_rows(sequencer_a, dip=(50.0, 1.76)):
    """Steady supply currents, and vddg at 1.8 V with a 10 ns dip inside the window and a deeper one after it."""
    rows = []
    for i in range(101):
        t = i * 1e-9
        vddg = 1.8
        if abs(i - dip[0]) < 5:
            vddg = dip[1]
        if i > 95:
            vddg = 1.70
        rows.append([t, -100e-6, -1e-6, sequencer_a, vddg])
    return rows


POWER_COLUMNS = ["i(vvdd)", "i(vvaon)", "i(vsequencer)", "v(vddg)"]
POWER_JOB = {"window_ns": [10.0, 90.0], "conversions": [{"e0_ns": 10.0}, {"e0_ns": 50.0}, {"e0_ns": 90.0}]}


def test_power_known_answer(tmp_path):
    print("measure: 100 uA and 1 uA from 1.8 V, 20 uA of it in the sequencer, two conversions in 80 ns")
    write_table(tmp_path / "p.dat", POWER_COLUMNS, supply_rows(-20e-6))
    table = measure.read_table(tmp_path / "p.dat")
    figures = measure.power_figures(table, POWER_JOB, 1.8, 1.8)
    assert figures["active_uw"] == pytest.approx(181.8, rel=1e-6)
    assert figures["sequencer_uw"] == pytest.approx(36.0, rel=1e-6)
    assert figures["conversion_rate_msps"] == pytest.approx(25.0)
    assert figures["energy_pj"] == pytest.approx(181.8 / 25.0, rel=1e-6)


def rail_table(path, dips):
    """vddg at 1.8 V with triangular dips of 1 ns base: dips are (centre_ns, depth_v)."""
    rows = []
    for i in range(801):
        t = i * 0.125e-9
        v = 1.8 - sum(depth * max(0.0, 1.0 - abs(t - centre * 1e-9) / 0.5e-9) for centre, depth in dips)
        rows.append([t, v])
    write_table(path, ["v(vddg)"], rows)
    return measure.read_table(path)


RAIL_RESULTS = [{"e0": 10e-9, "done": 40e-9}, {"e0": 60e-9, "done": None}]


def test_rail_lowest_known_answer(tmp_path):
    print("measure: a 12 mV dip during a conversion, deeper ones before E0 and after the read")
    table = rail_table(tmp_path / "r.dat", [(5.0, 0.05), (25.0, 0.012), (42.0, 0.03)])
    assert measure.rail_lowest(table, RAIL_RESULTS, PERIOD_NS) == pytest.approx(1.788)


def test_rail_lowest_counts_the_read_and_a_missing_done(tmp_path):
    table = rail_table(tmp_path / "r.dat", [(40.75, 0.02)])
    assert measure.rail_lowest(table, RAIL_RESULTS, PERIOD_NS) == pytest.approx(1.78)
    table = rail_table(tmp_path / "r.dat", [(100.0, 0.02)])
    assert measure.rail_lowest(table, RAIL_RESULTS, PERIOD_NS) == pytest.approx(1.78)


@pytest.mark.parametrize("dips", [[(20.0, 0.01), (70.0, 0.03)], [(20.0, 0.03), (70.0, 0.01)]])
def test_rail_lowest_in_both_orders(tmp_path, dips):
    table = rail_table(tmp_path / "r.dat", dips)
    assert measure.rail_lowest(table, RAIL_RESULTS, PERIOD_NS) == pytest.approx(1.77)


def test_rail_lowest_needs_its_column_and_a_conversion(tmp_path):
    table = supply_table(tmp_path / "w.dat", [])
    with pytest.raises(measure.MeasureError):
        measure.rail_lowest(table, RAIL_RESULTS, PERIOD_NS)
    table = rail_table(tmp_path / "r.dat", [])
    with pytest.raises(measure.MeasureError):
        measure.rail_lowest(table, [], PERIOD_NS)


def ramp_table(path, release_ns, rise_ns, vdd=1.8, sag=0.0):
    """vddg at 0 V until release, rising linearly to vdd over rise_ns, then sagging by sag at 30 ns."""
    rows = []
    for i in range(401):
        t = i * 0.1e-9
        v = vdd * min(1.0, max(0.0, (t - release_ns * 1e-9) / (rise_ns * 1e-9)))
        if 29.5e-9 < t < 30.5e-9:
            v -= sag
        rows.append([t, v])
    write_table(path, ["v(vddg)"], rows)
    return measure.read_table(path)


def test_settle_known_answer(tmp_path):
    print("measure: a 4 ns ramp reaches 99% after 3.96 ns")
    table = ramp_table(tmp_path / "s.dat", 10.0, 4.0)
    assert measure.settle_ns(table, 10.0, 38.0, 1.8) == pytest.approx(3.96, abs=0.01)
    table = ramp_table(tmp_path / "s.dat", 10.0, 8.0)
    assert measure.settle_ns(table, 10.0, 38.0, 1.8) == pytest.approx(7.92, abs=0.01)


def test_settle_takes_the_last_entry(tmp_path):
    table = ramp_table(tmp_path / "s.dat", 10.0, 4.0, sag=0.1)
    assert measure.settle_ns(table, 10.0, 38.0, 1.8) == pytest.approx(20.5, abs=0.05)


@pytest.mark.parametrize("release, e0", [(10.0, 12.0), (-1.0, 38.0), (10.0, 50.0), (20.0, 38.0)])
def test_settle_fails_without_a_settled_rise(tmp_path, release, e0):
    print("measure: a rail not settled at E0, a window outside the run or a rail already high must fail")
    table = ramp_table(tmp_path / "s.dat", 10.0, 4.0)
    with pytest.raises(measure.MeasureError):
        measure.settle_ns(table, release, e0, 1.8)


@pytest.mark.parametrize("sequencer_a", [20e-6, -200e-6])
def test_power_rejects_a_sequencer_share_out_of_range(tmp_path, sequencer_a):
    print(f"measure: a sequencer current of {sequencer_a * 1e6:g} uA, reversed or above the total, must fail")
    write_table(tmp_path / "p.dat", POWER_COLUMNS, supply_rows(sequencer_a))
    table = measure.read_table(tmp_path / "p.dat")
    with pytest.raises(measure.MeasureError):
        measure.power_figures(table, POWER_JOB, 1.8, 1.8)


@pytest.mark.parametrize("missing", POWER_COLUMNS[:3])
def test_power_needs_every_column(tmp_path, missing):
    index = POWER_COLUMNS.index(missing) + 1
    rows = [row[:index] + row[index + 1:] for row in supply_rows(-20e-6)]
    write_table(tmp_path / "p.dat", [name for name in POWER_COLUMNS if name != missing], rows)
    table = measure.read_table(tmp_path / "p.dat")
    with pytest.raises(measure.MeasureError):
        measure.power_figures(table, POWER_JOB, 1.8, 1.8)


@pytest.mark.parametrize("job", [{"conversions": POWER_JOB["conversions"]},
                                 {"window_ns": [10.0, 40.0], "conversions": POWER_JOB["conversions"]}])
def test_power_needs_a_window_with_two_conversions(tmp_path, job):
    write_table(tmp_path / "p.dat", POWER_COLUMNS, supply_rows(-20e-6))
    table = measure.read_table(tmp_path / "p.dat")
    with pytest.raises(measure.MeasureError):
        measure.power_figures(table, job, 1.8, 1.8)


def test_average_of_a_ramp():
    time = [0.0, 1.0, 2.0, 4.0]
    values = [0.0, 1.0, 2.0, 4.0]
    assert measure.average(time, values, 1.0, 3.0) == pytest.approx(2.0)
    assert measure.average(time, values, 0.5, 1.5) == pytest.approx(1.0)


def test_cell_nodes_name_both_banks():
    print("measure: rows 0, 7, 8 and 15 in the extracted banks")
    assert measure.cell_nodes(0) == ("v(xcolumn.xrows0.xslice0_q)", "v(xcolumn.xrows0.xslice0_qb)")
    assert measure.cell_nodes(7) == ("v(xcolumn.xrows0.xslice7_q)", "v(xcolumn.xrows0.xslice7_qb)")
    assert measure.cell_nodes(8) == ("v(xcolumn.xrows1.xslice0_q)", "v(xcolumn.xrows1.xslice0_qb)")
    assert measure.cell_nodes(15) == ("v(xcolumn.xrows1.xslice7_q)", "v(xcolumn.xrows1.xslice7_qb)")


def test_powerdown_known_answer(tmp_path):
    names = ["v(qdd)", "v(qaon)", "v(vddg)"]
    weights = [1, 0] + [1] * 14
    for row in range(16):
        names += list(measure.cell_nodes(row))
    rows = []
    for i in range(301):
        t = i * 1e-9
        # 120 nA from vdd and 30 nA from vaon, read as falling charge nodes at 0.1 fC a volt
        row = [t, -120e-9 * t / 1e-16, -30e-9 * t / 1e-16, 0.05 + 1e-6 * i]
        for r, bit in enumerate(weights):
            q, qb = (1.9, 0.01) if bit else (0.01, 1.98)
            if r == 1:
                qb = 1.8
            row += [q, qb]
        rows.append(row)
    write_table(tmp_path / "pd.dat", names, rows)
    table = measure.read_table(tmp_path / "pd.dat")
    job = {"weights": weights, "window_ns": [100.0, 200.0]}
    figures = measure.powerdown_figures(table, job, 1.98)
    assert figures["current_na"] == pytest.approx(150.0)
    assert figures["retention_pct"] == pytest.approx(100 * 0.18 / 1.98)
    assert figures["vddg_mv"] == pytest.approx(50.2)
    assert figures["decap_current_na"] == pytest.approx(6.3e-12 * 1e-4 / 100e-9 * 1e9)


@pytest.mark.parametrize("text", [
    "",
    "v(start) v(done)\n0 0\n",
    "time v(start)\n0 0\n1e-9 abc\n",
    "time v(start)\n0 0\n1e-9\n",
    "time v(start)\n1e-9 0\n0 1\n",
    "time v(start)\n0 nan\n1e-9 0\n",
])
def test_garbled_table_fails(tmp_path, text):
    (tmp_path / "g.dat").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "g.dat")


def test_command_fails_on_missing_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert measure.main(["convert"]) == 1
    assert "measure:" in capsys.readouterr().err


def test_command_fails_on_missing_column(tmp_path, monkeypatch):
    write_table(tmp_path / "convert.dat", ["v(start)"], [[0.0, 0.0], [1e-9, 1.8]])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert measure.main(["convert"]) == 1


def run_on_stimulus(bench, tmp_path, monkeypatch, wrong=None):
    """Run the command on ideal waveforms of a bench's stimulus, with the code of conversion `wrong` flipped."""
    job = json.loads((measure.CASES / f"stimulus_{bench}.json").read_text())
    events = [(c["start_ns"], c["e0_ns"] + 6 * job["period_ns"] + 1.2, c["count"]) for c in job["conversions"]]
    if wrong is not None:
        start, done, count = events[wrong]
        events[wrong] = (start, done, count ^ 1)
    conversion_table(tmp_path / f"{bench}.dat", events, stop_ns=job["stop_ns"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return measure.main([bench])


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    assert run_on_stimulus("convert", tmp_path, monkeypatch) == 0
    out = capsys.readouterr().out
    assert "code_errors = 0" in out
    assert "start_to_done_ns = 44.45" in out


def test_transfer_names_its_figure_errors(tmp_path, monkeypatch, capsys):
    assert run_on_stimulus("transfer", tmp_path, monkeypatch, wrong=20) == 0
    out = capsys.readouterr().out
    assert "errors = 1" in out
    assert "code_errors" not in out


def supply_table(path, spikes, stop_ns=100.0):
    """i(vvdd) at -1 mA with triangular spikes of 2 ns base: spikes are (centre_ns, current_a)."""
    rows = []
    for i in range(int(stop_ns * 4) + 1):
        t = i * 0.25e-9
        current = -1e-3
        for centre, height in spikes:
            current += height * max(0.0, 1.0 - abs(t - centre * 1e-9) / 1e-9)
        rows.append([t, current])
    write_table(path, ["i(vvdd)"], rows)
    return measure.read_table(path)


def test_peak_current_known_answer(tmp_path):
    print("measure: an 11 mA spike on 1 mA inside the window, larger ones outside or returned")
    table = supply_table(tmp_path / "w.dat", [(40.0, -11e-3), (45.0, 20e-3), (80.0, -40e-3)])
    assert measure.peak_supply_ma(table, [30.0, 50.0]) == pytest.approx(12.0)


def test_peak_current_is_the_drawn_direction(tmp_path):
    table = supply_table(tmp_path / "w.dat", [(40.0, 5e-3)])
    assert measure.peak_supply_ma(table, [30.0, 50.0]) == pytest.approx(1.0)


@pytest.mark.parametrize("window", [None, [], [90.0, 120.0], [50.0, 30.0]])
def test_peak_current_needs_a_window_inside_the_run(tmp_path, window):
    table = supply_table(tmp_path / "w.dat", [(40.0, -11e-3)])
    with pytest.raises(measure.MeasureError):
        measure.peak_supply_ma(table, window)


def test_peak_current_needs_its_column(tmp_path):
    write_table(tmp_path / "w.dat", ["v(vddg)"], [[0.0, 0.0], [100e-9, 1.8]])
    table = measure.read_table(tmp_path / "w.dat")
    with pytest.raises(measure.MeasureError):
        measure.peak_supply_ma(table, [30.0, 50.0])


def combined_wake_job():
    """Both wake stimuli as the two cases of one table, the held start's columns suffixed _held."""
    job = json.loads((measure.CASES / "stimulus_wake.json").read_text())
    held = json.loads((measure.CASES / "stimulus_wakeheld.json").read_text())
    job["cases"] += [dict(case, suffix="_held") for case in held["cases"]]
    job["stop_ns"] = max(job["stop_ns"], held["stop_ns"])
    return job


def wake_table(path, spikes, rises, wrong=None, held_edge=False):
    """Ideal codes of each wake case in one table, i(vvdd) at -1 mA with a spike 2 ns after pd falls, and vddg
    rising from 0 V to 1.8 V over a ramp from pd falling: spikes and rises are one per case."""
    job = combined_wake_job()
    (path.parent / "stimulus_wake.json").write_text(json.dumps(job))
    columns = {}
    times = set()
    for index, case in enumerate(job["cases"]):
        events = [(c["start_ns"], c["e0_ns"] + 6 * job["period_ns"] + 1.2, c["count"] ^ (index == wrong))
                  for c in case["conversions"]]
        conversion_table(path, events, stop_ns=job["stop_ns"])
        columns[case["suffix"]] = measure.read_table(path)
        times |= set(columns[case["suffix"]]["time"])
        times |= {case["release_ns"] * 1e-9 + i * 0.25e-9 for i in range(40)}
    names, rows = [], []
    for case in job["cases"]:
        names += [n.replace(")", case["suffix"] + ")") for n in ["v(start)", "v(done)"]
                  + [f"v(code{b})" for b in range(5)] + ["i(vvdd)", "v(vddg)"]]
    for t in sorted(times):
        row = [t]
        for case, spike_a, rise_ns in zip(job["cases"], spikes, rises):
            table = columns[case["suffix"]]
            release = case["release_ns"] * 1e-9
            start = measure.value_at(table["time"], table["v(start)"], t)
            conversion = case["conversions"][0]
            if conversion.get("start_held") and not held_edge:
                start = 1.8 if conversion["start_ns"] * 1e-9 <= t < (conversion["e0_ns"] + 0.5) * 1e-9 else 0.0
            row.append(start)
            row += [measure.value_at(table["time"], table[n], t)
                    for n in ["v(done)"] + [f"v(code{b})" for b in range(5)]]
            row.append(-1e-3 + spike_a * max(0.0, 1.0 - abs(t - release - 2e-9) / 1e-9))
            row.append(1.8 * min(1.0, max(0.0, (t - release) / (rise_ns * 1e-9))))
        rows.append(row)
    write_table(path, names, rows)


def run_wake(tmp_path, monkeypatch):
    monkeypatch.setattr(measure, "CASES", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return measure.main(["wake"])


def test_wake_command_prints_both_cases(tmp_path, monkeypatch, capsys):
    print("measure: the wake command on ideal codes, spikes of 24 and 12 mA on 1 mA, rails settled in 4 and 6 ns")
    wake_table(tmp_path / "wake.dat", [-24e-3, -12e-3], [4.0, 6.0])
    assert run_wake(tmp_path, monkeypatch) == 0
    out = capsys.readouterr().out
    assert "code_errors = 0" in out
    assert "conversions = 2" in out
    assert "peak_vdd_ma = 25\n" in out
    assert "vddg_settle_ns = 5.94\n" in out
    assert "vddg_min_v = 1.8\n" in out


def test_wake_command_takes_the_worst_case_in_either_order(tmp_path, monkeypatch, capsys):
    wake_table(tmp_path / "wake.dat", [-12e-3, -24e-3], [6.0, 4.0])
    assert run_wake(tmp_path, monkeypatch) == 0
    out = capsys.readouterr().out
    assert "peak_vdd_ma = 25\n" in out
    assert "vddg_settle_ns = 5.94\n" in out


@pytest.mark.parametrize("wrong", [0, 1])
def test_wake_command_counts_a_wrong_code_in_either_case(tmp_path, monkeypatch, capsys, wrong):
    wake_table(tmp_path / "wake.dat", [-12e-3, -12e-3], [4.0, 4.0], wrong=wrong)
    assert run_wake(tmp_path, monkeypatch) == 0
    assert "code_errors = 1" in capsys.readouterr().out


def test_wake_command_fails_with_a_case_missing(tmp_path, monkeypatch):
    wake_table(tmp_path / "wake.dat", [-12e-3, -12e-3], [4.0, 4.0])
    table = measure.read_table(tmp_path / "wake.dat")
    names = [n for n in table if n != "time" and "_held" not in n]
    write_table(tmp_path / "wake.dat", names, [[t] + [table[n][i] for n in names] for i, t in enumerate(table["time"])])
    assert run_wake(tmp_path, monkeypatch) == 1


def test_wake_command_fails_when_the_held_start_is_low(tmp_path, monkeypatch):
    wake_table(tmp_path / "wake.dat", [-12e-3, -12e-3], [4.0, 4.0], held_edge=True)
    assert run_wake(tmp_path, monkeypatch) == 1


def test_wake_command_fails_without_supply_current(tmp_path, monkeypatch):
    job = json.loads((measure.CASES / "stimulus_wake.json").read_text())
    events = [(c["start_ns"], c["e0_ns"] + 6 * job["period_ns"] + 1.2, c["count"]) for c in job["cases"][0]["conversions"]]
    conversion_table(tmp_path / "wake.dat", events, stop_ns=job["stop_ns"])
    assert run_wake(tmp_path, monkeypatch) == 1


def power_table(path, wrong=None):
    """Ideal codes of the power stimulus with steady supply currents, 25 uA of them in the sequencer."""
    job = json.loads((measure.CASES / "stimulus_power.json").read_text())
    events = [(c["start_ns"], c["e0_ns"] + 6 * job["period_ns"] + 1.2, c["count"]) for c in job["conversions"]]
    if wrong is not None:
        start, done, count = events[wrong]
        events[wrong] = (start, done, count ^ 2)
    conversion_table(path, events, stop_ns=job["stop_ns"])
    table = measure.read_table(path)
    names = [name for name in table if name != "time"]
    rows = [[t] + [table[name][i] for name in names] + [-200e-6, -2e-6, -25e-6, 1.79]
            for i, t in enumerate(table["time"])]
    write_table(path, names + POWER_COLUMNS, rows)


def test_power_command_prints_codes_and_power(tmp_path, monkeypatch, capsys):
    print("measure: the power command on ideal codes, 200 uA and 2 uA from 1.8 V")
    power_table(tmp_path / "power.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VAON", "1.8")
    assert measure.main(["power"]) == 0
    out = capsys.readouterr().out
    assert "code_errors = 0" in out
    assert "conversions = 11" in out
    assert "active_uw = 363.6" in out
    assert "sequencer_uw = 45\n" in out
    assert "energy_pj = 18.18\n" in out
    assert "vddg_min_v = 1.79" in out


def test_power_command_counts_a_wrong_code(tmp_path, monkeypatch, capsys):
    power_table(tmp_path / "power.dat", wrong=9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VAON", "1.8")
    assert measure.main(["power"]) == 0
    assert "code_errors = 1" in capsys.readouterr().out


def test_power_command_fails_without_supply_columns(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VAON", "1.8")
    assert run_on_stimulus("power", tmp_path, monkeypatch) == 1
    assert "no column" in capsys.readouterr().err


def held_table(path, done_ns):
    """start high from 5 ns to 40 ns, done and code 9 from done_ns, vddg steady."""
    rows = []
    for t_ns in sorted({0.0, 4.99, 5.0, 40.0, 40.01, done_ns - 0.01, done_ns, 120.0}):
        start = VDD if 5.0 <= t_ns < 40.0 else 0.0
        done = VDD if t_ns >= done_ns else 0.0
        code = 9 if t_ns >= done_ns else 0
        rows.append([t_ns * 1e-9, start, done] + [VDD * ((code >> b) & 1) for b in range(5)] + [1.8])
    write_table(path, ["v(start)", "v(done)"] + [f"v(code{b})" for b in range(5)] + ["v(vddg)"], rows)
    return measure.read_table(path)


@pytest.mark.parametrize("done_ns, code", [(60.0, 9), (62.0, 9), (66.0, None)])
def test_held_start_may_begin_one_period_late(tmp_path, done_ns, code):
    print("measure: a held start's done counts up to 8 periods after E0, a done after that does not")
    table = held_table(tmp_path / "h.dat", done_ns)
    job = {"period_ns": PERIOD_NS, "conversions": [{"e0_ns": 12.0, "count": 9, "start_held": True}]}
    result = measure.conversions(table, job, VDD)[0]
    assert result["code"] == code
    assert result["latency_ns"] is None


@pytest.mark.parametrize("done_ns, code", [(53.0, 9), (56.0, None)])
def test_edge_start_keeps_seven_periods(tmp_path, done_ns, code):
    table = held_table(tmp_path / "h.dat", done_ns)
    job = {"period_ns": PERIOD_NS, "conversions": [{"e0_ns": 10.0, "count": 9}]}
    assert measure.conversions(table, job, VDD)[0]["code"] == code


def test_wakeheld_command_reads_its_own_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert measure.main(["wakeheld"]) == 1
    assert "wakeheld.dat" in capsys.readouterr().err


def edge_table(path, pd_fall_ns, clock_fall_ns):
    """pd falling at pd_fall_ns and the clock high until clock_fall_ns, each with a 20 ps edge."""
    times = sorted({0.0, 40e-9} | {(t + d) * 1e-9 for t in (pd_fall_ns, clock_fall_ns) for d in (-0.01, 0.01)})
    rows = []
    for t in times:
        pd = VDD * min(1.0, max(0.0, (pd_fall_ns * 1e-9 + 0.01e-9 - t) / 0.02e-9))
        clock = VDD * min(1.0, max(0.0, (clock_fall_ns * 1e-9 + 0.01e-9 - t) / 0.02e-9))
        rows.append([t, pd, clock])
    write_table(path, ["v(pd)", "v(clk)"], rows)
    return measure.read_table(path)


def test_pd_lead_known_answer(tmp_path):
    print("measure: pd falling at 20 ns and the clock at 20.63 ns read as a 0.63 ns lead")
    table = edge_table(tmp_path / "t.dat", 20.0, 20.63)
    case = {"release_ns": 19.98, "pd_lead_ns": 0.625}
    assert measure.pd_lead_ns(table, case, "", VDD) == pytest.approx(0.63, abs=1e-6)


@pytest.mark.parametrize("clock_fall_ns", [20.6, 20.65, 30.0])
def test_pd_lead_away_from_its_case_fails(tmp_path, clock_fall_ns):
    table = edge_table(tmp_path / "t.dat", 20.0, clock_fall_ns)
    with pytest.raises(measure.MeasureError):
        measure.pd_lead_ns(table, {"release_ns": 19.98, "pd_lead_ns": 0.625}, "", VDD)


def test_pd_lead_needs_a_clock_edge_after_pd(tmp_path):
    table = edge_table(tmp_path / "t.dat", 20.0, 19.0)
    with pytest.raises(measure.MeasureError):
        measure.pd_lead_ns(table, {"release_ns": 19.98, "pd_lead_ns": 0.625}, "", VDD)
