Design review
=============

The plan of the PAVIC column was reviewed twice before and during the first build.
The first review worked concrete cases through the plan by reading and arithmetic and found eleven faults (R1 to R11), each of which changed the plan.
A second reading of the plan and the specification found four more cases (S1 to S4), and a review of the first build found three (C1 to C3).
This table keeps each finding with its failing case, its severity, the fix, the test or run that covers it, and whether that run passes now.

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

