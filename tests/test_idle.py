"""Known-answer tests of the idle bench's figures."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

VDD = 1.8
VAON = 1.8
NAMES = ["i(vvdd)", "i(vvaon)", "v(vddg)", "v(done)", "v(xcolumn.rst)"]


def idle_table(path, wake_ma=2.0, idle_ua=200.0, vaon_ua=4.0, rail=VDD, done=0.0):
    """Wake current of wake_ma from 10 to 20 ns, then the idle current to 121 ns; ngspice signs a drawn current negative."""
    rows = []
    for t_ns in (0.0, 9.9999, 10.0, 20.0, 20.0001, 60.0, 121.0):
        i_vdd = wake_ma * 1e-3 if 10.0 <= t_ns <= 20.0 else idle_ua * 1e-6 if t_ns > 20.0 else 0.0
        i_vaon = vaon_ua * 1e-6 if t_ns > 20.0 else 0.0
        rows.append([t_ns * 1e-9, -i_vdd, -i_vaon, rail if t_ns > 20.0 else 0.0, done, VDD])
    lines = [" ".join(["time"] + NAMES)] + [" ".join(f"{v:.9e}" for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return measure.read_table(path)


JOB = {"window_ns": [40.0, 120.0], "marks_ns": {"pd_release": 5.0}}


def test_idle_known_answer(tmp_path):
    print("measure: 200 uA idle after a 2 mA, 10 ns wake-up")
    figures = measure.idle_figures(idle_table(tmp_path / "t.dat"), JOB, VDD, VAON)
    assert figures["vdd_ua"] == pytest.approx(200.0, rel=1e-6)
    assert figures["vaon_ua"] == pytest.approx(4.0, rel=1e-6)
    assert figures["power_uw"] == pytest.approx(1.8 * 204.0, rel=1e-6)

    # 36 pJ of wake current, and the idle power over the 35 ns before the window is taken off
    drawn = 1.8 * 2e-3 * 10e-9 + 1.8 * 204e-6 * 20e-9
    wake = drawn - 1.8 * 204e-6 * 35e-9
    assert figures["wake_energy_pj"] == pytest.approx(wake * 1e12, rel=1e-3)
    assert figures["break_even_ns"] == pytest.approx(wake / (1.8 * 204e-6) * 1e9, rel=1e-3)


@pytest.mark.parametrize("wake_ma", [1.0, 4.0])
def test_break_even_follows_the_wake_energy(tmp_path, wake_ma):
    low = measure.idle_figures(idle_table(tmp_path / "a.dat", wake_ma=wake_ma), JOB, VDD, VAON)
    high = measure.idle_figures(idle_table(tmp_path / "b.dat", wake_ma=2 * wake_ma), JOB, VDD, VAON)
    assert high["break_even_ns"] > 1.9 * low["break_even_ns"]


@pytest.mark.parametrize("change", [{"rail": 1.7}, {"done": VAON}])
def test_idle_refuses_an_unsettled_or_busy_column(tmp_path, change):
    with pytest.raises(measure.MeasureError):
        measure.idle_figures(idle_table(tmp_path / "t.dat", **change), JOB, VDD, VAON)


def test_idle_needs_pd_to_fall_before_the_window(tmp_path):
    job = {"window_ns": [40.0, 120.0], "marks_ns": {"pd_release": 50.0}}
    with pytest.raises(measure.MeasureError):
        measure.idle_figures(idle_table(tmp_path / "t.dat"), job, VDD, VAON)


def test_idle_command_fails_without_supply_current(tmp_path, monkeypatch, capsys):
    table = tmp_path / "idle.dat"
    idle_table(table)
    text = table.read_text().splitlines()
    kept = [" ".join(f for i, f in enumerate(line.split()) if i != 1) for line in text]
    table.write_text("\n".join(kept) + "\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VAON", "1.8")
    assert measure.main(["idle", "--table", str(table)]) == 1
    assert "no column i(vvdd)" in capsys.readouterr().err
