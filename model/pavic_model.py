"""PAVIC floating-node model"""

import math
import random
from dataclasses import dataclass, field

BOLTZMANN = 1.380649e-23
ROWS = 16
CONTROL_UNITS = {"cb0": 1, "cb1": 2, "cb2": 4, "cb3": 8, "cb4": 16}
BITS = 5


def series(first, second):
    return first * second / (first + second)


def floating_node_step(c_unit, v_plate, c_total, c_kick=0.0, v_kick=0.0):
    """Vstep = (C_unit * V_plate + C_kick * V_kick) / C_TOT."""
    return (c_unit * v_plate + c_kick * v_kick) / c_total


def miller(gain, c_gate_drain):
    return (1.0 + gain) * c_gate_drain


def mim_sigma(width_um, length_um, coefficient, grown_um):
    """Relative sigma of one MIM unit, coefficient in um, each side grown by grown_um."""
    return coefficient / math.sqrt((width_um + grown_um) * (length_um + grown_um))


def ktc_noise(temp_c, c_total):
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) / c_total)


def trip_mismatch(devices):
    """Sigma of an inverter's trip point from (gm, sigma_vt) of each of its devices.

    The trip moves by gm_i / sum(gm) for each volt of threshold shift in device i.
    """
    total = sum(gm for gm, _ in devices)
    return math.sqrt(sum((gm * sigma) ** 2 for gm, sigma in devices)) / total


def error_probability(sigma, margin, mean=0.0):
    """Probability that a Gaussian error of this mean and sigma lies beyond +-margin."""
    if sigma <= 0:
        return float(abs(mean) > margin)
    scale = sigma * math.sqrt(2.0)
    return 0.5 * math.erfc((margin - mean) / scale) + 0.5 * math.erfc((margin + mean) / scale)


def step_error_pct(model_step, transistor_step):
    """Signed error of the model's step against the transistors', in percent."""
    if transistor_step <= 0:
        raise ValueError(f"transistor step {transistor_step} V is not positive")
    return 100.0 * (model_step - transistor_step) / transistor_step


@dataclass
class Parameters:
    """Small-signal parameters at one corner, in volts, farads and siemens.

    c_unit comes from the one-unit run, c_plate, c_fixed, c_x1_wire, c_x2_wire and the
    mid-node wiring from the extracted core, c_gate, c_gate_drain, gain, gain2, c_mid_device
    and x2_swing from the block run of the input stage at its trip point, and noise from
    .noise of inv1 and inv2 at their trip point, which is an estimate because ngspice has no
    periodic noise analysis. cmp_mean is the nominal error after reset (the reset switch's
    jump of fg in the core's trial run, and the fg level where x1 meets x2 in the block run),
    and cmp_sigma its spread from the device sizes and the kit's threshold mismatch.
    unit_sigma is the kit's MIM mismatch on the grown side found by the unit runs.
    """

    v_plate: float
    temp_c: float
    c_unit: float
    c_plate: dict
    c_fixed: float
    c_x1_wire: float
    c_x2_wire: float
    c_mid_fg: float
    c_mid_ob: float
    c_mid_ground: float
    c_mid_device: float
    c_gate: float
    c_gate_drain: float
    gain: float
    gain2: float = 0.0
    x2_swing: float = 0.0
    noise: float = 0.0
    cmp_mean: float = 0.0
    cmp_sigma: float = 0.0
    unit_sigma: float = 0.0
    step_row: str = "bp7"
    notes: dict = field(default_factory=dict)


class Model:
    def __init__(self, parameters):
        self.p = parameters

    # Offset pair, fg over mid over ob
    def _offset_nodes(self):
        p = self.p
        fg_side = p.c_unit + p.c_mid_fg
        ob_side = p.c_unit + p.c_mid_ob
        ground = p.c_mid_ground + p.c_mid_device
        return fg_side, ob_side, ground

    @property
    def c_offset_path(self):
        fg_side, ob_side, ground = self._offset_nodes()
        return series(fg_side, ob_side + ground)

    @property
    def c_offset(self):
        """Charge coupling from the offset plate to fg, through the pair and directly."""
        fg_side, ob_side, ground = self._offset_nodes()
        return fg_side * ob_side / (fg_side + ob_side + ground) + self.p.c_plate.get("ob", 0.0)

    @property
    def c_miller(self):
        return miller(self.p.gain, self.p.c_gate_drain + self.p.c_x1_wire)

    def plate_units(self, plate):
        if plate.startswith("bp"):
            return 1
        return CONTROL_UNITS.get(plate, 0)

    @property
    def c_plates(self):
        units = ROWS + sum(CONTROL_UNITS.values())
        return units * self.p.c_unit + sum(self.p.c_plate.values())

    @property
    def c_total(self):
        """The 47 plate units with their wiring, the offset pair, fg's fixed wiring, x2's
        wiring, and inv1 and the reset switch with the Miller term in place of gate-drain."""
        p = self.p
        return (self.c_plates + self.c_offset_path + p.c_fixed + p.c_x2_wire
                + p.c_gate - p.c_gate_drain + self.c_miller)

    def c_row(self, plate=None):
        plate = plate or self.p.step_row
        return self.p.c_unit + self.p.c_plate.get(plate, 0.0)

    def step(self, x2_swing=None):
        """Step of fg for one row plate, with x2's swing across the trip pulling fg along."""
        swing = self.p.x2_swing if x2_swing is None else x2_swing
        return floating_node_step(self.c_row(), self.p.v_plate, self.c_total, self.p.c_x2_wire, swing)

    @property
    def step_without_kick(self):
        return floating_node_step(self.c_row(), self.p.v_plate, self.c_total)

    @property
    def offset_steps(self):
        return self.c_offset / self.c_row()

    @property
    def ktc(self):
        return ktc_noise(self.p.temp_c, self.c_total)


@dataclass
class Chip:
    rows: list
    controls: list
    offset: float
    c_total: float
    cmp_error: float


def draw_chip(model, generator):
    """One chip: every MIM unit drawn on its own, and the comparator's error after reset."""
    p = model.p

    def unit():
        return p.c_unit * (1.0 + p.unit_sigma * generator.gauss(0.0, 1.0))

    rows = [unit() + p.c_plate.get(f"bp{i}", 0.0) for i in range(ROWS)]
    controls = []
    for bit in range(BITS):
        plate = f"cb{bit}"
        controls.append(sum(unit() for _ in range(CONTROL_UNITS[plate])) + p.c_plate.get(plate, 0.0))

    fg_side = unit() + p.c_mid_fg
    ob_side = unit() + p.c_mid_ob
    ground = p.c_mid_ground + p.c_mid_device
    offset = fg_side * ob_side / (fg_side + ob_side + ground) + p.c_plate.get("ob", 0.0)
    offset_path = series(fg_side, ob_side + ground)

    c_total = (sum(rows) + sum(controls) + sum(v for k, v in p.c_plate.items() if not k.startswith(("bp", "cb")))
               + offset_path + p.c_fixed + p.c_x2_wire + p.c_gate - p.c_gate_drain + model.c_miller)
    cmp_error = p.cmp_mean + p.cmp_sigma * generator.gauss(0.0, 1.0)
    return Chip(rows, controls, offset, c_total, cmp_error)


def convert(model, chip, count_rows, generator):
    """Five-step SAR on one chip: fg - Vm = (rows + offset - trial plates) * V / C_TOT.

    The comparator's output is 1 when fg exceeds the trip by more than the chip's error,
    after kT/C of this reset and the comparator noise of each trial.
    """
    p = model.p
    rows_charge = sum(chip.rows[i] for i in count_rows) + chip.offset
    reset_noise = model.ktc * generator.gauss(0.0, 1.0)
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        control = sum(chip.controls[b] for b in range(BITS) if trial >> b & 1)
        fg = (rows_charge - control) * p.v_plate / chip.c_total + reset_noise
        if fg + p.noise * generator.gauss(0.0, 1.0) > chip.cmp_error:
            code = trial
    return code


def code_errors(model, chips, pairs_per_chip, seed):
    """Conversions whose code differs from the count, over seeded random activation and
    weight pairs, with the units and the comparator's error drawn once per chip."""
    generator = random.Random(seed)
    errors = 0
    for _ in range(chips):
        chip = draw_chip(model, generator)
        for _ in range(pairs_per_chip):
            activation = generator.getrandbits(ROWS)
            weight = generator.getrandbits(ROWS)
            active = [i for i in range(ROWS) if (activation & weight) >> i & 1]
            if convert(model, chip, active, generator) != len(active):
                errors += 1
    return errors, chips * pairs_per_chip
