Design failures
===============

Each entry is a failure met while the column was built, with its cause and the fix that went in.
The entries up to the wider reset NMOS come from the first build, from block benches run with ``signoff sim`` on 2026-12-19 on scratch decks that are not kept in the project.
The later entries come from the drawn core, and each names its run.

Plate driver too slow at ss
---------------------------

With a 12 µm output PMOS and a 3/1.5 µm first stage, the plate driver rose in 191 ps at ss into the 16-unit plate (about 100 fF).
The output stage was too small for that load at 1.62 V and 0 C.
A 20 µm output PMOS with a 6/2 µm first stage gives 124 ps and equal rise and fall delays.

Row driver skew
---------------

A 2 µm output PMOS in the row driver rose in 137 ps at ss, close to the 150 ps target.
At 2.6 µm the edge was fast enough, but the rise and fall delays from en to bp then differed by 26 ps.
Widening the NAND3 pull-ups from 0.84 µm to 1.1 µm brought the skew back to 5 ps.

Slow pd_hold at ss
------------------

The clock-to-pd_hold delay was 1.0 ns at ss when every device in the flops was a minimum high-threshold device.
Upsizing the clock-gate NAND and inverter, the NOR pull-ups, the slave NAND NMOS and the output buffer brought it to 0.68 ns.

Gated-rail droop close to its limit
-----------------------------------

With 28 pF of decap and a 300 µm header, a plate edge drooped the gated rail by 18.9 mV at ff, against 20 mV.
Each plate edge draws 0.69 to 0.81 pC in the block bench, above the 0.3 to 0.5 pC first estimated, because the kit buffers and the far plates are counted.
The decap is now 38 pF and the header 400 µm, which gives 16.3 mV at worst and 4.0 ns of wake time at ss.

Header source node at t = 0 with uic
------------------------------------

A block bench that started the gated rail at 0 V with ``.ic`` and ``uic`` showed the rail at about 30 mV right after t = 0.
The internal source node of the 400 µm header snaps to vdd at the first step and kicks the header gate above the supply for about 50 ps.
The column benches therefore give ``.ic`` without ``uic``, so the operating point starts from a consistent state.

High-threshold PMOS of 0.42/0.5 µm at ss
----------------------------------------

A pfet_01v8_hvt of W = 0.42 µm and L = 0.5 µm leaked 70.6 nA at ss in a one-device run, where tt gives 25 fA.
That geometry falls in a model bin that behaves badly, so no block uses it.
W = 1 µm at L = 0.5 µm and W = 0.42 µm at L = 0.35 µm behave normally.

Sequencer unknowns hidden by d_cosim
------------------------------------

A sequencer netlist that was never reset showed in ngspice as rst = 0 and ctl = 00000, not as unknown.
d_cosim holds its outputs at 0 until their first change, and an unknown that never changes never reaches the simulator.
The cosimulation wrapper now scrambles the registers at power-on and whenever the gated rail is down, so a missing reset shows as a wrong conversion.

Sequencer flops left unmapped
-----------------------------

Yosys left the active-high-reset flops unmapped, because sky130_fd_sc_hd has none of that polarity.
The synthesis script names the kit's flop types to ``dfflegalize``, which adds the reset inverters, and reads the Liberty file first, so ``check -assert`` knows the cells.

Reset-switch leakage at ff
--------------------------

With the low-threshold PMOS of the reset switch at L = 0.35 µm, the comparator error at ff saturated at half a step.
Once x1 sits at a rail and fg is low, that device has zero gate drive and still leaks about 0.8 µA at ff and 85 C (W = 3 µm), which pulls fg toward x1 during the trial.
The PMOS is now 1 µm by 1 µm, which cuts the leakage to about 3 nA at ff.

Slow latch at ss
----------------

A StrongARM stage with standard-threshold inputs took 1.7 ns to decide at ss when x2 was low and x1 near 0.8 V.
Low-threshold input devices of W = 2 µm and a tail of W = 4 µm bring this to 0.68 ns, and 0.91 ns at worst over 30 mismatch samples.

Strobe delay too long
---------------------

The first strobe delay chain, with L = 1 µm devices, delayed the strobe by 2.4 ns at ss and left the latch too little of the half period.
Three stages at L = 0.5 µm give 0.54 ns at tt and 0.81 ns at ss.

inv1 drew too much current
--------------------------

Drawn as one instance with four fingers, inv1 and inv2 drew 175 µA at tt.
Four separate units of 0.9/2.7 µm draw 137 µA for the same gm at ss.
A single wide inv1 would trip about 23 mV below a small inv2, so inv2 is one more of the same units.

Wider reset NMOS made injection worse
-------------------------------------

A reset NMOS of W = 3 µm lowered the reset time constant but moved the comparator error at ss to +0.18 step without mismatch.
At ss the switch PMOS is nearly off at mid-rail and can't cancel the NMOS's channel charge.
The NMOS is back at W = 2 µm, and the remaining error without mismatch is +0.08 step at ss and −0.07 step at ff.

Transfer bench over the run limit on a slower host
--------------------------------------------------

On another host of this kind, with three unrelated runs beside CI, the transfer bench had not finished within signoff's 30-minute run limit, so the typical-corner function row had no value and CI failed.
It had taken 1186 s on the developers' host.
Three settings made every column bench slow: ``.tran 20p`` capped the time step at 20 ps even where nothing moved, the sparse solver was used, and XSPICE lowers trtol from 7 to 1 for the whole circuit whenever a bridge or d_cosim is present.
The stimulus now asks for ``.tran 100p``, and the column's configuration selects KLU and sets ``xtrtol=7``.
On a copy of the convert bench at tt (scratch runs of 2026-12-20, schematic core), the run time fell from 804 s to 294 s with KLU and the 100 ps cap, and to 141 s with trtol restored.
fg at all 96 strobes stayed within 0.58 mV of the 20 ps run and the latency within 0.02 ns.
The core's own benches keep their 50 ps cap, because a scratch run of the offset bench moved the error by 0.035 step at 100 ps.
A first clean-clone CI run with these settings (commit bd92ff5) still took 30.3 minutes and 191 CPU-minutes, 152 of them in the offset bench, and its transfer run took 619 s with eight runs sharing the cores.
The offset bench now uses gear integration, which moved a sample's error by 0.008 step, as much as halving trapezoidal's step did, and seven bisection passes instead of eight.
The CI run of commit 0a4fd29 then took 21.2 minutes and 146 CPU-minutes, with transfer the longest run at 482 s.

Power-down current read high at a 100 ps step
---------------------------------------------

In the CI run of commit bd92ff5 the power-down current at ff read 18.5 nA, against 7.6 nA on the previous build.
Copies of that run showed the cause: the 100 ns average of a few nA from both rails is sensitive to the integration error of the 100 ps step, and 20 ps gave 7.4 nA with KLU and with the sparse solver alike, while a tighter charge tolerance at 100 ps gave a negative current.
The power-down stimulus keeps its 20 ps cap.

Small li1 squares on the mid-node NMOS's guard ring
---------------------------------------------------

The first array had two li1 squares of 0.17 µm under the mcons on the guard ring of the mid-node NMOS, and Magic's full rules flagged li.6 (minimum area), which Magic checks in each cell on its own.
An li1 patch of 0.17 × 0.5 µm under each mcon cleared it.

Unit under the mid wire lost part of its fg coupling
----------------------------------------------------

In the first array the mid wire crossed cb0's unit, so cb0's fg strip covered only half of it and cb0 coupled 0.200 fF to fg against about 0.31 fF for every other unit, about 2% of a unit light.
The mid wire now runs down the channel beside cb0, which gives cb0 0.304 fF.

Stale cells in the layout folder
--------------------------------

A second drawing of the comparator failed DRC with overlapping contacts, because Magic reloaded the previous run's .mag from its working folder and the new devices were drawn over the old ones.
``make layout`` now draws into an emptied folder.

fg to x1 coupling in the first comparator
-----------------------------------------

The first clean comparator coupled fg to x1 by 2.50 fF, because each inv1 drain stripe ran 3.2 µm beside its fg gate bar.
The inv1 drains now go to met2 buses above and below the rows, which gave 1.62 fF, and later layouts 1.4 fF.

Kickback imbalance between the latch inputs
-------------------------------------------

x2 saw 0.70 fF from the latch's tail and pa, while x1 saw 0.48 fF from pb and the tail.
pa is now taken out half a pitch beside each A half of the input pair, as pb and the tail already were, giving 0.66 fF against 0.60 fF.

Comparator error after reset with the core extracted
----------------------------------------------------

With the core first extracted, a nominal run of the offset bench at ss gave an error of 0.35 step after a low decision (``signoff sim signoff/pavic.toml offset --corner ss --samples 0`` at commit 7050c94), against 0.127 on the schematic, and the limit is 0.3 step for the worst of 30 mismatch samples.
Three causes were found on copies of the extracted netlist.
The bench drove the 16-unit plate through a kit buffer, which is too weak for the drawn plate and its 61 fF of wiring, so fg took 2.5 ns to settle after each trial edge.
x1 carried 11.5 fF of wiring where the schematic had none, and deleting it alone brought the error to 0.18 step.
The strobe chain's wiring delayed the strobe at ss from 0.85 ns to 1.64 ns after the falling clock edge (a scratch deck of the strobe chain at ss on the schematic and on the extracted netlist of commit edaff7c, not kept), and the latch did not always finish before cmp was read.
The bench now drives the control and offset plates through the column's own plate drivers (0.21 step), the comparator's layout was tightened (0.18 step), two strobe delay stages were shortened to L = 0.15 µm (0.16 step), and the inv1 and inv2 units were widened from 0.9/2.7 µm to 1.1/3.3 µm (0.14 step).
With 30 mismatch samples at ss the worst error is 0.240 step (``signoff sim signoff/pavic.toml offset --corner ss`` at commit a655d68).

Reset settling margin at ss with the core extracted
---------------------------------------------------

The drawn core added 27 fF of wiring to fg, so the reset took longer to settle a 16.5-step residual within one period at ss: 0.046 step at commit 7050c94 and 0.055 step once the strobe stages were shortened (``signoff sim signoff/pavic_core.toml reset --corner ss``), against 0.05.
A copy of the extracted netlist with a 4 µm reset NMOS gave 0.045 step, and a 2 µm reset PMOS changed nothing, so the switch was left as it is.
The wider inv1 units (1.1/3.3 µm) raise gm by about a fifth and gave 0.025 step.
They add about 20% to the comparator's share of the active power.

Header leakage with vaon below vdd
----------------------------------

With vdd at 1.98 V, vaon at 1.62 V, ff and 85 C, the column drew 8.0 µA in power-down against 200 nA (``signoff sim`` of the powerdown bench with ``--at vaon=1.62`` on a scratch configuration).
The header gate driver ran on vaon, so in power-down the gate of the 400 µm high-threshold header sat 0.36 V below its source and the header leaked.
The gate pull-up now has its source and body on vdd, and the same case draws 8.5 nA (project row pd_current_vaon_low, CI run of 2026-12-20 at 04:29 UTC (.ci/run on a clean clone of commit 0a4fd29)).


Miller capacitance read from the wrong side
-------------------------------------------

The first block deck of the model took inv1's gate-drain capacitance as the current into a held x1 for a volt on fg, which is 7.1 fF at tt.
With it the Miller term came to 95 fF, and the model's step was 16% below the transistors' step at tt (hand sum of that scratch block run and the capacitor cards of the extracted core, 2026-12-20).
BSIM4's capacitances are not reciprocal, and in saturation the drain takes part of the channel charge, so that current is far larger than fg's charge per volt on x1 (1.2 fF).
The block deck in ``model/block.sp`` now drives x1 with fg held and reads the current into fg.

Noise analysis refused under KLU
--------------------------------

In a scratch block deck of 2026-12-20, ngspice 45 stopped a .noise analysis with "Noise simulation is not (yet) supported with 'option KLU'", and the ``[spice]`` options of ``signoff/pavic.toml`` select KLU for every run.
The model's block deck switches to the sparse solver with ``option sparse`` in its control block, after its operating point, AC and DC analyses.

Power bench codes left two bits unexercised
-------------------------------------------

Once the power bench checked its codes, its nine random conversions gave counts 2 to 5 alone, so code3 and code4 were never high and a netlist with either output open would still have passed.
The stimulus now writes every weight to 1 after the power window and converts counts 16 and 15, so each code bit is seen high and low, at a cost of about 170 ns of simulated time.
The power window and its patterns are unchanged.

Sequencer above its power allocation
------------------------------------

With the sequencer in transistors, the power bench at tt gave 142.7 µW for the sequencer against the 100 µW that the plan allots it (``signoff sim`` of the power bench at commit d498951).
The clock reaches all 36 flops on every edge, and the sequencer draws 98 µW with the clock running and no conversion.
Nothing was changed then, because the total of 481.8 µW meets the specification's 600 µW.
The flow's own estimate at 160 MHz, 469.7 µW for the routed sequencer (flow bench at commit e5e9b6a), would have put the total near 810 µW.
The write and result registers now sit behind two kit clock gates, the 16 wsel flops load only around a write, rst is the inverse of busy, and no clock tree is built (see Sequencer flow in the design notes).
The flow's estimate fell to 175.1 µW (flow bench at commit 23195a9) and the power bench's share to 79.2 µW (power bench at tt, commit 23195a9).

Slow set flops in the sequencer
-------------------------------

In the first flow runs at 200 MHz, ctl and rst left the sequencer 1.8 to 1.96 ns after the rising edge at ss_100C_1v60.
Synthesis had mapped the registers that reset to 1 onto dfstp cells, whose output rises 1.2 ns after the clock at ss, against 0.8 ns for dfrtp.
ORFS also buffered every port, which added about 0.2 ns.
The flow now leaves out set-type flops and port buffers, and those outputs take 1.47 to 1.54 ns (flow bench at commit e5e9b6a).
Later the set flops came back for ctl alone, because in the trial loop their longer clock-to-output is paid back by a shorter setup time and no inverter ahead of D (see Sequencer flow in the design notes).

Falling-edge output constraints dropped
---------------------------------------

A ``set_output_delay`` without ``-add_delay`` replaced the falling-edge constraints that an earlier line had set on the same ports, so a flow run timed the outputs against the rising edge alone and let ctl leave 2.2 ns after its edge unreported.
Every later ``set_output_delay`` on a port now carries ``-add_delay``, and the constraints that the flow writes out hold both edges.

Sequencer slower than the column's model
----------------------------------------

The column benches delay every sequencer output by 1.0 ns, the slow-corner figure that the plan expected from static timing.
The routed sequencer takes 1.39 to 1.54 ns at ss_100C_1v60 with the 5% derate, and 1.74 ns for row_en and ofs after the falling edge (flow bench at commit e5e9b6a).
At ss and 200 MHz, copies of the fast bench read count 8 as 7 and 15 as 16 once the outputs are 1.55 ns late, and with them 1.5 ns late, cmp reaches the sequencer 0.04 ns before the edge that samples it.
The fast bench passes only because its cosimulated sequencer samples cmp with no setup time.
The flow bench then missed setup by 0.614 ns at 200 MHz, and a scratch flow run at 160 MHz met it by 0.109 ns.
With ctl leaving within 1.25 ns, cmp taken into ctl through one gate and no clock tree, the flow bench meets setup at 200 MHz with nothing to spare, and the d_cosim delay is now the routed sequencer's latest output, rounded up to 1.5 ns (see Sequencer flow in the design notes).

Clock tree ahead of every register
----------------------------------

With its clock gates in the RTL, the sequencer went through the stock tree builder, which gave each of the four clock nets (clk, the registers' share of clk and the two gated clocks) a root and two leaf buffers and balanced them with delay buffers.
Three to five buffers then stood ahead of every register, and ctl left 2.0 to 2.2 ns after its edge at ss_100C_1v60 in five scratch flow runs on 2026-12-20, one with the platform's settings and four with other buffer lists, cluster sizes and no delay buffers.
No tree is built now, so the clock port drives the free-running registers and the clock gates directly, and ctl left within 1.04 ns in the next scratch run.

Decoded word select too slow
----------------------------

The first low-power sequencer kept a 4-bit write address and a request flop behind a clock gate and decoded wsel after them.
In scratch flow runs on 2026-12-20 the decode put wsel 2.6 to 3.4 ns after the rising edge at ss_100C_1v60, later than every other output and too late for the 1.5 ns that the column benches were shown to tolerate.
wsel is now one-hot in 16 flops behind the write clock gate, which clocks them only at a write request and on the edge after, and it leaves within 1.41 ns (flow bench at commit 23195a9).

200 MHz only at the hot slow library
------------------------------------

The sequencer of commit 23195a9 meets setup at 200 MHz by 0.008 ns at sky130_fd_sc_hd__ss_100C_1v60, the flow's slow library, but misses by 0.198 ns at ss_n40C_1v60, where its flops are slower, and the kit has no slow library at the specification's 0 C.
A scratch flow run at 160 MHz with the cold library met every register check, and its only miss was the 200 MHz output limit of ctl, which the convert bench at ss shows is not needed at 160 MHz (see Sequencer flow in the design notes).
The datasheet now specifies clk up to 160 MHz, which the specification requires, and gives the 200 MHz figures of the fast bench as stretch figures only.

Facing gate pads in the row slice
---------------------------------

The first draft of the row slice stood the cell's pull-down and pull-up gate pads 0.41 µm apart, and the row driver's NMOS and PMOS pads 0.31 µm apart, to keep the slice low.
Magic's full rules then found 64 poly, 64 poly-contact and 128 li spacing errors in the bank, because the generator draws each device's pad with its own poly, contact and npc, which do not merge with a facing pad (dev run of ``layout/pavic_rows.tcl`` on 2026-12-20).
In the same run, the clk via's met3 landing stood 0.28 µm from the pd_hold bus, and tall contact landings on the word-line run made notches under 0.14 µm in met1.
Facing pads now stand 0.64 µm apart, landings on horizontal met1 runs lie flat, and the slice is 14.25 µm tall, 0.55 µm more than the draft.

Offset bench with a shorter lead
--------------------------------

Opening the reset at 3.75 ns, one clock period earlier than at 10 ns, would have taken about 12% off every pass of the offset bench.
On a scratch copy of the deck at commit af0e62a it moved the error after a low decision of ss sample 10 from 0.240 to 0.208 step, while the error after a high decision moved by less than 0.001 step.
With the shorter lead the latch meets the reset's opening in the state of the operating point, not after a decision taken with the reset closed, and the trial after a low decision depends on that state.
The bench keeps the 10 ns lead, so each trial still starts one full clock period after a decision with the reset closed.

Gated rail drooping past 20 mV
------------------------------

The plan expected a smaller decap to hold the droop, but the first build's header already drooped the rail by 24.6 mV at ff with 38 pF, where the plates return at the end of a count-15 conversion, and by 93 mV with the decap removed (scratch copies of the wake bench on 2026-12-20).
Its 400 µm switch has about 10 Ω at ff, so the rail's RC is longer than a plate edge and only the decap carried the edge.
The drawn header's main switch is 2400 µm, which gave 17.4 mV with no decap, and 6.3 pF of decap brings it to 15.5 mV (see Header in the design notes).

Two wake cases in one run
-------------------------

The held-start case first ran as a second transient in the same deck, with alterparam and reset, and then as a second column with its own cosimulated sequencer.
Both stopped with "mismatched XSPICE/co-simulator input counts: 11/0", because d_cosim loads its Icarus model once per ngspice run.
The second case also ran with its sources inside .if and .else, which ngspice refused once the kit's libraries were included ("Undefined parameter" for the resistor and capacitor parameters).
A second column whose sequencer was the synthesized netlist in kit cells then worked, but each wake run took about 225 s against 21 s, and the planted fault that reruns the wake bench at every corner took as long again.
The held start now runs in a bench of its own (wakeheld), with its own cosimulated sequencer, and has its own rows.

Held start missed at 1.62 V
---------------------------

With pd released 0.5 ns before a falling clock edge and start dropped half a period after the expected E0, the held-start column returned no code at ss, sf and fs (``signoff sim`` wake runs on 2026-12-20 at commit 8ac3819).
At 1.62 V the pd_hold flops took the release one edge later, which the specification allows, so pd_hold fell 12.5 ns after pd and start was already low when the sequencer woke.
pd is now released 1 ns before the edge, start is held through the edge after, and the measurement accepts a done one period later for a held start.

Header layout spacing
---------------------

The first draw of the header failed Magic's and KLayout's DRC in three places.
The decap's vss bar was 3.3 µm tall, so it counted as wide metal1 (met1.3b, 0.28 µm) beside its own tap connector, and it is now 2.9 µm tall.
The row's metal3 tracks were 0.3 µm wide under 0.34 µm via2 landings, which left notches under the 0.3 µm spacing (met3.2), and the tracks are now as wide as the landings.
Inside dfrtn_1 the D pin lies under the flop's own metal1 at 1.075 to 1.305 µm, so its landing sits below that wire.

Negative power-down current
---------------------------

With the drawn header and its 6.3 pF decap, the power-down bench at ff read -12.2 nA, and -12.3 nA with vaon at 1.62 V (``signoff sim`` runs on 2026-12-20 at commit c665583).
The clock, which runs in power-down, kicked the floating gated rail by about 12 mV at each edge through the column's clock loads, where the first build's 38 pF had held it to about 2 mV, and it slowly pumped the rail up.
The average was then set by the integration error at the header's vddg pin: scratch copies read -10 nA with reltol = 1e-4 and MPD in place, -45 nA with gear, and +20.2 nA with reltol = 1e-5, the last steady over two windows and close to the header's own 17.5 nA plus the bitcells.
A small NMOS on pd (MPD) now holds vddg at vss in power-down, which stops the drift and halves the kick.
reltol = 1e-5 made each power-down run three to five times slower, and at tt, where the true current is about 1 nA, it still read -0.26 nA with a 100 ps step cap and +0.006 nA with 20 ps (scratch copies of the run at commit 3ffbf5a).
The error lay in averaging the sampled supply current, whose mA-level kicks do not cancel exactly between samples, and not in the simulation.
The power-down and header benches now integrate each rail's charge in the simulator itself, through a current-controlled source into a capacitor, so the kicks cancel step by step.
At the default reltol and a 100 ps cap that read 18.69 nA at ff, where the sampled average gave -7.6 nA, and 1.28 nA at tt, with each half of the window within 0.05 nA of the whole; at reltol = 1e-5 it read 18.56 nA at ff.

Offset bench above half the bisection's time
--------------------------------------------

The offset bench's search that tests 0 first and steps outward by 1/16 step (commit d8078ff) still took 65.5% of the seven-pass bisection's CPU time in paired runs, because every decision needs a whole 27 ns trial and a trip within 1/16 step of 0 still took five passes.
Guessing each trip from x1 − x2 just before the latch fires, and testing the edge of the guessed grid cell, brought it to 50.2% and then 51.1% (commits f106d51 and c81b7ab).
The guess after a low decision at ss misses by 2 to 5 grid steps, because x2 is still recovering from the forced decision, and a 70 ps step cap in the search passes, which reached 44.9%, moved 34 of 90 figures by one grid step.
Taking the slope of x1 − x2 from the supply and using the chord of two passes only when they lie within four grid steps of each other brought the bench to 47.8% (commit 00b2a0c), with every figure within one grid step of the previous bench (see Offset bench search in the design notes).

Power bench at the run-time aim
-------------------------------

In the CI run of 2026-12-20 at 22:02 UTC (.ci/run on a clean clone of commit d7bb9e9) the power bench took 599.6 s with eight runs sharing the cores, against a 10-minute aim for any single run.
Its first 94 ns wrote the 16 weights through the sequencer's kit cells in transistors before the measured window.
The weights are now stored by initial condition, and the zero weights are still written through the same cells after the window, which gave 437.60 µW against 437.71 µW and took the run to 511 s in the CI run of 2026-12-20 at 22:45 UTC (commit 09a7f2c).

Transfer bench over the single-run aim
--------------------------------------

The transfer bench took 646 s in the CI run of 2026-12-20 at 23:17 UTC (.ci/run on a clean clone of commit 554d216), over the 10-minute aim for any single run, where the run at 22:45 UTC on the same host had taken 533 s with the same deck.
The whole run was slower by about a sixth (106 against 92 CPU-minutes), so the host's speed, not the deck, moved.
Its 267 clocks are already back-to-back conversions of seven clocks, and storing the first 16 weights by initial condition, as the power bench now does, would take off only 6%.
No fix is in yet, and the aim stands in signoff/pending.

Wake-up edge lost at ss
-----------------------

The header's clock gate for the pd_hold flops was an and2_1 enabled by pdb, which also drives the switch gate drivers and rose 0.33 ns after pd at ss.
A falling clock edge up to 0.75 ns after pd then gave the first flop no pulse, or one too short to take (both from header-alone scratch decks on the header extracted at commit a4fc9a4, 2026-12-21, pd swept in 50 ps steps), so pd_hold fell a period late and a start at the rising edge 10 ns after pd was ignored (wakeedge bench at ss on commit a4fc9a4: no conversion, 1 wrong code).
The wake and wakeheld benches release pd 1.5 and 1 ns before a falling edge, so no bench had brought pd that close to an edge.
The gate is now two NORs that pd opens in one stage (see Clock gate in the design notes).
