"""Draw the PAVIC bitcell, row driver, plate driver and header."""

from pathlib import Path

from sheet import sheet_with_ports, symbol

OUT = Path(__file__).resolve().parent.parent
ME = "xschem/draw/leaves.py"
COLUMNS = 6

HEADER_UNITS = 40
DECAP_UNITS = 120


def nmos(name, w, l, d, g, s, reason, model="nfet_01v8", mult=1):
    return (model, name, d, g, s, "vss", w, l, mult, reason)


def pmos(name, w, l, s, g, d, body, reason, model="pfet_01v8_hvt", mult=1):
    return (model, name, d, g, s, body, w, l, mult, reason)


def draw(block, title, ports, devices):
    symbol(OUT / f"{block}.sym", ports)
    sheet = sheet_with_ports(title, ME, ports)
    for k, (model, name, d, g, s, b, w, l, mult, reason) in enumerate(devices):
        sheet.mos(model, name, (k % COLUMNS) * 400, (k // COLUMNS) * 300, d, g, s, b, w, l, mult=mult, note=reason)
    sheet.write(OUT / f"{block}.sch")


def bitcell():
    draw("pavic_bitcell", "PAVIC 6T weight cell",
         [("wl", "in"), ("bl", "inout"), ("blb", "inout"), ("q", "out"), ("vaon", "inout"), ("vss", "inout")],
         [pmos("MPQ", 0.42, 0.15, "vaon", "qb", "q", "vaon", "hvt minimum, weak against the access device, low leakage"),
          pmos("MPQB", 0.42, 0.15, "vaon", "q", "qb", "vaon", "hvt minimum, weak against the access device, low leakage"),
          nmos("MNQ", 0.42, 0.5, "q", "qb", "vss", "L=0.5 for leakage, and so that blb can pull qb up in a write"),
          nmos("MNQB", 0.42, 0.5, "qb", "q", "vss", "L=0.5 for leakage, and so that bl can pull q up in a write"),
          nmos("MAQ", 0.42, 0.15, "bl", "wl", "q", "minimum, writes over the hvt pull-up in 0.3 ns at fs"),
          nmos("MAQB", 0.42, 0.15, "blb", "wl", "qb", "minimum, writes over the hvt pull-up in 0.3 ns at fs")])


def row_driver():
    draw("pavic_rowdrv", "PAVIC row plate driver",
         [("a", "in"), ("w", "in"), ("en", "in"), ("bp", "out"), ("vddg", "inout"), ("vss", "inout")],
         [pmos("MPA", 1.1, 0.15, "vddg", "a", "nb", "vddg", "W=1.1 balances the bp rise and fall delays", model="pfet_01v8"),
          pmos("MPW", 1.1, 0.15, "vddg", "w", "nb", "vddg", "W=1.1 balances the bp rise and fall delays", model="pfet_01v8"),
          pmos("MPE", 1.1, 0.15, "vddg", "en", "nb", "vddg", "W=1.1 balances the bp rise and fall delays", model="pfet_01v8"),
          nmos("MNE", 1, 0.15, "nb", "en", "n1", "en nearest the output, last input to arrive"),
          nmos("MNA", 1, 0.15, "n1", "a", "n2", "stack of three, sets the bp rise delay"),
          nmos("MNW", 1, 0.15, "n2", "w", "vss", "w at the bottom, static during a conversion"),
          pmos("MPO", 2.6, 0.15, "vddg", "nb", "bp", "vddg", "rise under 150 ps at ss into 11 fF", model="pfet_01v8"),
          nmos("MNO", 1, 0.15, "bp", "nb", "vss", "fall under 150 ps at ss into 11 fF")])


def plate_driver():
    draw("pavic_platedrv", "PAVIC plate driver",
         [("in", "in"), ("out", "out"), ("vddg", "inout"), ("vss", "inout")],
         [pmos("MP1", 6, 0.15, "vddg", "in", "mid", "vddg", "W=6 balances the rise and fall delays", model="pfet_01v8"),
          nmos("MN1", 2, 0.15, "mid", "in", "vss", "fanout of about five to the output stage"),
          pmos("MP2", 20, 0.15, "vddg", "mid", "out", "vddg", "rise under 150 ps at ss into 100 fF", model="pfet_01v8"),
          nmos("MN2", 6, 0.15, "out", "mid", "vss", "fall under 150 ps at ss into 100 fF")])


def flop(k, data):
    # Falling-edge master-slave flop, set while pd is high
    f = f"f{k}"
    return [
        nmos(f"MN{k}T1", 0.42, 0.15, f"{f}a", "clkg", data, "master input gate"),
        pmos(f"MP{k}T1", 0.42, 0.15, data, "clkgb", f"{f}a", "vaon", "master input gate"),
        pmos(f"MP{k}R1", 0.84, 0.15, "vaon", f"{f}a", f"{f}r", "vaon", "NOR with pd sets the flop"),
        pmos(f"MP{k}R2", 0.84, 0.15, f"{f}r", "pd", f"{f}b", "vaon", "NOR with pd sets the flop"),
        nmos(f"MN{k}R1", 0.42, 0.15, f"{f}b", f"{f}a", "vss", "NOR with pd sets the flop"),
        nmos(f"MN{k}R2", 0.42, 0.15, f"{f}b", "pd", "vss", "NOR with pd sets the flop"),
        pmos(f"MP{k}F1", 0.42, 0.15, "vaon", f"{f}b", f"{f}af", "vaon", "master keeper"),
        nmos(f"MN{k}F1", 0.42, 0.15, f"{f}af", f"{f}b", "vss", "master keeper"),
        nmos(f"MN{k}T2", 0.42, 0.15, f"{f}a", "clkgb", f"{f}af", "master feedback gate"),
        pmos(f"MP{k}T2", 0.42, 0.15, f"{f}af", "clkg", f"{f}a", "vaon", "master feedback gate"),
        nmos(f"MN{k}T3", 0.42, 0.15, f"{f}c", "clkgb", f"{f}b", "slave input gate"),
        pmos(f"MP{k}T3", 0.42, 0.15, f"{f}b", "clkg", f"{f}c", "vaon", "slave input gate"),
        pmos(f"MP{k}S1", 0.42, 0.15, "vaon", f"{f}c", f"q{k}", "vaon", "NAND with pdb sets the flop"),
        pmos(f"MP{k}S2", 0.42, 0.15, "vaon", "pdb", f"q{k}", "vaon", "NAND with pdb sets the flop"),
        nmos(f"MN{k}S1", 0.84, 0.15, f"q{k}", f"{f}c", f"{f}s", "NAND with pdb sets the flop"),
        nmos(f"MN{k}S2", 0.84, 0.15, f"{f}s", "pdb", "vss", "NAND with pdb sets the flop"),
        pmos(f"MP{k}F2", 0.42, 0.15, "vaon", f"q{k}", f"{f}cf", "vaon", "slave keeper"),
        nmos(f"MN{k}F2", 0.42, 0.15, f"{f}cf", f"q{k}", "vss", "slave keeper"),
        nmos(f"MN{k}T4", 0.42, 0.15, f"{f}c", "clkg", f"{f}cf", "slave feedback gate"),
        pmos(f"MP{k}T4", 0.42, 0.15, f"{f}cf", "clkgb", f"{f}c", "vaon", "slave feedback gate"),
    ]


def header():
    devices = [
        pmos("MHEAD", 10, 0.15, "vdd", "hgate", "vddg", "vdd",
             f"hvt, {HEADER_UNITS} x 10 um wakes the rail within 1% in about 4 ns at ss, leaks 2.5 nA at ff",
             mult=HEADER_UNITS),
        pmos("MPG1", 0.84, 0.15, "vaon", "pd", "pdb", "vaon", "gate driver input stage"),
        nmos("MNG1", 0.42, 0.15, "pdb", "pd", "vss", "gate driver input stage"),
        pmos("MPG2", 2, 0.15, "vaon", "pdb", "hgate", "vaon", "turns the header off, not time critical"),
        nmos("MNG2", 4, 0.15, "hgate", "pdb", "vss", "pulls the 400 um header gate low fast enough for the wake time at ss"),
        pmos("MPC1", 0.84, 0.15, "vaon", "clk", "clkgb", "vaon", "clock gate NAND"),
        pmos("MPC2", 0.84, 0.15, "vaon", "pdb", "clkgb", "vaon", "clock gate NAND"),
        nmos("MNC1", 0.42, 0.15, "clkgb", "pdb", "nc", "pdb on top so that clk moves no vaon charge"),
        nmos("MNC2", 0.42, 0.15, "nc", "clk", "vss", "clock gate NAND"),
        pmos("MPC3", 1.26, 0.15, "vaon", "clkgb", "clkg", "vaon", "gated clock to four transmission gates"),
        nmos("MNC3", 0.84, 0.15, "clkg", "clkgb", "vss", "gated clock to four transmission gates"),
    ]
    devices += flop(1, "vss") + flop(2, "q1")
    devices += [
        pmos("MPB1", 1.26, 0.15, "vaon", "q2", "pdhb", "vaon", "output buffer"),
        nmos("MNB1", 0.42, 0.15, "pdhb", "q2", "vss", "output buffer"),
        pmos("MPB2", 4, 0.15, "vaon", "pdhb", "pd_hold", "vaon", "drives 16 clamps, six isolation gates and the sequencer"),
        nmos("MNB2", 2, 0.15, "pd_hold", "pdhb", "vss", "drives 16 clamps, six isolation gates and the sequencer"),
        nmos("MDECAP", 10, 4, "vss", "vddg", "vss",
             f"{DECAP_UNITS} x 0.315 pF, 38 pF holds a 0.5 pC edge to 13 mV before the header helps", mult=DECAP_UNITS),
    ]
    draw("pavic_header", "PAVIC power header",
         [("vdd", "inout"), ("vddg", "inout"), ("pd", "in"), ("clk", "in"), ("pd_hold", "out"), ("vaon", "inout"),
          ("vss", "inout")], devices)


def main():
    print("draw: pavic_bitcell, pavic_rowdrv, pavic_platedrv, pavic_header")
    bitcell()
    row_driver()
    plate_driver()
    header()


if __name__ == "__main__":
    main()
