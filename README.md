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

RESULTS_TABLE

## Use

You need the SKY130 kit under `$PDK_ROOT` (sky130A), xschem, ngspice with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, Python 3 with pytest, and the `signoff` command, the project's sign-off tool.
Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`.

Run one whole-column conversion bench at tt and print its codes:

```
make codes
```

Build everything from source, run the project's own tests and every sign-off configuration, and print the pending list:

```
make test
```

`.ci/run` installs what it needs and calls `make test`.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | the hand-written column and the sequencer's cosimulation subcircuit |
| rtl/, tb/ | the sequencer, its testbench and cosimulation wrapper |
| benches/ | ngspice decks, their stimulus generator and measurement script |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| doc/ | design review table, design notes and failures |
| tests/ | unit tests, bench stimuli in cases/, planted faults in faults/ |
