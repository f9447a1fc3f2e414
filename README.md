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

The figures below come from the CI run of 2026-12-20 at 04:29 UTC (.ci/run on a clean clone of commit 0a4fd29).
The core (capacitor array, reset switch and comparator) is simulated from its drawn layout, extracted with Magic (capacitance only), and the bitcells, drivers and header from their schematics with estimated wire loads.
Where a row gives one figure, it is the worst over the corners named.
The corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C), ff (1.98 V, 85 C), sf (1.62 V, 85 C) and fs (1.62 V, 0 C).

| row | limit | result | corners | core |
|---|---|---|---|---|
| wrong codes, counts 0, 1, 7, 8, 9, 15, 16 | 0 | 0 | all five | extracted |
| every count 0 to 16 and a read-back | 0 errors | 0 | tt | extracted |
| start to done, 160 MHz | 50 ns | 44.5 ns | all five, worst ss | extracted |
| wrong codes 10 ns after wake-up | 0 | 0 | all five | extracted |
| power-down current | 200 nA | 7.4 nA | all five, worst ff | extracted, powered down |
| stored node's distance from its rail in power-down | 10% | 0.00003% | all five | extracted, powered down |
| comparator error after reset | 0.3 step | 0.238 step | all five, 30 mismatch samples each, worst ss | extracted, alone |
| reset overshoot, one-unit step | 10% | 1.1% | all five, worst fs | extracted, alone |
| reset settling error | 0.05 step | 0.024 step | all five, worst ss | extracted, alone |
| reset settling error, core configuration | 0.05 step | 0.025 step | tt, ss, ff, worst ss | extracted, alone |
| active power at 20 MS/s | 600 uW | 481.8 uW, 142.7 uW of it in the sequencer's transistors (signoff sim at commit d498951) | tt | extracted |
| wrong codes in the power bench, sequencer in transistors | 0 | 0 (signoff sim at commit d498951) | tt | extracted |
| logic testbench failures and unknown outputs | 0 | 0 and 0 | none | none |
| power-down right after a write, read back | 0 | 0 | tt, fs | extracted |
| power-down current, vaon 1.62 V and vdd 1.98 V | 200 nA | 8.5 nA | ff | extracted, powered down |
| stretch: start to done at 200 MHz | 40 ns | 35.8 ns, no wrong code | ss | extracted |
| model step against the transistors' step | 10% | 0.39% (signoff sim at commit 4fdc6d4) | all five, worst ss | extracted, against the model |
| stretch: code-error probability | 1000 ppm | no error in 100,000 random pairs, so below 10 ppm (signoff sim at commit 4fdc6d4) | all five | model |
| flow | | not built yet | | |

The drawn core signs off in its own configuration: no DRC error in KLayout's deck or in Magic's full rules, an LVS match of 99 devices and 29 ports, and the reset settling row on the extracted core alone.
All three planted faults were caught: the offset plate fed from the wrong phase (wake bench), the SAR keep rule inverted (logic testbench), and a unit of cb3 wired to cb2 in the layout script (LVS).
What is not met or not built yet is listed in `signoff/pending`, with its reason.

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

Draw the core (capacitor array, reset switch and comparator) into `build/layout/pavic_core.gds`:

```
make layout
```

Run the sequencer through the kit's stock OpenROAD flow and print its slack, violations and power:

```
make flow
```

`.ci/run` installs what it needs and calls `make test`.
`make transfer-corners` converts every count at every corner (about 40 CPU-minutes), and `make plots` redraws the datasheet's plots from a whole sign-off run and from that sweep. It needs matplotlib as well.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | the hand-written column, the sequencer's cosimulation subcircuit and its wrapper in kit cells |
| layout/ | the core's layout script, for Magic |
| rtl/, tb/ | the sequencer, its testbench and cosimulation wrapper |
| model/ | the floating-node model and its command bench |
| flow/ | the sequencer's OpenROAD flow script, its configuration and constraints |
| benches/ | ngspice decks, their stimulus generator, measurement script and plot scripts |
| signoff/ | the sign-off configurations of the column and the drawn core, the locked limits copies and the pending list |
| doc/ | datasheet, design review table, design notes and failures, plots |
| tests/ | unit tests, bench stimuli in cases/, planted faults in faults/ |
