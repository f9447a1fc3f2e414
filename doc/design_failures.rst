Design failures
===============

Each entry is a failure met while the first whole column was built, with its cause and the fix that went in.
The figures come from block benches run with ``signoff sim`` on 2026-12-19, at the corner given in each entry, on scratch decks that are not kept in the project.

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
