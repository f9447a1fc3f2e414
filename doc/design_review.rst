Design review
=============

The plan of the PAVIC column was reviewed twice before and during the first build.
The first review worked concrete cases through the plan by reading and arithmetic and found eleven faults (R1 to R11), each of which changed the plan.
A second reading of the plan and the specification found four more cases (S1 to S4), and a review of the first build found three (C1 to C3).
The build that met the whole specification was reviewed from its netlists, decks and runs (D1 to D5), the plan's section on drawing the weight rows and the header was reviewed by reading and arithmetic (B1 to B5), a later run found D6, and an issue filed against the idle figures found D7.
This table keeps each finding with its failing case, its severity, the fix, the test or run that covers it, and whether that run passes now.
D4 and B2 to B5 belong to the threshold mode, the column drawn as one macro and the tile, and are added with them.

Unless a row says otherwise, "passes" refers to the CI run of 2026-12-20 at 09:23 UTC (.ci/run on a clean clone of commit 8f0ba72), at the corners given.
Its analog figures are simulated with the core extracted from its layout and the other blocks as schematics with wire-load estimates, so they are marked "extracted".
Figures from the CI run of 2026-12-19 at 22:39 UTC (.ci/run on a clean clone of commit 0923751) are on the schematic netlists alone, and are marked "schematic".

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 22 22 17 10

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Passes now
   * - R1
     - Back-to-back writes overwrite the previous row
     - critical
     - Row 3 written with 1 and row 4 with 0 on the next clock: unregistered data reaches the bitlines while the word line of row 3 is still high.
     - wdata is registered with waddr as wbit, and the column forms each word line as wsel AND NOT clk, so it is high only in the low phase after the registering edge.
     - convert (every corner) and transfer (tt) write alternating data back to back and read it back; the logic testbench writes alternating data to neighbouring rows.
     - yes: convert 0 code errors at all five corners, transfer 0 errors at tt (extracted), logic 0 failures
   * - R2
     - Nothing resets the gated sequencer at wake-up
     - critical
     - After a long power-down the sequencer's registers start at random, so a write state overwrites a row or a stale conversion swallows the start.
     - Two falling-edge flops on vaon hold pd_hold for the second full falling edge after pd falls, and pd_hold resets the sequencer. The cosimulation wrapper scrambles the sequencer's registers whenever the gated rail is down and holds its outputs low.
     - wake (every corner). A scratch run of the cosimulated sequencer without the reset stretch gave code 0 for count 10, because a scrambled conversion swallowed the start.
     - yes: wake 0 code errors at all five corners (extracted)
   * - R3
     - The two skewed corners test the opposite of what they were chosen for
     - major
     - The installed sf section is fast NMOS with slow PMOS, and fs the reverse.
     - The corners were swapped in the specification's limits: sf at 1.62 V and 85 C for the weak PMOS, fs at 1.62 V and 0 C for the write.
     - ``make device-drive``, run on 2026-12-19: one nfet and one pfet of 1/0.15 µm at 1.8 V and 27 C. Against tt (475.6 µA and 183.3 µA), sf gives +8.0% NMOS and −13.3% PMOS drive, and fs gives −8.0% NMOS and +13.0% PMOS.
     - yes, direction confirmed
   * - R4
     - The reset switch barely conducts at mid-rail at ss
     - major
     - A standard-threshold transmission gate at mid-rail at ss, 1.62 V, 0 C has 100 to 300 kΩ, so the reset time constant is 3 to 16 ns.
     - Low-threshold transmission gate with its complementary phases made in the core. Scratch block runs (not kept) give 4.9 kΩ and a reset time constant of 0.97 ns at ss.
     - reset (every corner), offset with 30 mismatch samples at every corner.
     - yes: reset_startup 0.024 step worst (ss), reset_overshoot 1.1% worst (fs), comparator error 0.238 step worst (ss) over 30 mismatch samples at each corner (extracted)
   * - R5
     - inv1's gm collapses at ss
     - major
     - The overdrive of inv1 falls to about 0.06 V at ss, so x1 leaves the rail too slowly on a small input.
     - inv1 is four unit inverters sized at ss, and the unit capacitor is 1.5 µm. Scratch block runs (not kept) give gm of 0.40 mS and C_TOT of 367 fF at ss, the Miller term included.
     - convert at ss, fast at ss, power at tt.
     - yes: convert 0 errors at ss, fast 0 errors at ss, active power 420.5 µW at tt with the sequencer in transistors (extracted), after the inv1 units were widened to 1.1/3.3 µm for the drawn core's wiring
   * - R6
     - The trial window has no room for the bridges
     - major
     - At ss, clock-to-output, the row_en buffer, the row AND and the inverter chain need more than half a period, and XSPICE's default 1 ns bridges add more.
     - Row and offset plates move at F0, the strobe is delayed inside the core (0.81 ns at ss in a scratch block run, not kept), every bridge delay is given (1 ps, 50 ps ramps, one clock-to-output, first 1.0 ns and 1.5 ns since the flow gave the routed sequencer's figure), and row_en has a buf_8.
     - convert at ss with counts 8, 15 and 16; fast at ss.
     - yes: latency 45.0 ns worst (ss), fast 36.3 ns at ss with 0 errors (extracted), with the clock-to-output at the routed sequencer's 1.5 ns
   * - R7
     - Power-down leakage of the bitcells and header exceeds its allocation
     - major
     - At ff, 1.98 V, 85 C, standard pull-ups and a standard header leak 110 to 240 nA in all.
     - High-threshold pull-ups, long pull-downs and a high-threshold header, each first checked in a one-device run (scratch one-device runs, not kept: header 2.3 nA, one cell 0.045 nA at ff).
     - powerdown (every corner).
     - yes: 7.4 nA worst (ff, extracted)
   * - R8
     - The step leaves out inv1's input capacitance and Miller term
     - major
     - Near the trip point fg also sees (1 + A1)·Cgd1, which lowers the step by 8 to 11%.
     - C_TOT includes the Miller term, and the model is to take C_TOT from a block run. Scratch block runs (not kept) put the Miller term at 3.8% of C_TOT at tt and 4.8% at ss, above the plan's 3%, because it can't be lowered further while the reset time constant stays under 1 ns at ss.
     - model bench (every corner).
     - yes: the model's step is within 0.39% of the extracted core's at worst (ss), with the Miller term at 9.2% of C_TOT at tt once the drawn fg-to-x1 wiring is counted
   * - R9
     - The power-down bench would average before the gated rail settles
     - major
     - After pd the decap holds vddg up for 100 µs or more, so a short average measures the header at low drain voltage.
     - The bench starts in the long-power-down state (vddg and fg at 0 V by initial condition, cells holding a pattern), averages over 16 clock periods, and prints vddg and the decap current implied by its drift.
     - powerdown (every corner).
     - yes: vddg and the decap current are printed at every corner
   * - R10
     - The middle node of the offset pair has no DC path
     - minor
     - A node touched only by capacitors makes the operating point singular, and ngspice falls back to a transient start that leaves latches metastable.
     - A 0.42/0.15 µm NMOS driven by rst pulls the middle node to vss during reset.
     - reset (every corner) and the logs of every deck.
     - yes: reset passes at every corner. No deck log shows a failed operating point. 17 runs needed gmin stepping, and in two (convert and fast at ss) dynamic stepping failed and true gmin stepping completed
   * - R11
     - The CI budget left out most benches and the planted faults
     - minor
     - The listed runs summed to 59 CPU-min, while every bench and fault at every corner comes to about 160.
     - Every bench is listed with its CPU time, and the faults are aimed at the short wake and logic benches.
     - CPU times in doc/design_notes.rst, from the CI run of 2026-12-20 at 09:23 UTC (.ci/run on a clean clone of commit 8f0ba72).
     - yes: 18.8 min wall and 99 CPU-min for the whole of .ci/run on 8 cores
   * - S1
     - A running clock breaks the power-down limit through the pd_hold flops
     - major
     - At ff with pd high and clk running at 160 MHz, each fF that toggles on vaon draws about 317 nA.
     - The pd_hold flops are clocked by clk gated with pd inside the header (NAND with pdb nearest the output), so nothing on vaon toggles in power-down.
     - powerdown runs clk at 160 MHz at every corner.
     - yes: 7.4 nA worst (ff, extracted) with clk running
   * - S2
     - The last weight is lost when power-down follows its write
     - major
     - pd raised about 1 ns after the edge that registers the last write clamps the word line before it rises.
     - The datasheet rule: pd may rise only after the rising edge that follows the write's registering edge.
     - pdwrite (project row pd_after_write, tt and fs): writes row 3 last, raises pd 1 ns after the next rising edge, wakes and reads the row back.
     - yes: 0 code errors at tt and fs (extracted)
   * - S3
     - Activations are used unlatched through the conversion, but no hold time is given
     - major
     - a changed just after E0 makes the column count the new vector, or a mixture.
     - The datasheet rule: a must be stable from the rising edge that samples start until done rises.
     - convert changes a 1.5 ns after E6 of the previous conversion, just after done, at every corner.
     - yes: 0 code errors at all five corners (extracted)
   * - S4
     - The active-power row leaves out the sequencer
     - major
     - The sequencer runs in d_cosim and draws nothing from the simulated rails, so its share of the 600 µW is never counted.
     - The power bench runs the synthesized netlist as kit cells in transistors in place of d_cosim, on the gated rail through an ammeter, and checks its codes (project row power_codes). Once the flow put the sequencer at 469.7 µW, its write and result registers were put behind kit clock gates and its clock tree was left out, which brought the flow's figure to 175.1 µW.
     - power at tt. A scratch copy with code0 and code1 swapped gave two wrong codes.
     - yes: 420.5 µW at tt, of which the sequencer 79.2 µW, and 0 wrong codes over 11 conversions (extracted). The flow's estimate for the routed sequencer is 175.1 µW, which would make about 516 µW
   * - C1
     - The transfer bench overran the run limit on a slower host
     - critical
     - A clean-clone .ci/run of commit 20f643a on another host of this kind, with three unrelated runs beside it, ended in SIGNOFF FAIL because the transfer bench had not finished within signoff's 30-minute run limit.
     - The column benches cap their step at 100 ps instead of 20 ps, use KLU, and put XSPICE's trtol back to 7. The core benches keep their 50 ps cap, the offset bench uses gear integration and seven bisection passes, and the power-down bench keeps its 20 ps cap because its nA average moved at 100 ps. Each change was checked against the figure it could move (see the design failures).
     - CI run times in doc/design_notes.rst.
     - yes: transfer took 314 s at tt and power, the longest run, 420 s (extracted), in a .ci/run of 18.8 min
   * - C2
     - The locked comparator-error row sampled mismatch at tt only
     - major
     - The specification judges the comparator error at the worst corner, but the locked row drew its 30 mismatch samples at tt, and a project row covered the other four.
     - The lock now samples every corner, and the project's row cmp_error_corners is removed.
     - offset with 30 mismatch samples at each of the five corners.
     - yes: 0.238 step worst (ss, extracted)
   * - C3
     - The schematics could not be read as circuits
     - minor
     - A Python generator wrote the schematics as grids of transistors joined only by labels, so the topology of the comparator could not be read from its sheet.
     - The generator is removed and the .sch files are the source. The comparator is redrawn by hand with wires along its signal path, and its netlist was compared device by device with the generated one (49 devices, names, nodes, models and sizes identical) before the later resizing.
     - LVS of the drawn core against the schematic netlist in pavic_core's configuration.
     - yes: 99 devices and 29 ports match
   * - D1
     - CI took nearly its 30-minute aim on a slower host
     - major
     - A clean-clone .ci/run of commit f3074e0 on another host of this kind took 28.9 minutes and 159 CPU-minutes, of which the offset bench's 150 runs took 88 CPU-minutes. Every drawn block adds its own checks.
     - The offset bench searches each trip outward from 0 on its 1/128-step grid in place of a seven-pass bisection, steps its test plate with ``alter`` and bypasses unchanged devices. Each pass also guesses the trip from x1 − x2 just before the latch fires and tests the edge of the guessed grid cell, so the decisions alone still place the trip. The offset bench now takes 47.8% of the bisection's CPU time in paired runs (46% at tt to 57% at ss), with every figure within one grid step (0.0078 step) of the previous bench and the worst error of each corner unchanged (see Offset bench search in the design notes). The power bench stores its weights by initial condition, which took 94 ns off its 744 ns run.
     - The whole of .ci/run on a clean clone, with its wall and CPU time (see Benches in the design notes).
     - partly: 18.7 minutes and 92 CPU-minutes for the whole of .ci/run on 8 cores in the CI run of 2026-12-20 at 22:45 UTC (.ci/run on a clean clone of commit 09a7f2c), with the transfer bench the longest single run at 533 s and the power bench at 511 s. The CI run at 23:17 UTC on the same host (commit 554d216) took 20.8 minutes and 106 CPU-minutes, and its transfer run took 646 s, over the 10-minute aim for a single run, so that aim stands in signoff/pending
   * - D2
     - The datasheet gave no idle current
     - major
     - Awake with the reset closed and no conversion, inv1 and inv2 sit at their trip point, and a scratch deck on a clean clone of commit f3074e0 drew 39 µA (ss) to 590 µA (ff) from vdd, most of the active power at tt.
     - The idle bench wakes the column, leaves the reset closed and averages both rails over 100 ns. It prints the wake-up energy and the break-even idle time, which the datasheet gives at every corner, and the project row idle_current bounds the vdd current at 1 mA at every corner.
     - idle at every corner. ``signoff sim signoff/pavic.toml idle --corner C`` at commit 1cd596b on 2026-12-20 gave 39.6 µA (ss) to 597.0 µA (ff) from vdd, 371.8 µW at tt, and a break-even time of 29 ns (ff) to 282 ns (ss).
     - yes: idle_current 597.0 µA worst (ff) in the CI run of 2026-12-20 at 22:45 UTC (.ci/run on a clean clone of commit 09a7f2c)
   * - D3
     - The wake-up current would add up across a tile
     - major
     - The header charged 38 pF and drew 26 mA (ss) to 56 mA (ff) from vdd at wake-up (wake bench in the CI run of 2026-12-20 at 09:23 UTC, commit 8f0ba72), so sixteen columns would draw about 0.9 A.
     - The drawn header starts the rail through a small switch (11 fingers of 10/0.15 µm) and turns the main switch on through a long pull-down, and the decap is 6.3 pF, which holds the droop near 12 mV at ff (see B1).
     - wake and wakeheld at every corner, with the project rows wake_peak_current and wake_held_peak_current at 20 mA.
     - yes: peak 14.3 mA worst (ff) in both cases, 6.7 mA at ss, and no wrong code at any corner in the CI run of 2026-12-20 at 22:45 UTC (.ci/run on a clean clone of commit 09a7f2c)
   * - D5
     - Most schematics were device grids joined by labels
     - minor
     - Six of the seven schematics could not be read as circuits.
     - The row slice, the row bank, the header, the capacitor array and the core's top sheet are drawn with wires along their signal paths, as the comparator was. The plate driver is not drawn yet and keeps its grid until the column is drawn as one macro.
     - LVS of the row banks, the header and the core against their schematic netlists in their own configurations.
     - yes: SIGNOFF PASS on pavic_core, pavic_rows and pavic_header in the CI run of 2026-12-20 at 22:45 UTC (.ci/run on a clean clone of commit 09a7f2c)
   * - D6
     - Wake-up edge lost
     - critical
     - pd 0.63 ns before a falling edge, ss: start at 10 ns ignored.
     - pd opens the clock gate in one stage.
     - wakeedge, every corner
     - yes: signoff sim, commit d2ace99, 2026-12-21
   * - D7
     - Idle figures omit the sequencer
     - minor
     - The idle bench's cosimulated sequencer draws no supply current.
     - The datasheet and README say so.
     - none: documents only
     - not run
   * - B1
     - The wake-current limit mixed corners
     - critical
     - A limiter set to 20 mA at ff leaves about 9 mA at ss, where 38 pF at 1.62 V would then take 7 to 10 ns, after pd_hold's earliest release at 6.25 ns.
     - The small switch sets the peak at ff, the main switch's gate is lowered by a long device whose current spreads least over the corners, the decap is cut from 38 pF to 6.3 pF, and the wake bench checks the rail's settling at ss. A second wake case holds start high, so that the conversion starts at the first edge that pd_hold allows.
     - wake and wakeheld at every corner: peak current, time to 1% of vdd, and wrong codes.
     - yes: peak 14.3 mA at ff, gated rail within 1% of vdd after 4.14 ns at ss (pd_hold falls 6.25 ns or more after pd), no wrong code with start held high at any corner, in the CI run of 2026-12-20 at 22:45 UTC (.ci/run on a clean clone of commit 09a7f2c)
