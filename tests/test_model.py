"""Known-answer tests of the floating-node model and its bench's parsers."""

import math
import random
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import model_bench  # noqa: E402
import pavic_model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FEMTO = 1e-15


def simple_parameters(**changes):
    """Units of 5 fF, no wiring, 20 fF of gate with 1 fF gate-drain and a gain of 10."""
    values = dict(v_plate=1.8, temp_c=27.0, c_unit=5 * FEMTO, c_plate={}, c_fixed=0.0,
                  c_x1_wire=0.0, c_x2_wire=0.0, c_mid_fg=0.0, c_mid_ob=0.0, c_mid_ground=0.0,
                  c_mid_device=0.0, c_gate=20 * FEMTO, c_gate_drain=1 * FEMTO, gain=10.0)
    values.update(changes)
    return pavic_model.Parameters(**values)


# Step

def test_one_unit_over_known_total():
    print("model: 5 fF and 1.8 V over 300 fF")
    assert pavic_model.floating_node_step(5 * FEMTO, 1.8, 300 * FEMTO) == pytest.approx(30e-3)


def test_total_and_step_by_hand():
    print("model: 47 units, the offset pair, inv1 with its Miller term")
    model = pavic_model.Model(simple_parameters())
    # 47 * 5 + 5 * 5 / 10 + (20 - 1) + (1 + 10) * 1 = 267.5 fF
    assert model.c_miller == pytest.approx(11 * FEMTO)
    assert model.c_total == pytest.approx(267.5 * FEMTO)
    assert model.step() == pytest.approx(5 * 1.8 / 267.5, rel=1e-9)


def test_x2_pulls_fg_along():
    print("model: 0.2 fF to x2 swinging 1.7 V adds its charge")
    model = pavic_model.Model(simple_parameters(c_x2_wire=0.2 * FEMTO, x2_swing=1.7))
    total = 267.7 * FEMTO
    assert model.step() == pytest.approx((5 * 1.8 + 0.2 * 1.7) * FEMTO / total, rel=1e-9)
    assert model.step() > model.step_without_kick


def test_offset_below_half_with_mid_parasitic():
    print("model: offset pair with and without 1 fF on its middle node")
    assert pavic_model.Model(simple_parameters()).offset_steps == pytest.approx(0.5)
    lowered = pavic_model.Model(simple_parameters(c_mid_ground=1 * FEMTO)).offset_steps
    assert lowered == pytest.approx(25 / 11 / 5)
    assert lowered < 0.5


def test_comparison_fails_for_doubled_total_or_swapped_sign():
    print("model: a factor of 2 in C_TOT and a swapped sign must miss the 10% row")
    model = pavic_model.Model(simple_parameters())
    transistor = model.step() * 1.02
    assert abs(pavic_model.step_error_pct(model.step(), transistor)) < 10
    doubled = pavic_model.floating_node_step(model.c_row(), 1.8, 2 * model.c_total)
    assert abs(pavic_model.step_error_pct(doubled, transistor)) > 10
    assert abs(pavic_model.step_error_pct(-model.step(), transistor)) > 10
    with pytest.raises(ValueError):
        pavic_model.step_error_pct(model.step(), -transistor)


def test_mim_sigma_of_the_unit():
    print("model: 0.47 %um over a 1.65 um grown side")
    assert pavic_model.mim_sigma(1.5, 1.5, 0.0047, 0.15) == pytest.approx(0.0047 / 1.65)


def test_ktc():
    print("model: kT/C of 300 fF at 27 C")
    assert pavic_model.ktc_noise(27.0, 300 * FEMTO) == pytest.approx(117.5e-6, rel=1e-3)


def test_trip_mismatch_of_two_equal_devices():
    print("model: two devices of equal gm and 10 mV each")
    assert pavic_model.trip_mismatch([(1e-4, 0.01), (1e-4, 0.01)]) == pytest.approx(0.01 / math.sqrt(2))
    assert pavic_model.trip_mismatch([(3e-4, 0.01), (1e-4, 0.0)]) == pytest.approx(0.0075)


# Error probability

def test_gaussian_beyond_half_a_step():
    print("model: sigma of 0.25 step against half a step")
    assert pavic_model.error_probability(0.25, 0.5) == pytest.approx(0.0455003, rel=1e-5)
    assert pavic_model.error_probability(0.1, 0.5, mean=0.3) == pytest.approx(
        0.5 * math.erfc(2 / math.sqrt(2)), rel=1e-3)
    assert pavic_model.error_probability(0.0, 0.5, mean=0.6) == 1.0


def ideal_model(mean_steps):
    model = pavic_model.Model(simple_parameters())
    model.p.cmp_mean = mean_steps * model.step_without_kick
    return model


@pytest.mark.parametrize("mean, shift", [(0.0, 0), (0.4, 0), (-0.4, 0), (0.6, -1), (-0.6, 1)])
def test_sar_codes_with_comparator_error(mean, shift):
    print(f"model: every count with a comparator error of {mean} step")
    model = ideal_model(mean)
    generator = random.Random(1)
    chip = pavic_model.draw_chip(model, generator)
    for count in range(17):
        code = pavic_model.convert(model, chip, list(range(count)), generator)
        expected = count if count == 0 and shift < 0 else count + shift
        assert code == expected


def test_error_rate_for_a_comparator_error_beyond_half_a_step():
    print("model: +0.6 step of error fails every nonzero count, 1 - (3/4)^16 of random pairs")
    errors, pairs = pavic_model.code_errors(ideal_model(0.6), 20, 100, seed=3)
    assert errors / pairs == pytest.approx(1 - 0.75 ** 16, abs=0.01)
    errors, _ = pavic_model.code_errors(ideal_model(0.3), 20, 100, seed=3)
    assert errors == 0


# Bench parsers

def test_core_netlist_is_read():
    print("model bench: fg's wiring and the named nets of a small core")
    capacitors, mosfets, mims = model_bench.parse_core((CASES / "model_core.spice").read_text())
    nets = model_bench.find_nets(mosfets, mims)
    assert nets == {"mid": "xdac_mid", "x2": "x1_x2", "switch_n": "x1_rsti", "switch_p": "x1_rstb"}
    wiring = model_bench.fg_wiring(capacitors, nets)
    assert wiring["plates"] == pytest.approx({"bp0": 3e-16, "cb0": 2e-16, "ob": 5e-17})
    assert wiring["fixed"] == pytest.approx(12e-15)
    assert wiring["x1"] == pytest.approx(1e-15)
    assert wiring["x2"] == pytest.approx(2.5e-16)
    assert wiring["mid_fg"] == pytest.approx(6e-16)
    assert wiring["mid_ob"] == pytest.approx(1.5e-16)
    assert wiring["mid_ground"] == pytest.approx(1.2e-15)
    stage, devices = model_bench.stage_netlist(capacitors, mosfets, nets)
    assert len(devices) == 9
    assert "X2 x1 tgn fg vss" in stage and "X8 mid rstm vss vss" in stage


def test_core_without_subckt_fails():
    print("model bench: a netlist without the core must fail")
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_core("* empty\n.subckt other a b\n.ends\n")


def test_block_output_is_read():
    print("model bench: the block run's figures and transconductances")
    text = (CASES / "model_block.log").read_text()
    found = model_bench.parse_block(text)
    assert found["trip"] == pytest.approx(0.889104)
    assert found["gm"] / found["gds"] == pytest.approx(11.2536, rel=1e-4)
    devices = [{"name": "X0"}, {"name": "X1"}]
    assert model_bench.parse_gm(text, devices) == pytest.approx({"X0": 2.989058e-4, "X1": 2.547233e-4})


@pytest.mark.parametrize("damage", ["missing", "garbled", "error", "no_trip"])
def test_damaged_block_output_fails(damage):
    print(f"model bench: a block run output that is {damage} must fail")
    text = (CASES / "model_block.log").read_text()
    if damage == "missing":
        text = text.replace("c_gate_drain = 1.243621e-15\n", "")
    elif damage == "garbled":
        text = text.replace("gds = 1.919091e-04", "gds = 1.9190x1e-04")
    elif damage == "error":
        text += "Error: no such vector gds\n"
    else:
        text = text.replace("block: trip 0.889104\n", "")
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_block(text)


def test_trial_output_is_read_and_checked():
    print("model bench: the trial readings for 7 and 8 rows")
    line = "trial: rows {} trip 0.889022 opened 0.887597 bit4 0.618623 fg {} rail 1.79988\n"
    runs = model_bench.parse_trial(line.format(7, 0.869768) + line.format(8, 0.900886))
    assert runs[8]["fg"] - runs[7]["fg"] == pytest.approx(31.118e-3)
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_trial(line.format(7, 0.869768))
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_trial(line.format(7, 0.869768) + line.format(8, "nan"))


def test_transfer_table(tmp_path):
    print("model bench: the transfer sweep, its crossing and a garbled line")
    path = tmp_path / "stage_dc.txt"
    lines = [f"{v} {v} {v} {1.0 - 2 * (v - 0.5)} {v} {0.5 - 20 * (v - 0.5)}" for v in
             [0.4 + 0.01 * i for i in range(21)]]
    path.write_text("\n".join(lines) + "\n")
    rows = model_bench.parse_transfer(path)
    assert model_bench.interpolate(rows, 0.505, 0) == pytest.approx(0.99)
    # x1 = 1 - 2 (v - 0.5) meets x2 = 0.5 - 20 (v - 0.5) at v = 0.5 - 0.5 / 18
    assert model_bench.threshold(rows) == pytest.approx(0.5 - 0.5 / 18)
    path.write_text("\n".join(lines[:5] + ["0.45 0.45 0.45 nope 0.45 0.5"] + lines[5:]) + "\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_transfer(path)
