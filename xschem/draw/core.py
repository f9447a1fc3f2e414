"""Draw the PAVIC core: capacitor array, comparator and the core that holds both."""

from pathlib import Path

from sheet import sheet_with_ports, symbol, symbol_pins

OUT = Path(__file__).resolve().parent.parent
ME = "xschem/draw/core.py"

# Comparator sizes (W, L in um)
UNIT_WN, UNIT_WP = 0.9, 2.7
INV1_UNITS = 4
DELAY_CHAIN = [(0.42, 0.84, 0.5), (0.42, 0.84, 0.5), (0.42, 0.84, 0.5), (0.42, 0.84, 0.15), (1.0, 2.0, 0.15)]
DELAY_NOTES = ["L=0.5 in three stages: strobe 0.54 ns after falling clk at tt, 0.81 ns at ss", "", "", "",
               "W=1: drives the latch clock"]


def inverter(sheet, tag, x, y, a, z, wn, wp, ln=0.15, lp=0.15, note_n=None, note_p=None):
    sheet.mos("pfet_01v8", f"Mp{tag}", x, y, z, a, "vddg", "vddg", wp, lp, note=note_p)
    sheet.mos("nfet_01v8", f"Mn{tag}", x, y + 120, z, a, "vss", "vss", wn, ln, note=note_n)


def nand(sheet, tag, x, y, a, b, z, wn, wp):
    sheet.mos("pfet_01v8", f"Mp{tag}a", x, y, z, a, "vddg", "vddg", wp, 0.15)
    sheet.mos("pfet_01v8", f"Mp{tag}b", x + 120, y, z, b, "vddg", "vddg", wp, 0.15)
    sheet.mos("nfet_01v8", f"Mn{tag}a", x, y + 120, z, a, f"{z}_s", "vss", wn, 0.15)
    sheet.mos("nfet_01v8", f"Mn{tag}b", x, y + 240, f"{z}_s", b, "vss", "vss", wn, 0.15)


def capdac():
    ports = [(f"bp{i}", "in") for i in range(16)] + [(f"cb{k}", "in") for k in range(5)] + \
        [("ob", "in"), ("rst", "in"), ("fg", "inout"), ("vss", "inout")]
    symbol(OUT / "pavic_capdac.sym", ports)
    sheet = sheet_with_ports("PAVIC capacitor array", ME, ports, x=-400)

    # Place one unit a row
    sheet.text("Row units, one per row", 0, -330)
    for i in range(16):
        sheet.cap(f"Crow{i}", 40 + 80 * i, -240, "fg", f"bp{i}")

    # Place the binary control units
    sheet.text("Control units 1, 2, 4, 8 and 16 on cb0 to cb4, each unit its own instance for mismatch", 0, -130)
    x, y = 40, -40
    for k in range(5):
        for j in range(2 ** k):
            sheet.cap(f"Cctl{k}_{j}", x, y, "fg", f"cb{k}")
            x += 80
            if x > 1300:
                x, y = 40, y + 110

    # Place the offset pair and its reset device
    sheet.text("Half-unit offset: two units in series, top plates toward fg", 0, 240)
    sheet.cap("Cofs1", 40, 330, "fg", "mid")
    sheet.cap("Cofs2", 200, 330, "mid", "ob")
    sheet.mos("nfet_01v8", "Mmid", 400, 330, "mid", "rst", "vss", "vss", 0.42, 0.15,
              note="W=0.42: only gives mid a DC path in reset, and its junction lowers the offset slightly")
    sheet.write(OUT / "pavic_capdac.sch")
    return ports


def comparator():
    ports = [("fg", "inout"), ("rst", "in"), ("clk", "in"), ("cmp", "out"), ("x1", "inout"), ("vddg", "inout"),
             ("vss", "inout")]
    symbol(OUT / "pavic_cmp.sym", ports)
    sheet = sheet_with_ports("PAVIC comparator", ME, ports, x=-400, step=40)

    # Draw inv1 as separate units
    sheet.text("inv1: four unit inverters, each its own instance for mismatch", 0, -330)
    for k in range(INV1_UNITS):
        inverter(sheet, f"inv1{'abcd'[k]}", 40 + 170 * k, -240, "fg", "x1", UNIT_WN, UNIT_WP,
                 note_n="Four units of 0.9/0.15: gm 0.40 mS at ss, 0 C for a 1 ns reset" if k == 0 else None,
                 note_p="W=2.7, three times the NMOS: trip point near vddg/2" if k == 0 else None)

    # Draw the reset switch and its complementary phases
    sheet.text("Reset switch and its phases", 760, -330)
    sheet.mos("nfet_01v8_lvt", "Mtgn", 800, -240, "fg", "rsti", "x1", "vss", 2, 0.15,
              note="Low Vt: a standard switch is off at mid-rail at ss. W=2 gives about 5 kOhm there")
    sheet.mos("pfet_01v8_lvt", "Mtgp", 800, -120, "x1", "rstb", "fg", "vddg", 1.0, 1.0,
              note="L=1: at L=0.35 this PMOS leaks about 1 uA at ff, 85 C")
    inverter(sheet, "rst1", 1100, -240, "rst", "rstb", 0.42, 0.84, note_n="W=0.42: drives one switch gate")
    inverter(sheet, "rst2", 1300, -240, "rstb", "rsti", 0.42, 0.84)

    # Draw inv2 as one more unit
    sheet.text("inv2: one unit of inv1, so the same trip point", 1540, -330)
    inverter(sheet, "inv2", 1580, -240, "x1", "x2", UNIT_WN, UNIT_WP,
             note_n="One unit of inv1: the same trip point at a fifth of the current")

    # Draw the strobe delay
    sheet.text("Strobe delay: latch evaluates after falling clk", 0, 60)
    chain = ["clk", "dl1", "dl2", "dl3", "dl4", "ck"]
    for k, (wn, wp, l) in enumerate(DELAY_CHAIN):
        inverter(sheet, f"dl{k + 1}", 40 + 200 * k, 150, chain[k], chain[k + 1], wn, wp, ln=l, lp=l,
                 note_n=DELAY_NOTES[k] or None)

    # Draw the StrongARM latch
    sheet.text("StrongARM latch, la falls when x2 is above x1", 0, 420)
    y = 520
    sheet.mos("pfet_01v8", "Mpla", 40, y, "la", "lb", "vddg", "vddg", 1, 0.15, note="W=1: PMOS half of the regeneration")
    sheet.mos("pfet_01v8", "Mplb", 240, y, "lb", "la", "vddg", "vddg", 1, 0.15)
    sheet.mos("pfet_01v8", "Mpra", 440, y, "la", "ck", "vddg", "vddg", 0.42, 0.15,
              note="W=0.42: precharge has a full half period")
    sheet.mos("pfet_01v8", "Mprb", 640, y, "lb", "ck", "vddg", "vddg", 0.42, 0.15)
    sheet.mos("pfet_01v8", "Mprc", 840, y, "pa", "ck", "vddg", "vddg", 0.42, 0.15)
    sheet.mos("pfet_01v8", "Mprd", 1040, y, "pb", "ck", "vddg", "vddg", 0.42, 0.15)
    sheet.mos("nfet_01v8", "Mnla", 40, y + 120, "la", "lb", "pa", "vss", 1, 0.15, note="W=1: NMOS half of the regeneration")
    sheet.mos("nfet_01v8", "Mnlb", 240, y + 120, "lb", "la", "pb", "vss", 1, 0.15)
    sheet.mos("nfet_01v8_lvt", "Mina", 40, y + 240, "pa", "x2", "tail", "vss", 2, 0.15,
              note="Low Vt, W=2: x1 and x2 sit near 0.78 V at ss, where a standard pair took 1.7 ns to decide")
    sheet.mos("nfet_01v8_lvt", "Minb", 240, y + 240, "pb", "x1", "tail", "vss", 2, 0.15)
    sheet.mos("nfet_01v8", "Mtail", 140, y + 360, "tail", "ck", "vss", "vss", 4, 0.15,
              note="W=4: decision within 0.7 ns of the strobe at ss")

    # Draw the SR latch and the output
    sheet.text("SR latch holds cmp through precharge", 0, 1000)
    nand(sheet, "q", 40, 1100, "la", "qb", "q", 0.84, 0.84)
    sheet.text("W=0.84 NAND2 pair: loads la and lb lightly", 110, 1060, 0.15)
    nand(sheet, "qb", 400, 1100, "lb", "q", "qb", 0.84, 0.84)
    inverter(sheet, "out", 760, 1100, "qb", "cmp", 0.84, 1.68, note_n="W=0.84: drives the sequencer input")
    inverter(sheet, "bal", 960, 1100, "q", "qd", 0.84, 1.68,
             note_n="Loads q like qb, so the SR latch is symmetric. Output unused")
    sheet.write(OUT / "pavic_cmp.sch")
    return ports


def core(dac_pins, cmp_pins):
    ports = [(f"bp{i}", "in") for i in range(16)] + [(f"cb{k}", "in") for k in range(5)] + \
        [("ob", "in"), ("rst", "in"), ("clk", "in"), ("cmp", "out"), ("fg", "inout"), ("x1", "inout"),
         ("vddg", "inout"), ("vss", "inout")]
    symbol(OUT / "pavic_core.sym", ports)
    sheet = sheet_with_ports("PAVIC core", ME, ports, y=-400)

    # Join the array and the comparator by their pin names
    for symbol_name, name, x0, pins in (("pavic_capdac.sym", "xdac", 0, dac_pins), ("pavic_cmp.sym", "x1", 400, cmp_pins)):
        sheet.instance(symbol_name, name, x0, 0)
        _, positions = symbol_pins(pins)
        for pin, _ in pins:
            x, y = positions[pin]
            sheet.label(pin, x0 + x, y, x > 0)
    sheet.write(OUT / "pavic_core.sch")


def main():
    print("draw: pavic_capdac, pavic_cmp, pavic_core")
    core(capdac(), comparator())


if __name__ == "__main__":
    main()
