#!/usr/bin/env python3
"""PAVIC model bench"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pavic_model  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
SUPPLIES = ("vddg", "vss")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
BLOCK_FIGURES = ("c_unit", "c_wide", "c_gate", "gm", "gain_open", "gain_chain",
                 "c_gate_drain", "gds", "c_mid_device", "noise_out")
TRIAL_ROWS = (7, 8)
CHIPS = 1000
PAIRS_PER_CHIP = 100
SEED = 1


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"model: {message}", flush=True)


# Extracted netlist

def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE value: {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_subckt(text, name):
    """Cards of one subcircuit, continuation lines joined."""
    cards = []
    inside = False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            cards.append(line)
            continue
        if inside:
            cards.append(line)
            if words[0].lower() == ".ends":
                return cards
    raise BenchError(f"no complete subckt {name} in the netlist")


def parse_core(text):
    """Capacitors, MOSFETs and MIM units of the extracted core."""
    cards = read_subckt(text, "pavic_core")
    capacitors, mosfets, mims = [], [], []
    for card in cards[1:-1]:
        words = card.split()
        kind = words[0][0].upper()
        if kind == "C":
            capacitors.append((words[1], words[2], spice_value(words[3])))
        elif kind == "X":
            model = next((w for w in words[1:] if w.startswith("sky130_fd_pr__")), None)
            if model is None:
                continue
            pins = words[1:words.index(model)]
            params = dict(w.split("=", 1) for w in words[words.index(model) + 1:] if "=" in w)
            if "cap_mim" in model:
                mims.append((words[0], pins[0], pins[1]))
            elif "fet" in model:
                if len(pins) != 4:
                    raise BenchError(f"MOSFET card without four pins: {card}")
                mosfets.append({"name": words[0], "pins": pins, "model": model,
                                "w": spice_value(params["w"]), "l": spice_value(params["l"]), "card": card})
    if not capacitors or not mosfets or not mims:
        raise BenchError("the extracted core lacks capacitors, MOSFETs or MIM units")
    return capacitors, mosfets, mims


def find_nets(mosfets, mims):
    """Name the offset pair's middle node, x2 and the reset switch gates."""
    below_fg = {bottom for _, top, bottom in mims if top == "fg"}
    mids = [top for _, top, bottom in mims if bottom == "ob" and top in below_fg]
    if len(mids) != 1:
        raise BenchError(f"offset pair not found between fg and ob: {mids}")
    x2 = {sorted(set(m["pins"][0:3:2]) - set(SUPPLIES))[0] for m in mosfets
          if m["pins"][1] == "x1" and set(m["pins"][0:3:2]) & set(SUPPLIES)}
    if len(x2) != 1:
        raise BenchError(f"inv2's output not found: {x2}")
    switch = [m for m in mosfets if set(m["pins"][0:3:2]) == {"fg", "x1"}]
    gates = {("p" if "pfet" in m["model"] else "n"): m["pins"][1] for m in switch}
    if set(gates) != {"n", "p"}:
        raise BenchError("the reset switch is not one NMOS and one PMOS between fg and x1")
    return {"mid": mids[0], "x2": x2.pop(), "switch_n": gates["n"], "switch_p": gates["p"]}


def fg_wiring(capacitors, nets):
    """Wiring capacitance of fg, sorted by where its other end goes."""
    wiring = {"plates": {}, "fixed": 0.0, "x1": 0.0, "x2": 0.0, "mid_fg": 0.0}
    for first, second, value in capacitors:
        if "fg" not in (first, second) or first == second:
            continue
        other = second if first == "fg" else first
        if re.fullmatch(r"bp\d+|cb\d|ob", other):
            wiring["plates"][other] = wiring["plates"].get(other, 0.0) + value
        elif other == "x1":
            wiring["x1"] += value
        elif other == nets["x2"]:
            wiring["x2"] += value
        elif other == nets["mid"]:
            wiring["mid_fg"] += value
        else:
            wiring["fixed"] += value
    mid_ob = sum(v for a, b, v in capacitors if {a, b} == {nets["mid"], "ob"})
    mid_ground = sum(v for a, b, v in capacitors
                     if nets["mid"] in (a, b) and not {a, b} & {"fg", "ob"} and a != b)
    wiring["mid_ob"] = mid_ob
    wiring["mid_ground"] = mid_ground
    return wiring


def stage_netlist(capacitors, mosfets, nets):
    """inv1, the reset switch, inv2, the latch inputs and the mid holder, cut from the extracted
    core, with the wiring of x1 and x2 (fg's own wiring is counted from the netlist instead)."""
    rename = {"fg": "fg", "x1": "x1", nets["x2"]: "x2", nets["mid"]: "mid",
              nets["switch_n"]: "tgn", nets["switch_p"]: "tgp", "vddg": "vddg", "vss": "vss"}
    chosen = [m for m in mosfets
              if m["pins"][1] in ("fg", "x1", nets["x2"])
              or set(m["pins"][0:3:2]) & {"fg", nets["mid"]}]
    holder = [m for m in chosen if nets["mid"] in m["pins"][0:3:2]]
    if len(holder) != 1:
        raise BenchError("the offset pair's middle node has no single holding device")
    rename.setdefault(holder[0]["pins"][1], "rstm")
    lines = [".subckt pavic_stage fg x1 x2 mid tgn tgp rstm latch vddg vss"]
    devices = []
    for m in chosen:
        pins = [rename.get(p, "latch") for p in m["pins"]]
        words = m["card"].split()
        lines.append(" ".join([words[0]] + pins + words[5:]))
        devices.append({**m, "stage_pins": pins})
    index = 0
    for first, second, value in capacitors:
        ends = {first, second}
        if "fg" in ends or not ends & {"x1", nets["x2"]} or first == second:
            continue
        a = rename.get(first, "vss") if first in ("x1", nets["x2"]) else "vss"
        b = rename.get(second, "vss") if second in ("x1", nets["x2"]) else "vss"
        lines.append(f"cwire{index} {a} {b} {value:.6e}")
        index += 1
    lines.append(".ends pavic_stage")
    return "\n".join(lines), devices


# Kit mismatch coefficients

def kit_mismatch(header_text):
    """Mismatch coefficients from the kit's combined models that the header includes."""
    paths = [line.split(None, 1)[1].strip().strip("'\"") for line in header_text.splitlines()
             if line.lower().startswith(".include") and line.strip().endswith("models_global.spice")]
    if not paths:
        raise BenchError("the header includes no models_global.spice")
    text = Path(paths[0]).read_text()
    coefficients = {}
    for name, value in re.findall(rf"sw_mm_(vth0_sky130_fd_pr__\w+|cmim)\s*=\s*({NUMBER})", text):
        coefficients[name.replace("vth0_", "")] = float(value)
    if "cmim" not in coefficients:
        raise BenchError("no MIM mismatch coefficient in the kit's models")
    return coefficients


# ngspice runs and their output

def run_ngspice(deck, folder):
    log_path = folder / (deck.stem + ".log")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}), see {log_path}")
    return log_path.read_text()


def parse_block(text):
    """Named results of the block runs, each printed once as 'name = value'."""
    errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if errors:
        raise BenchError(f"block run reported: {errors[0].strip()}")
    found = {}
    for name, value in re.findall(rf"^(\w+)\s+=\s+({NUMBER})\s*$", text, re.MULTILINE):
        found[name] = float(value)
    trip = re.search(rf"^block: trip ({NUMBER})\s*$", text, re.MULTILINE)
    missing = [name for name in BLOCK_FIGURES if name not in found]
    if missing or not trip:
        raise BenchError(f"block run lacks {', '.join(missing) or 'the trip point'}")
    if not all(math.isfinite(found[name]) for name in BLOCK_FIGURES):
        raise BenchError("block run gave a value that is not finite")
    found["trip"] = float(trip.group(1))
    return found


def parse_gm(text, devices):
    gm = {}
    for device in devices:
        name = device["name"].lower()
        match = re.search(rf"^@m\.xopen\.{re.escape(name)}\.m\w+\[gm\]\s+=\s+({NUMBER})\s*$", text, re.MULTILINE)
        if match:
            gm[device["name"]] = float(match.group(1))
    return gm


def parse_transfer(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            values = [float(w) for w in words]
        except ValueError:
            raise BenchError(f"garbled line in {path}: {line!r}") from None
        if len(values) != 6:
            raise BenchError(f"garbled line in {path}: {line!r}")
        rows.append((values[1], values[3], values[5]))
    if len(rows) < 10:
        raise BenchError(f"{path} holds too few points")
    return rows


def parse_trial(text):
    """fg at the trip, after the reset opens and at the trial, for each count."""
    pattern = (rf"^trial: rows (\d+) trip ({NUMBER}) opened ({NUMBER}) bit4 ({NUMBER}) "
               rf"fg ({NUMBER}) rail ({NUMBER})\s*$")
    runs = {}
    for match in re.finditer(pattern, text, re.MULTILINE):
        values = [float(v) for v in match.groups()[1:]]
        runs[int(match.group(1))] = dict(zip(("trip", "opened", "bit4", "fg", "rail"), values))
    missing = [rows for rows in TRIAL_ROWS if rows not in runs]
    if missing:
        raise BenchError(f"trial run lacks the reading for {missing} rows")
    return runs


def interpolate(rows, x, column):
    for (x0, *y0), (x1, *y1) in zip(rows, rows[1:]):
        if x0 <= x <= x1:
            return y0[column] + (y1[column] - y0[column]) * (x - x0) / (x1 - x0)
    raise BenchError(f"{x:.4f} V is outside the transfer sweep")


def threshold(rows):
    """fg where x1 equals x2, which the latch compares."""
    for (x0, a0, b0), (x1, a1, b1) in zip(rows, rows[1:]):
        d0, d1 = a0 - b0, a1 - b1
        if d0 == 0 or d0 * d1 < 0:
            return x0 + (x1 - x0) * d0 / (d0 - d1)
    raise BenchError("x1 and x2 never cross in the transfer sweep")


# Figures

def comparator_sigma(devices, gm, coefficients, nets, gain, gain2):
    """Comparator error from the kit's threshold mismatch: the trip of inv2 against inv1's,
    through inv1's gain, and the latch pair through both gains."""
    def sigma_vt(device):
        kind = device["model"].replace("sky130_fd_pr__", "")
        if f"sky130_fd_pr__{kind}" not in coefficients:
            raise BenchError(f"no mismatch coefficient for {kind}")
        return coefficients[f"sky130_fd_pr__{kind}"] / math.sqrt(device["w"] * device["l"])

    def inverter(gate):
        members = [d for d in devices if d["pins"][1] == gate and set(d["pins"][0:3:2]) & set(SUPPLIES)]
        if any(d["name"] not in gm for d in members) or len(members) < 2:
            raise BenchError(f"no transconductance for the inverter on {gate}")
        return pavic_model.trip_mismatch([(abs(gm[d["name"]]), sigma_vt(d)) for d in members])

    def side(gate):
        members = [d for d in devices if d["pins"][1] == gate and not set(d["pins"][0:3:2]) & set(SUPPLIES)]
        if not members:
            raise BenchError(f"no latch input on {gate}")
        # Parallel halves of one input share its area
        area = sum(d["w"] * d["l"] for d in members)
        return sigma_vt(members[0]) * math.sqrt(members[0]["w"] * members[0]["l"] / area)

    trips = math.hypot(inverter("fg"), inverter("x1")) / gain
    latch = math.hypot(side("x1"), side(nets["x2"])) / (gain * (1.0 + gain2))
    return math.hypot(trips, latch)


def main():
    started = time.process_time()
    try:
        env = {key: os.environ[f"SIGNOFF_{key}"] for key in ("HEADER", "NETLIST", "DIR", "VDD", "TEMP", "CORNER")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this bench through signoff") from None
    folder = Path(env["DIR"])
    vdd = float(env["VDD"])
    temp = float(env["TEMP"])
    header_text = Path(env["HEADER"]).read_text()

    # Read the extracted core
    log(f"reading the extracted core at {env['CORNER']}")
    capacitors, mosfets, mims = parse_core(Path(env["NETLIST"]).read_text())
    nets = find_nets(mosfets, mims)
    wiring = fg_wiring(capacitors, nets)
    stage, devices = stage_netlist(capacitors, mosfets, nets)
    coefficients = kit_mismatch(header_text)

    # Run the block deck
    log("block runs: one unit, the input stage at its trip point, its transfer and noise")
    gm_prints = "\n".join(f"print @m.xopen.{d['name'].lower()}.m{d['model']}[gm]" for d in devices)
    block = (HERE / "block.sp").read_text()
    block = block.replace("@HEADER@", env["HEADER"]).replace("@STAGE@", stage).replace("@GM@", gm_prints)
    (folder / "block.sp").write_text(block)
    block_text = run_ngspice(folder / "block.sp", folder)
    found = parse_block(block_text)
    gm = parse_gm(block_text, devices)
    transfer = parse_transfer(folder / "stage_dc.txt")

    # Run the core's trial
    log("transistor run: extracted core, trial of bit 3 with 7 and then 8 rows high")
    trial = (HERE / "trial.sp").read_text()
    trial = trial.replace("@HEADER@", env["HEADER"]).replace("@NETLIST@", env["NETLIST"])
    trial = trial.replace("@ROOT@", str(ROOT))
    (folder / "trial.sp").write_text(trial)
    runs = parse_trial(run_ngspice(folder / "trial.sp", folder))
    transistor_step = runs[8]["fg"] - runs[7]["fg"]

    # Take the unit and its grown side from the 1.5 um and 3 um runs
    ratio = math.sqrt(found["c_wide"] / found["c_unit"])
    grown = (3.0 - 1.5 * ratio) / (ratio - 1.0)
    unit_sigma = pavic_model.mim_sigma(1.5, 1.5, coefficients["cmim"], grown)

    gain = found["gm"] / found["gds"]
    gain2 = found["gain_chain"] / found["gain_open"]
    parameters = pavic_model.Parameters(
        v_plate=vdd, temp_c=temp, c_unit=found["c_unit"], c_plate=wiring["plates"],
        c_fixed=wiring["fixed"], c_x1_wire=wiring["x1"], c_x2_wire=wiring["x2"],
        c_mid_fg=wiring["mid_fg"], c_mid_ob=wiring["mid_ob"], c_mid_ground=wiring["mid_ground"],
        c_mid_device=found["c_mid_device"], c_gate=found["c_gate"], c_gate_drain=found["c_gate_drain"],
        gain=gain, gain2=gain2, unit_sigma=unit_sigma)
    model = pavic_model.Model(parameters)

    # Find the swing of x2 across the trip, with the step that it helps to set
    trip = found["trip"]
    step = model.step_without_kick
    for _ in range(3):
        parameters.x2_swing = (interpolate(transfer, trip + step / 2, 1)
                               - interpolate(transfer, trip - step / 2, 1))
        step = model.step()

    # Estimate the comparator's error after reset and its noise
    chain_gain = gain * (1.0 + gain2)
    parameters.noise = found["noise_out"] / chain_gain
    injection = runs[7]["opened"] - runs[7]["trip"]
    parameters.cmp_mean = (threshold(transfer) - trip) - injection
    parameters.cmp_sigma = comparator_sigma(devices, gm, coefficients, nets, gain, gain2)

    log(f"code errors over {CHIPS * PAIRS_PER_CHIP} random pairs on {CHIPS} chips, seed {SEED}")
    errors, pairs = pavic_model.code_errors(model, CHIPS, PAIRS_PER_CHIP, SEED)
    if errors:
        log(f"{errors} code errors in {pairs} pairs")
    else:
        log(f"no code error in {pairs} pairs, so the probability is below 1 in {pairs}")

    error = pavic_model.step_error_pct(step, transistor_step)
    figures = {
        "step_error_pct": abs(error),
        "step_error_signed_pct": error,
        "step_mv": 1e3 * step,
        "transistor_step_mv": 1e3 * transistor_step,
        "step_without_kick_mv": 1e3 * model.step_without_kick,
        "c_tot_ff": 1e15 * model.c_total,
        "c_unit_ff": 1e15 * parameters.c_unit,
        "c_row_ff": 1e15 * model.c_row(),
        "miller_ff": 1e15 * model.c_miller,
        "c_gate_ff": 1e15 * parameters.c_gate,
        "c_gate_drain_ff": 1e15 * parameters.c_gate_drain,
        "c_fg_wiring_ff": 1e15 * (wiring["fixed"] + wiring["x1"] + wiring["x2"] + wiring["mid_fg"]
                                  + sum(wiring["plates"].values())),
        "c_x2_wire_ff": 1e15 * parameters.c_x2_wire,
        "x2_swing_v": parameters.x2_swing,
        "gain_a1": gain,
        "gain_a2": gain2,
        "trip_v": trip,
        "offset_step": model.offset_steps,
        "transistor_offset_step": 1.0 + (runs[7]["fg"] - runs[7]["opened"]) / transistor_step,
        "mim_sigma_pct": 100.0 * unit_sigma,
        "ktc_mv": 1e3 * model.ktc,
        "cmp_noise_estimate_mv": 1e3 * parameters.noise,
        "cmp_mean_step": parameters.cmp_mean / step,
        "cmp_sigma_step": parameters.cmp_sigma / step,
        "code_errors": errors,
        "code_pairs": pairs,
        "code_error_ppm": 1e6 * errors / pairs,
        "cpu_s": time.process_time() - started + sum(
            getattr(os.times(), f) for f in ("children_user", "children_system")),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as failure:
        print(f"model: FAILED: {failure}", file=sys.stderr)
        sys.exit(1)
