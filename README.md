# PAVIC

PAVIC is a compute-in-memory column for a binary-network classifier on SKY130.
It holds 16 weight bits in 6T cells on an always-on rail, takes 16 binary activations, and returns the number of rows where both are 1 as a 5-bit code within 50 ns of start.
The count is formed as charge on one floating node, in the manner of a neuron MOS transistor (Shibata and Ohmi, "Neuron MOS Binary-Logic Integrated Circuits, Part I", Section II), and is read by an auto-zeroed inverter through a five-step successive approximation.
Every analog block uses the kit's 1.8 V devices and its MIM capacitor, and the column needs no bias current or reference voltage.

```
             vaon (always on)                            vdd
               |                                          |
  wl[15:0] -> [16 x 6T bitcell] --q[i]--+   pd -> [header, pd_hold flops]
  bl, blb  ->                           |           |  vddg (gated rail, decap)
                                        v           v
  a[15:0] ----------------------> [16 x AND row driver] --bp[i]--+
                                                                  |
  ctl[4:0], ofs -> [plate drivers] --cb[4:0], ob----------------+ |
                                                                v v
                        +------------------ core ---------------------------+
                        | 16 row units + 16/8/4/2/1 control units           |
                        | + offset (two units in series)                    |
                        |            | fg                                   |
                        |   rst --> [reset TG, low Vt] <------+             |
                        |            +--> [inv1] --x1--> [inv2] --x2        |
                        |      clk -> delay -> [StrongARM latch + SR] ----> cmp
                        +---------------------------------------------------+
  clk, start, pd_hold, we, waddr[3:0], wdata --> [sequencer] --> rst, row_en, ofs, ctl[4:0],
                                                    ^  cmp        wsel[15:0], wbit, code[4:0], done
```

## Results

Every sign-off configuration (the column, and the drawn core, row bank and header on their own) ends in `SIGNOFF PASS`.
`signoff/pending` lists the column drawn as one macro, which is not built yet, and the 10-minute aim for a single run, which the transfer and power benches missed in the CI runs of 2026-12-21, and the 30-minute aim for the whole of CI: the CI run of 2026-12-21 at 09:50 UTC (.ci/run on a clean clone of commit bd4632e) took 31.4 minutes, with the transfer bench at 802 s and the power bench at 681 s.
The figures below come from the CI run of 2026-12-20 at 22:45 UTC (.ci/run on a clean clone of commit 09a7f2c), except the rows on wake-up, power-down, idle current and active power and the header's row, which come from `signoff sim` and `signoff run` with the header of commit d2ace99 on 2026-12-21, after its clock gate changed.
The core (capacitor array, reset switch and comparator), the two row banks and the header are simulated from their drawn layouts, extracted with Magic (capacitance only), and the plate drivers and the kit cells from their netlists, with estimated wires between the blocks.
Where a row gives one figure, it is the worst over the corners named.
The corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C), ff (1.98 V, 85 C), sf (1.62 V, 85 C) and fs (1.62 V, 0 C).

| row | limit | result | corners | simulated |
|---|---|---|---|---|
| wrong codes, counts 0, 1, 7, 8, 9, 15, 16 | 0 | 0 | all five | column |
| every count 0 to 16 and a read-back | 0 errors | 0 | tt | column |
| start to done, 160 MHz | 50 ns | 45.0 ns | all five, worst ss | column |
| wrong codes 10 ns after wake-up | 0 | 0 | all five | column |
| power-down current | 200 nA | 18.4 nA | all five, worst ff | column, powered down |
| stored node's distance from its rail in power-down | 10% | 0.0005% | all five | column, powered down |
| comparator error after reset | 0.3 step | 0.238 step | all five, 30 mismatch samples each, worst ss | core alone |
| reset overshoot, one-unit step | 10% | 1.1% | all five, worst fs | core alone |
| reset settling error | 0.05 step | 0.024 step | all five, worst ss | core alone |
| active power at 20 MS/s, column and sequencer in transistors | 600 uW | 441.9 uW, 79.2 uW of it in the sequencer | tt | column |
| model's floating-node step against the transistors' | 10% | 0.39% | all five, worst ss | core alone, against the model |
| logic testbench failures and unknown outputs, RTL and netlist | 0 | 0 and 0 | none | sequencer |
| sequencer flow: routing and antenna violations | 0 | 0 | its own slow and fast libraries | routed sequencer |
| sequencer flow: setup and hold slack at 200 MHz, 5% derate | 0 ns | 0.006 ns and 0.140 ns | its own slow and fast libraries | routed sequencer |
| wrong codes in the power bench | 0 | 0 | tt | column |
| power-down right after a write, read back | 0 | 0 | tt, fs | column |
| power-down current, vaon 1.62 V and vdd 1.98 V | 200 nA | 17.5 nA | ff | column, powered down |
| peak current from vdd at wake-up, start 10 ns after pd | 20 mA | 14.4 mA | all five, worst ff | column |
| peak current from vdd at wake-up, start held high | 20 mA | 14.3 mA | all five, worst ff | column |
| wrong codes, start held high through the wake-up | 0 | 0 | all five | column |
| wrong codes, pd 0.625 ns before a falling edge, start at the rising edge 10 ns after pd | 0 | 0 | all five | column |
| current from vdd, awake and idle with the reset closed, without the sequencer | 1 mA | 597 uA | all five, worst ff | column |
| bits read wrong after a pattern and its complement are written | 0 | 0 | all five | row bank alone |
| header's power-down current, clock running | 200 nA | 16.8 nA | tt, ss, ff, worst ff | header alone |
| reset settling error, core configuration | 0.05 step | 0.025 step | tt, ss, ff, worst ss | core alone |
| stretch: code-error probability | 1000 ppm | no error in 100,000 random pairs at any corner, so below 10 ppm | all five | model |
| stretch: start to done at 200 MHz | 40 ns | 36.3 ns, no wrong code | ss | column |

The rows on power-down after a write, power-down current with vaon at 1.62 V, peak wake-up current, the held-start wake-up, the wake-up 0.625 ns before an edge, idle current and the power bench's codes are the project's own, and the row bank's and the header's rows come from those blocks' own limits.
Each drawn block passes DRC in KLayout's deck and Magic's full rules, whose density and antenna rules signoff does not run on these blocks, and matches its schematic in LVS: the core (3597 µm²), the row bank (653 µm²) and the header (4131 µm²).
All five planted faults were caught: the offset plate fed from the wrong phase (wake bench), one row unit drawn larger than the others (model bench), the SAR keep rule inverted (logic testbench), a unit of cb3 wired to cb2 in the core's layout script (LVS), and two activation pins swapped in the row bank's layout script (LVS).
Awake and idle, the column without its sequencer draws 84 µW (ss) to 1215 µW (ff), because the comparator's inverters sit at their trip point, so power-down saves energy once the column would idle for longer than 29 ns (ff) to 271 ns (ss) (see the datasheet, Idle current).
The flow's own power estimate for the routed sequencer is 175.1 µW at 160 MHz, more than twice the power bench's 79.2 µW, whose kit cell netlists carry no wiring or junction capacitance (see the design notes, Power).
At 200 MHz the sequencer meets its timing at the kit's hot slow library only, so the datasheet specifies clk up to 160 MHz.

## Use

You need the SKY130 kit under `$PDK_ROOT` (sky130A), xschem, ngspice with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, KLayout, Python 3 with pytest, and the `signoff` command, the project's sign-off tool.
Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`.

Run one whole-column conversion bench at tt and print its codes:

```
make codes
```

Build everything from source, run the project's own tests and every sign-off configuration, and print the pending list:

```
make test
```

Draw the core (capacitor array, reset switch and comparator), the bank of eight row slices and the header into `build/layout/`:

```
make layout
```

Run the sequencer through the kit's stock OpenROAD flow and print its slack, violations and power:

```
make flow
```

`.ci/run` installs what it needs and calls `make test`.
`make transfer-corners` converts every count at every corner, one corner after another (about 25 CPU-minutes).
`make plots RUN_LABEL="..." TRANSFER_LABEL="..."` redraws the datasheet's plots from a whole sign-off run in `build/signoff/pavic` and from that sweep, with each label naming its run, and needs matplotlib as well.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | the hand-written column, the sequencer's cosimulation subcircuit and its wrapper in kit cells |
| layout/ | one Magic script for each drawn block: the core, the row bank and the header |
| rtl/, tb/ | the sequencer, its testbench and cosimulation wrapper |
| model/ | the floating-node model and its command bench |
| flow/ | the sequencer's OpenROAD flow script, its configuration and constraints |
| benches/ | ngspice decks, their stimulus generator, measurement script and plot scripts |
| signoff/ | the sign-off configurations of the column and of each drawn block, the locked limits copies and the pending list |
| doc/ | datasheet, design review table, design notes and failures, plots |
| tests/ | unit tests, bench stimuli in cases/, planted faults in faults/ |
