Design notes
============

Column
------

The column is the hand-written netlist ``spice/pavic_column.spice``.
It places the five leaf blocks drawn in xschem, the kit buffers after the sequencer's bridges, the word-line gates (sky130_fd_sc_hd__nor2b_1, so a word line is wsel AND NOT clk), 16 word-line clamps and six isolation gates on vaon, and the two bitline drivers.
The wire loads of the floating node, the plates, the word lines and the bitlines are estimates, kept in the subcircuits ``pavic_wires_core`` and ``pavic_wires_array`` outside the leaves, until the core is drawn and extracted.

The sequencer is synthesized to sky130_fd_sc_hd and runs in Icarus through d_cosim (``spice/pavic_seq_cosim.spice``).
Its clock-to-output is modelled once, as the 1.0 ns delay of the d_cosim instance.
Every adc_bridge has a 1 ps delay and every dac_bridge 50 ps ramps into a kit buffer on the gated rail.
The wrapper scrambles the sequencer's registers at power-on and whenever the gated rail is down, and holds its outputs low while the rail is down.

Leaf schematics
---------------

The schematics in ``xschem/`` are drawn by ``xschem/draw/core.py`` and ``xschem/draw/leaves.py`` from their device tables, each device with the reason for its size beside it.
Edit a table and run ``make schematics``. ``make test`` checks that the committed schematics are what the generators draw.

Block figures
-------------

The figures in this section come from block benches run with ``signoff sim`` on scratch decks that are not kept in the project.
They set the sizes, and the column benches judge the result.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - C_TOT, with the Miller term of inv1 and 10 fF of wire (fF)
     - 298
     - 367
     - 239
   * - Unit capacitor (fF)
     - 5.45
     - 6.79
     - 4.30
   * - Floating-node step (mV)
     - 32.9
     - 30.0
     - 35.7
   * - inv1 trip point (V)
     - 0.894
     - 0.777
     - 1.026
   * - inv1 gm (mS)
     - 1.68
     - 0.40
     - 2.58
   * - Reset switch resistance at the trip point (kΩ)
     - 1.73
     - 4.86
     - 1.18
   * - Reset time constant (ns)
     - 0.21
     - 0.97
     - 0.11
   * - inv1 and inv2 current at the trip point (µA)
     - 137
     - 15.9
     - 621
   * - Miller term (1 + A1)·Cgd1, share of C_TOT
     - 3.8%
     - 4.8%
     - 2.7%

The Miller term exceeds the 3% that the plan set for it.
With L = 0.15 µm devices, the gm needed for a 1 ns reset at ss brings Cgd1 with it, and A1 is 11 to 14.
The term is part of C_TOT, so it lowers the step without making it wrong, and the model is to take C_TOT from a block run with the reset open.

Other block figures: the gated rail wakes within 1% in 4.0 ns at ss and 3.7 ns at sf; a plate edge droops it by 16.3 mV at worst (ff); the header leaks 2.3 nA alone at ff and one bitcell 0.045 nA; a bitcell writes in 0.28 ns at fs; the strobe follows the falling clock edge by 0.54 ns at tt and 0.81 ns at ss.

Skewed corners
--------------

The installed kit's sf section is fast NMOS with slow PMOS, and fs the reverse.
``make device-drive`` runs one nfet and one pfet of W/L = 1/0.15 µm at 1.8 V and 27 C at tt, sf and fs. The table is from its run of 2026-12-19.

.. list-table::
   :header-rows: 1

   * - Corner
     - NMOS drive (µA)
     - PMOS drive (µA)
   * - tt
     - 475.6
     - 183.3
   * - sf
     - 513.8 (+8.0%)
     - 158.9 (−13.3%)
   * - fs
     - 437.6 (−8.0%)
     - 207.2 (+13.0%)

Benches
-------

Every bench is a plain ngspice deck run by ``signoff``.
The column benches include the column, the sequencer's subcircuit, the common harness ``benches/column_top.spice`` and a stimulus file that ``benches/stimulus.py`` writes into ``tests/cases/``.
``benches/measure.py`` reads the waveforms each deck writes and prints the figures.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Corners
     - Wall time of each run (s)
   * - convert
     - 32 back-to-back writes, eight conversions with counts 0, 1, 7, 8, 9, 15, 16 and 0, start one period ahead of its edge, a changed just after each done
     - all five
     - up to 446
   * - transfer
     - every count from 0 to 16, then pattern 0x5A3C written and read back by 16 one-hot conversions
     - tt
     - 1186
   * - wake
     - gated rail and fg at 0 V, pd falls 1.5 ns before a falling edge, start 10 ns later, count 15
     - all five
     - up to 71
   * - powerdown
     - pd high, clk at 160 MHz, cells holding 0xC3A5, gated rail at 0 V, average from 100 to 200 ns
     - all five
     - up to 124
   * - offset
     - core alone, test plate bisected in eight passes after a low and after a high decision
     - all five, 30 samples each
     - up to 23
   * - reset
     - core alone, reset from fg at 0 V and at Vg, from ±16.5-step residuals, and a one-unit step with the reset closed
     - all five
     - up to 14
   * - power
     - nine conversions of seeded random patterns, one every eight clocks (20 MS/s)
     - tt
     - 393
   * - fast
     - the convert stimulus at 200 MHz
     - ss
     - 318
   * - pdwrite
     - row 3 written last, pd raised 1 ns after the next rising edge for 40 ns, then read back
     - tt, fs
     - up to 197
   * - logic
     - the sequencer's self-checking testbench in Icarus
     - none
     - 1

The wall times are from the CI run of 2026-12-19 at 22:39 UTC (.ci/run on a clean clone of commit 0923751), with eight runs sharing eight cores.
The whole of .ci/run took 21.7 minutes and 130 CPU-minutes, including the two planted faults (106 s).
