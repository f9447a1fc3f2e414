"""Known-answer tests of the flow bench's figures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import flow_figures  # noqa: E402


def session_log(slow=(-0.2, 0.3), fast=(0.4, 0.1), outputs=None, antenna="0", power="470.5"):
    outputs = outputs or {"ctl[0]": 1.5, "row_en": 1.75, "wbit": 1.4}
    lines = ["[INFO ORD-0030] Using 1 thread(s)."]
    lines.append(f"figure: slow corner, setup slack {slow[0]:.4f} ns, hold slack {slow[1]:.4f} ns")
    lines.append(f"figure: fast corner, setup slack {fast[0]:.4f} ns, hold slack {fast[1]:.4f} ns")
    lines += [f"figure: clock to output {port} {delay:.4f} ns" for port, delay in outputs.items()]
    lines.append(f"figure: antenna_violations {antenna}")
    lines.append(f"figure: power_uw {power}")
    return "\n".join(lines) + "\n"


def test_worst_slack_is_taken_from_either_corner():
    first = flow_figures.session_figures(session_log(slow=(-0.2, 0.3), fast=(0.4, 0.1)))
    second = flow_figures.session_figures(session_log(slow=(0.4, 0.1), fast=(-0.2, 0.3)))
    for figures in (first, second):
        assert figures["setup_slack_ns"] == pytest.approx(-0.2)
        assert figures["hold_slack_ns"] == pytest.approx(0.1)


def test_latest_output_is_taken_in_either_order():
    for outputs in ({"rst": 1.2, "row_en": 2.4}, {"row_en": 2.4, "rst": 1.2}):
        figures = flow_figures.session_figures(session_log(outputs=outputs))
        assert figures["clock_to_output_ns"] == pytest.approx(2.4)


def test_antenna_count_and_power_are_read():
    figures = flow_figures.session_figures(session_log(antenna="3", power="470.5"))
    assert figures["antenna_violations"] == 3
    assert figures["power_uw"] == pytest.approx(470.5)


@pytest.mark.parametrize("text", [
    "",
    session_log().replace("figure: fast corner", "figure: fast_corner"),
    session_log().replace("figure: power_uw 470.5\n", ""),
    session_log().replace("antenna_violations 0", "antenna_violations 1.5"),
    session_log().replace("power_uw 470.5", "power_uw nan"),
    "\n".join(line for line in session_log().splitlines() if "clock to output" not in line),
])
def test_missing_or_garbled_session_log_fails(text):
    with pytest.raises(flow_figures.FigureError):
        flow_figures.session_figures(text)


def test_route_violations_agree_with_the_report():
    log = "[INFO DRT-0199]   Number of violations = 7.\n[INFO DRT-0199]   Number of violations = 2.\n"
    report = "violation type: Short\n  srcs: a b\nviolation type: Metal Spacing\n  srcs: c d\n"
    assert flow_figures.route_violations(log, report) == 2
    assert flow_figures.route_violations("Number of violations = 0.\n", "") == 0


@pytest.mark.parametrize("log, report", [
    ("", ""),
    ("Number of violations = 1.\n", ""),
    ("Number of violations = 0.\n", "violation type: Short\n"),
])
def test_missing_or_disagreeing_route_counts_fail(log, report):
    with pytest.raises(flow_figures.FigureError):
        flow_figures.route_violations(log, report)


def test_command_prints_the_bench_figures(tmp_path, capsys):
    (tmp_path / "figures.log").write_text(session_log(antenna="1"))
    (tmp_path / "route.log").write_text("Number of violations = 2.\n")
    (tmp_path / "route.rpt").write_text("violation type: Short\nviolation type: Short\n")
    status = flow_figures.main([str(tmp_path / name) for name in ("figures.log", "route.log", "route.rpt")])
    printed = capsys.readouterr().out
    assert status == 0
    assert "violations = 3" in printed
    assert "setup_slack_ns = -0.2000" in printed
    assert "clock_to_output_ns = 1.7500" in printed


def test_command_fails_on_a_missing_file(tmp_path):
    assert flow_figures.main([str(tmp_path / name) for name in ("figures.log", "route.log", "route.rpt")]) == 1
