"""Tests of the parallel-device merge for extracted netlists."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import merge_parallel  # noqa: E402

FINGER = "X{n} vddg hgate vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15"


def test_identical_fingers_become_one_instance():
    print("merge: three identical fingers, one of another width, a capacitor")
    lines = [".subckt top vdd vddg hgate", FINGER.format(n=0), FINGER.format(n=1),
             "X2 vddg hgate vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=1.65 pd=10.33 as=1.65 ps=10.33 w=5 l=0.15",
             FINGER.format(n=3), "C0 vddg vss 1.5f", ".ends"]
    merged, devices, instances = merge_parallel.merge(lines)
    assert (devices, instances) == (4, 2)
    assert merged[1].endswith("w=10 l=0.15 m=3")
    assert "m=" not in merged[2]
    assert "C0 vddg vss 1.5f" in merged


@pytest.mark.parametrize("other", ["X1 vddg hgate vdd vss sky130_fd_pr__pfet_01v8_hvt ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15",
                                   "X1 vddg hgate vdd vdd sky130_fd_pr__pfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15",
                                   "X1 vddg hgate vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.9 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15"])
def test_devices_that_differ_stay_apart(other):
    merged, devices, instances = merge_parallel.merge([FINGER.format(n=0), other])
    assert (devices, instances) == (2, 2)
    assert not any("m=" in line for line in merged)


def test_a_multiplied_device_is_refused():
    with pytest.raises(ValueError):
        merge_parallel.merge([FINGER.format(n=0) + " m=2"])


def test_command_fails_on_a_netlist_without_devices(tmp_path, capsys):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt top a b\nC0 a b 1f\n.ends\n")
    assert merge_parallel.main([str(source), str(tmp_path / "out.spice")]) == 1
    assert "no MOSFET" in capsys.readouterr().err


def test_command_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "top.spice"
    source.write_text("\n".join([".subckt top vdd vddg hgate", FINGER.format(n=0), FINGER.format(n=1), ".ends"]) + "\n")
    assert merge_parallel.main([str(source), str(tmp_path / "out.spice")]) == 0
    text = (tmp_path / "out.spice").read_text()
    assert text.startswith("* Written by benches/merge_parallel.py")
    assert text.count("sky130_fd_pr__pfet_01v8_hvt") == 1 and "m=2" in text
