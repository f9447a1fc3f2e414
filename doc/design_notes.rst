Design notes
============

Column
------

The column is the hand-written netlist ``spice/pavic_column.spice``.
It places two banks of weight rows (rows 0 to 7 and 8 to 15), the header, the six plate drivers, the core, the kit buffers after the sequencer's bridges and six isolation gates on vaon.
The row banks and the core (capacitor array, reset switch and comparator) are drawn, and every bench simulates their extracted netlists.
The wiring from the row and plate drivers to the edge of the core is an estimate, kept in the subcircuit ``pavic_wires_core`` outside the leaves.

The sequencer is synthesized to sky130_fd_sc_hd and runs in Icarus through d_cosim (``spice/pavic_seq_cosim.spice``).
Its clock-to-output is modelled once, as the 1.5 ns delay of the d_cosim instance, the latest output of the routed sequencer at the flow's slow corner (1.42 ns, flow bench at commit 23195a9) rounded up.
Every adc_bridge has a 1 ps delay and every dac_bridge 50 ps ramps into a kit buffer on the gated rail.
The wrapper scrambles the sequencer's registers at power-on and whenever the gated rail is down, and holds its outputs low while the rail is down.
The power bench alone simulates the same netlist as kit cells in transistors (see Power).

Leaf schematics
---------------

The schematics in ``xschem/`` are the source, edited in xschem or as xschem text, and each device has the reason for its size written beside it.
The comparator is drawn along its signal path (fg, inv1, x1, inv2, x2, the StrongARM latch, the SR latch and cmp), with the reset gate between fg and x1 and the strobe delay from clk to ck.
The header is drawn from pd through the pd_hold flops, and from pdb through the gate drivers to the two switches and the decap (see Header).
The capacitor array and the core's top sheet are drawn with wires too, with fg along each group of units and one trunk joining the groups, and a ``diff`` of ``build/netlist/pavic_core.spice`` from ``make netlists`` at commits 7ad2c3e and 8d4257c (2026-12-20) found no difference.
Supplies are labels in the leaf sheets, and the core's top sheet wires vddg and vss to its ports.

The header's gate pull-ups (MPS and MPG2) sit on vdd, not on vaon, so the switches are fully off in power-down whatever the always-on rail does.
With the first build's pull-up on vaon, ff at 1.98 V and 85 C with vaon at 1.62 V drew 8.0 µA in power-down, because its 400 µm header saw 0.36 V of gate drive.

Core layout
-----------

``layout/pavic_core.tcl`` draws the core in Magic (``make layout`` writes ``build/layout/pavic_core.gds``).
The MOSFETs come from the kit's device generators, and the MIM units are painted, because Magic's MIM generator refuses a side under 2 µm.
The core is 80.8 × 44.5 µm (``make layout`` at commit bd92ff5): the capacitor array on the left and the comparator to its right, with fg crossing between them on met4.

.. image:: core_layout.png

The array is a 9 × 9 grid at a 4 µm pitch.
The 49 active units fill the inner 7 × 7 in the map below (top row first), and the outer ring holds 32 dummy units whose plates are both tied to vss.
Each control group and the group of row units is symmetric about both axes, so every centroid lies on cb0, and the offset pair sits on the vertical axis above and below it.

.. code-block:: text

   cb4  bp10 bp11 cb4  bp12 bp13 cb4
   bp8  cb3  cb4  cb3  cb4  cb3  bp14
   bp9  cb4  cb2  ofs2 cb2  cb4  bp15
   cb4  cb3  cb1  cb0  cb1  cb3  cb4
   bp1  cb4  cb2  ofs1 cb2  cb4  bp7
   bp0  cb3  cb4  cb3  cb4  cb3  bp6
   cb4  bp2  bp3  cb4  bp4  bp5  cb4

ofs1 is Cofs1 (fg over mid) and ofs2 is Cofs2 (mid over ob). The NMOS that holds mid in reset sits under ofs1.
fg runs on 0.3 µm met4 strips along each row of units, joined by two spines over the side dummies, so no fg metal lies over a bottom plate but its own unit's.
Any met3 that is not a unit's own plate must stay 1.34 µm from every MIM (capm.11), so the plate wires cannot run on met3 between the units.
Each unit drops its bottom plate through via2 to its own met2 track under its column, and the tracks leave at the top and bottom edges, where cb1 to cb4 gather on met1 buses.

Magic extracts a met4 strip over a MIM as met4 to met3 capacitance, as if the top plate were not there, so every plate couples about 0.3 fF to fg.
That coupling adds to each unit alike and moves no threshold.
The table gives each plate's coupling to fg as a share of one unit (5.45 fF at tt), read from the ``Cw`` cards of the netlist that ``signoff run signoff/pavic_core.toml`` extracted from the layout of commit bd92ff5.

.. list-table::
   :header-rows: 1

   * - Plate
     - Units
     - Coupling to fg (fF)
     - Share of one unit, per unit
   * - bp0 to bp15
     - 1 each
     - 0.292 to 0.328
     - 5.4% to 6.0%, mean 5.6%
   * - cb0
     - 1
     - 0.304
     - 5.6%
   * - cb1
     - 2
     - 0.646
     - 5.9%
   * - cb2
     - 4
     - 1.291
     - 5.9%
   * - cb3
     - 8
     - 2.524
     - 5.8%
   * - cb4
     - 16
     - 4.966
     - 5.7%
   * - ob
     - 1
     - 0.032
     - 0.6%
   * - mid
     - 1
     - 0.651
     - 12%

The offset pair's coupling is lower than a unit's, so the offset is slightly below half a unit, as the plan expects.
In all, fg carries 37.3 fF of wiring, where the schematic's estimate was 10 fF: 18.4 fF to vss (mostly the strips and spines over the dummies), 14.7 fF to the plates, 1.4 fF to x1 and 1.7 fF to vddg.

The step is measured by the reset bench as the rise of fg for 16.5 steps with the reset open, divided by 16.5.
C_TOT is then Cu·Vg/step, with the unit capacitance Cu of the block figures below (5.45, 6.79 and 4.30 fF at tt, ss and ff).
The schematic column is the reset bench at commit df73ed2, with the schematic core and its 10 fF estimate on fg (``signoff sim`` runs of 2026-12-20), and the extracted column is the CI run of 2026-12-20 at 04:29 UTC (.ci/run on a clean clone of commit 0a4fd29), which also has the wider inv1 units.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step, schematic (mV)
     - Step, extracted (mV)
     - C_TOT, schematic (fF)
     - C_TOT, extracted (fF)
   * - tt
     - 33.93
     - 32.01
     - 289
     - 306
   * - ss
     - 31.30
     - 29.85
     - 351
     - 369
   * - ff
     - 36.21
     - 33.76
     - 235
     - 252

Magic's 0.3 fF from each bottom plate to fg acts as part of its unit, so the extracted C_TOT understates the real sum by about 5.7%, while the step is as measured.

The comparator is one PMOS row over one NMOS row, with met3 tracks in the channel between them.
From the left it holds the fg landing and the reset switch, the four inv1 units interleaved with inv2 about the centre unit (inv1a inv1b inv2 inv1c inv1d), the latch input pair as two 1 µm halves each placed A B B A in its own substrate ring, the rest of the StrongARM latch, the SR latch with the output and balancing inverters, the strobe delay and, farthest from fg, the rst phase inverters.
Every PMOS group has an n-well ring to vddg and every NMOS group a substrate ring to vss, and a vss track separates x1 and x2 from the latch tracks.
The output stripes of inv1, inv2 and the reset switch carry no metal1 along their length and are tapped through one contact, because the metal1 fringe to the well was the largest part of x1's wiring.
ck reaches the precharge devices on a track that stops at the latch tail, and a second, low track feeds the tail from the strobe driver.

The drawn wiring slowed the comparator.
x1 carries 9.6 fF of wiring and x2 4.6 fF in the same extraction, where the schematic had none, and the strobe chain's own wiring took its delay at ss from 0.85 ns to 1.64 ns (a scratch deck of the chain on the extracted netlist of commit edaff7c, not kept).
The inv1 and inv2 units were widened from 0.9/2.7 µm to 1.1/3.3 µm and two strobe delay stages shortened from L = 0.5 µm to 0.15 µm to restore the margins (see the design failures).

Weight rows
-----------

Each weight sits in a row slice (``xschem/pavic_row.sch``): the 6T cell on vaon, its row driver on vddg (bp = a AND q AND row_en), a word-line gate of its own transistors (wl = wsel AND NOT clk) and the clamp that holds wl low while pd_hold is high.
A bank (``xschem/pavic_rows.sch``) holds eight slices and the bitline driver pair that serves them, and the column places two banks, one for rows 0 to 7 and one for rows 8 to 15.
Both schematics are drawn with wires along the path from wsel and a to bp, and the bank's shared inputs and supplies are labels.

.. list-table::
   :header-rows: 1

   * - Port of the bank
     - Function
     - Pin
   * - a0 to a7
     - activations
     - met2, outer edge
   * - wsel0 to wsel7
     - word selects, high for one period after a write request
     - met2, outer edge
   * - wbit
     - write data
     - met2, outer edge, after the last slice
   * - clk, row_en, pd_hold
     - shared by every slice
     - met3, start of the bank
   * - bp0 to bp7
     - row plates
     - met2, edge that faces the core
   * - vaon, vddg, vss
     - supplies
     - met1, start of the bank

The cell and the row driver keep their sizes, and two groups changed.
The word-line gate replaces sky130_fd_sc_hd__nor2b_1 with standard-threshold devices, so its series PMOS pair is 0.7 µm where the kit gate has 1 µm high-threshold devices, and its NMOS keep the kit's 0.65 µm.
Driving two access gates, the clamp and 3 fF, it raises wl 2% to 9% earlier than the kit gate at every corner (127 against 130 ps at tt, 209 against 226 ps at ss) and lowers it 5% to 7% earlier, in a block bench run with ``signoff sim`` on a scratch deck that is not kept, on 2026-12-20.
The bitline drivers are inverters of 0.7/0.65 µm, the drive of the kit's single-strength cells, where the column had buf_2 and inv_2 for sixteen cells, because each bitline now carries the eight cells of one bank.

``layout/pavic_rows.tcl`` draws the slice once as its own cell and steps it eight times at a 5.1 µm pitch, so the eight slices span 40.8 µm along the capacitor array.
The bitline drivers follow the last slice.
A strap column at the start of the bank joins the two vddg rails and the two vss rails on met2 and carries the shared pins.
The bank is 45.8 × 14.25 µm (652.65 µm², ``make layout`` at commit 9380ede).
From the outer edge to the edge that faces the core, a slice holds:

1. the outer vddg rail and the word-line gate's PMOS, in the lower vddg n-well,
2. the gate's NMOS and the clamp, hanging from the first vss rail,
3. the cell's access devices and long pull-downs above that rail, with wl on met1 beneath them,
4. the cell's high-threshold pull-ups in the vaon n-well, under the vaon rail,
5. the second vss rail and the row driver's NMOS,
6. the row driver's PMOS in the upper vddg n-well, under the inner vddg rail, with bp leaving on met2.

The vaon n-well stands 4.4 µm from the lower vddg well and 2.45 µm from the upper one, with NMOS rows between them, against the kit's 1.27 µm for n-wells that are not merged (nwell.2a).
The wells stay apart because vddg falls to 0 V in power-down while vaon holds the weights, and a merged well would feed the gated rail from vaon.
Every rail carries a tap strip, n-taps on the vddg and vaon rails in their own wells and p-taps on both vss rails.
In the netlist that ``signoff extract signoff/pavic_rows.toml pavic_rows`` wrote at commit 9380ede, each word line carries 2.65 fF of wiring (3 fF estimated before), each bitline 10.9 fF (20 fF estimated for sixteen cells), each row plate 1.2 fF inside the bank, clk 13.4 fF and row_en 9.3 fF.
The column keeps its 4 fF estimate for each row plate's wire from the bank to the core.

The testbench ``benches/rows.sp`` writes the pattern 0xA5 (row 0 first: 1 0 1 0 0 1 0 1) into the extracted bank on eight back-to-back clocks at 160 MHz, raises every a and then row_en, and reads the eight row plates two periods later.
It then writes the complement back to back and reads again.
Every cell starts from the complement of the first pattern by initial condition, so every write flips its cell.
wsel and wbit change 0.5 ns after each rising edge, earlier than the 1.5 ns of the column's modelled sequencer, so the word line must fall at the edge before they move.
Every input passes 1 kΩ and a kit buffer on vddg (buf_1 for wsel and buf_8 for row_en, as in the column), pd_hold is held low by a buffer on vaon, and each row plate is loaded by one 1.5 µm MIM unit and 4 fF.
A bit is read right only within 10% of its rail, and a measure that fails counts as a wrong bit.
The row rows_write_read holds ``rows.bit_errors`` to 0 at every corner.
The planted fault activation_pins_swapped types the labels of a3 and a4 in each other's places, and LVS must find it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Run
   * - rows.bit_errors
     - 0 at tt, ss, ff, sf and fs
     - ``signoff run signoff/pavic_rows.toml -j 2`` ending in SIGNOFF PASS, commit 9380ede, 2026-12-20
   * - DRC (KLayout and Magic), LVS
     - no error, 174 devices and 31 ports match
     - the same run
   * - activation_pins_swapped
     - caught by LVS
     - the same run

With both banks extracted, the column met every row in single runs of ``signoff sim signoff/pavic.toml BENCH --corner C -j 1`` at commit 9380ede on 2026-12-20.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Result
   * - convert
     - tt
     - 0 wrong codes in 8, start to done 44.94 ns
   * - pdwrite
     - fs
     - 0 wrong codes, start to done 44.97 ns
   * - powerdown
     - ff
     - 7.97 nA, stored nodes within 9.7e-6% of their rails
   * - powerdown, vaon 1.62 V
     - ff
     - 9.38 nA
   * - convert
     - fs
     - 0 wrong codes in 8, start to done 44.97 ns
   * - convert
     - ss
     - 0 wrong codes in 8, start to done 45.03 ns
   * - transfer
     - tt
     - 0 errors in 33 conversions (every count and a read-back), start to done 44.94 ns
   * - wake
     - ss
     - 0 wrong codes, peak vdd current 25.99 mA
   * - power
     - tt
     - 420.97 µW at 20 MS/s, 0 wrong codes

The extracted banks add about a tenth to a conversion run's time: the convert bench at tt took 244 s against 221 s for commit af0e62a, both run on the same shared host on 2026-12-20.

Header
------

The header (``xschem/pavic_header.sch``, drawn by ``layout/pavic_header.tcl``) connects vdd to the gated rail vddg through two high-threshold PMOS switches, carries the gated rail's decap, and holds the pd_hold flops on vaon.
Its ports are those of the first build: vdd, vddg, pd, clk, pd_hold, vaon and vss.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Role
   * - MHS
     - pfet_01v8_hvt, 11 fingers of 10/0.15 µm
     - small switch, starts the rail at about its saturation current
   * - MHEAD
     - pfet_01v8_hvt, 240 fingers of 10/0.15 µm
     - main switch, about 1.5 Ω at ff
   * - MPS, MNS
     - 1/0.15 µm each
     - small switch's gate driver, on vdd
   * - MPG2
     - 4/0.15 µm
     - main gate pull-up, on vdd
   * - MNW
     - 6/1 µm
     - main gate pull-down from pd falling
   * - MNG2
     - 4/0.15 µm
     - main gate pull-down once pd_hold has fallen
   * - MDECAP
     - nfet_01v8, 20 fingers of 10/4 µm (6.3 pF)
     - gated-rail decap
   * - MPD
     - 1/0.15 µm
     - holds vddg at vss while pd is high
   * - kit cells on vaon
     - inv_2, two nor2_2, two dfrtn_1, inv_4
     - pdb, clock gate, the two falling-edge pd_hold flops reset by pd, pd_hold driver

Turn-on
~~~~~~~

When pd falls, pdb rises and the small switch's gate falls within 1 ns of pd at ss, so MHS charges the rail at about its saturation current.
The main switch's gate is lowered by MNW alone, a long device whose current spreads least over the corners.
It reaches the main switch's threshold about 1.5 ns (ff) to 3.5 ns (ss) after pd, when the small switch has lifted the rail most of the way, and then falls against MHEAD's own gate-drain capacitance, which limits the current that the main switch adds.
Once pd_hold has fallen, MNG2 pulls the gate to ground, so the main switch is fully on for every conversion.
In power-down, MPS and MPG2 hold both gates at vdd, on vdd rather than vaon for the reason given under Leaf schematics, and MPD holds vddg at vss.
MPD is driven by pd itself, so it lets go of the rail before pdb rises at wake-up.
Without it the clock, which keeps running in power-down, kicked the floating rail by about 12 mV at each edge through the column's clock loads and slowly pumped it up, and with it the kick is about 5 mV.

A limiter built from the kit's devices spreads over the corners as its devices do.
One-device runs at Vgs = Vds = vdd of each corner (scratch decks on 2026-12-20, not kept) gave a saturation current ratio between ff and ss of 2.2 for pfet_01v8_hvt at L = 0.15 µm, 1.6 for nfet_01v8 at L = 0.15 µm and 1.33 at L = 1 µm, which is why the main gate's pull-down is long.
The small switch sets the peak at every corner, and it was sized for a peak well under 20 mA at ff so that ss still settles within 1% in about 4 ns, ahead of pd_hold's earliest fall at 6.25 ns.

Clock gate
~~~~~~~~~~

The pd_hold flops count the falling edges of clkg = clk AND NOT pd, which two nor2_2 cells on vaon form: clkn = NOR(pd, clk) and clkg = NOR(clkn, pd).
Both NORs are held low while pd is high, so neither they nor the flops switch with the clock in power-down.
pd drives the first NOR's A input, whose PMOS sits at vaon, so the clock's PMOS only joins the stack's middle node to the held output.
With the clock on A instead, the clock's coupling into that node drew 51 nA (first NOR a nor2_1) and 85 nA (a nor2_2) from the rails at ff in the header bench, against 17 nA for the header as built (scratch decks of the extracted header with the gate spliced in from the kit's own cell netlists, 2026-12-21).

When pd falls with clk high, clkg rises one gate after pd and falls two gates after clk, so a falling edge soon after pd still gives the first flop a pulse that it takes.
When pd falls with clk low, clkg glitches until clkn rises, for about 70 ps, while both flops are still in reset: pdb, loaded by the switch gate drivers, is halfway up 0.19 ns after pd at ff, and the glitch is over 0.11 ns after pd, with its peak at 1.06 V (a header-alone scratch deck on the header extracted at commit d2ace99, pd falling 4.5 ns before a falling edge, 2026-12-21).
Header-alone sweeps of pd against a falling edge in 50 ps steps count the edge from 0.10 ns after pd at ff, 0.15 ns at tt and sf, 0.20 ns at fs and 0.25 ns at ss, and over a whole period in 0.25 ns steps pd_hold never falls before the second falling edge after pd and falls at it from 0.25 ns on, at every corner (scratch decks on the header extracted at commit d2ace99, pd and clk driven through 200 Ω and 50 Ω as in the column benches with 100 fF on clk, 2026-12-21).
In the column, copies of the wakeedge run deck with pd moved count an edge 0.30 ns after pd at every corner and miss one 0.25 ns after pd at ss (same day and commit).

Decap
~~~~~

The gated rail's droop is set by the main switch's resistance more than by the decap, because a plate edge lasts longer than the rail's RC.
On scratch copies of the wake bench on the schematic (2026-12-20), the first build's 400 µm switch with 38 pF drooped 24.6 mV at ff when the plates returned at the end of the count-15 conversion, and 93 mV with no decap.
With a 2400 µm switch the same edge drooped 17.4 mV with no decap, 15.5 mV with 6.3 pF and 14.4 mV with 12.6 pF.
The decap is 6.3 pF, and in the drawn header the worst droop is 12.7 mV at ff (table below).
A larger decap would only slow the wake, and the plan's other option, a decap on the vdd side that stays charged through power-down, can't be shown by a bench whose vdd is an ideal source.
With the loads' own 3.1 pF the rail then takes about 9 pF per volt, against 30 to 32 pF for the first build (charge from vdd over the wake in the same scratch runs).

Figures
~~~~~~~

Three benches wake the column from a long power-down with vddg and fg at 0 V, each with the cosimulated sequencer: wake with pd falling 1.5 ns before a falling clock edge and start 10 ns later, wakeheld with pd falling 1 ns before that edge and start already high, so that the conversion begins on the first rising edge after pd_hold falls, and wakeedge with pd falling 0.625 ns before a falling edge at the column's pins and start taken at the rising edge 10 ns after pd.
At 160 MHz that is the latest phase for which the falling edge after pd must count, and the bench checks the phase at the pins to 20 ps.
Each prints the peak vdd current over 10 ns from pd falling (peak_vdd_ma), the time after which vddg stays within 1% of vdd (vddg_settle_ns) and the lowest gated rail from E0 until the code is read (vddg_min_v).
The convert, transfer, fast, power and pdwrite benches print the same lowest gated rail over their conversions.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak from vdd (mA)
     - Within 1% after (ns)
     - Droop, wake (mV)
     - Droop, convert (mV)
     - Header alone in power-down (nA)
   * - tt
     - 11.2
     - 3.21
     - 9.7
     - not run
     - 0.76
   * - ss
     - 6.8
     - 4.14
     - 7.9
     - 8.6
     - 0.56
   * - ff
     - 14.4
     - 2.90
     - 12.1
     - 12.4
     - 16.8
   * - sf
     - 7.6
     - 3.94
     - 9.0
     - not run
     - not run
   * - fs
     - 9.0
     - 3.54
     - 8.0
     - not run
     - not run

The wake figures come from ``signoff sim signoff/pavic.toml wakeedge wake wakeheld --corner tt,ss,ff,sf,fs -j 8`` with the header of commit d2ace99 on 2026-12-21, which gave no wrong code in any of the three benches at any corner; wakeheld and wakeedge peak within 0.1 mA of wake and settle within 0.03 ns of it.
The convert figures come from ``signoff sim signoff/pavic.toml convert --corner ss,ff -j 2`` at commit a31d97b on 2026-12-20, with no wrong code and start to done at 45.03 ns (ss) and 44.90 ns (ff).
The header-alone figures come from ``signoff run signoff/pavic_header.toml`` at commit d2ace99, which ended in SIGNOFF PASS.
The whole column in power-down (``signoff sim signoff/pavic.toml powerdown --corner ff``, same header) draws 18.4 nA, and 17.5 nA with vaon at 1.62 V, with every stored node within 0.001% of its rail.
The droop is vdd minus wake.vddg_min_v or convert.vddg_min_v, and it is largest where the plates return at the end of a conversion.

pd_hold falls 0.57 ns (ff) and 1.34 ns (ss) after the falling clock edge at the column's clk pin in the wake bench, and 0.60 and 1.35 ns in the wakeedge bench (scratch copies of the wake run deck with pd_hold saved, and the wakeedge runs, header of commit d2ace99, 2026-12-21), where the first build's flops took 0.31 and 0.65 ns in their schematic.
The kit's own netlists of its cells carry no junction areas, and the extracted flops switch about twice as slowly: with the earlier and2_1 clock gate the same path took 0.78 ns at ss in the header's schematic.
The release still comes 1.8 ns ahead of the next rising edge at 160 MHz, and the sequencer's input constraint for pd_hold now spans 0.3 to 1.35 ns (see Sequencer flow).
The recovery checks of that release keep 0.73 ns of slack at the flow's slow corner.
With 1.4 ns the flow missed setup by 19 ps on an unrelated path, the ctl3 output against its 1.25 ns limit, because the changed constraint moved the timing-driven placement (flow bench runs at commit 7024b47 with the edited constraint, 2026-12-20), and 1.35 ns closes with 6 ps.

Layout
~~~~~~

The header is 135.7 × 30.4 µm (4131 µm², the bounding box of the GDS that ``make layout`` wrote at commits fa953bf and d2ace99, read with KLayout).
The pd_hold row of kit cells lies along the bottom on vaon, with a tap cell at each end, and its metal3 tracks carry pd and clk in from the left edge and pd_hold out at the right, with clkg on a fourth track just above the row.
Above it a substrate tap runs under the NMOS band: the NMOS gate drivers and MPD at the left and the decap under the main switch, its stripes joined by one metal1 bar to vss and its gates by another to vddg.
The PMOS band on top shares one n-well on vdd with a tap strip along its top edge, 14.6 µm from the row's vaon n-well (the kit's n-well spacing is 1.27 µm).
It holds the small switch at the left, the two PMOS gate drivers, and the main switch.
Each switch is drawn as one multi-finger device whose sources carry metal1 on the upper part of their stripes and drains on the lower part, so a metal1 bar joins every source and another every drain, each under a metal2 strap with a row of vias.
The vdd strap (port vdd) covers the sources and the well tap, the main switch's drain strap is port vddg and reaches the decap's gate bar through five metal2 drops, and the small switch's drain strap joins it on metal3.
Wire resistance is not extracted, so the 115 µm straps are shown as capacitance only.

Crossed corners
---------------

The locked corners pair slow devices with low supply and cold, and fast devices with high supply and hot.
Each block's shortest bench was also run once, outside CI, at the crossings that the specification's ranges allow.
The column benches (wake, powerdown, pdwrite) and the core benches (reset, offset with 30 mismatch samples) ran with ``signoff sim`` and ``--at`` on a scratch copy of the configuration with two extra corners for the crossed resistor and capacitor settings, on 2026-12-20, with the core as its schematic and the header as it was before its gate pull-up moved to vdd.
The reset bench and a nominal offset run were then repeated on the extracted core of commit bd92ff5 (the last two columns).
Every row met its limit in every case of the table.

.. list-table::
   :header-rows: 1

   * - Case
     - wake, wrong codes
     - pd current (nA)
     - pd retention (%)
     - pdwrite, wrong codes
     - reset settling (step)
     - cmp error, 30 samples (step)
     - reset settling, extracted (step)
     - cmp error, extracted (step)
   * - ss, 1.62 V, 85 C
     - 0
     - 3.4
     - 8.1e-6
     - 0
     - 0.0031
     - 0.092
     - 0.0032
     - 0.014
   * - ss, 1.98 V, 0 C
     - 0
     - 4.8
     - 5.4e-6
     - 0
     - 0.00004
     - 0.100
     - 0.0010
     - 0.045
   * - ff, 1.62 V, 85 C
     - 0
     - 6.3
     - 1.2e-5
     - 0
     - 0.0008
     - 0.170
     - 0.0006
     - 0.057
   * - ff, 1.98 V, 0 C
     - 0
     - 3.9
     - 2.9e-6
     - 0
     - 0.0029
     - 0.111
     - 0.0017
     - 0.064
   * - ss, resistors and capacitors low
     - 0
     - 3.5
     - 1.1e-5
     - 0
     - 0.0026
     - 0.193
     - 0.0105
     - 0.271 (30 samples)
   * - ff, resistors and capacitors high
     - 0
     - 7.6
     - 7.3e-6
     - 0
     - 0.0041
     - 0.154
     - 0.0024
     - 0.045
   * - tt, vdd 1.98 V, vaon 1.62 V
     - 0
     - 38.0
     - 1.3e-5
     - 0
     - 0.0015
     - 0.057
     - not run
     - not run
   * - tt, vdd 1.62 V, vaon 1.98 V
     - 0
     - 2.2
     - 2.9e-6
     - 0
     - 0.0011
     - not run
     - not run
     - not run

The limits are 0 codes, 200 nA, 10%, 0.05 step and 0.3 step.
The extracted columns are nominal runs without mismatch, except where the cell says 30 samples.
In the unequal-rail cases the core benches ran at tt with vdd at the case's value, because the core has no vaon.
The offset bench with 30 samples at tt, vdd 1.62 V and vaon 1.98 V was not run, for lack of time.

One more crossing failed: ff at 1.98 V and 85 C with vaon at 1.62 V drew 8.0 µA in power-down, because the header's gate pull-up ran on vaon (see the design failures).
After the fix the same case draws 8.5 nA in the CI run of 2026-12-20 at 04:29 UTC (.ci/run on a clean clone of commit 0a4fd29), and it is kept as the project row pd_current_vaon_low.
With vdd at 1.62 V and vaon at 1.98 V, ff and 85 C draw 119 nA, mostly from vaon, through the high-threshold PMOS gates on vaon that receive pd and clk at vdd level. That case meets its limit with 40% to spare and was not changed.
With the first build's header, the wake bench read a peak current from vdd of 25.9 mA (ss) to 56.3 mA (ff) at the locked corners, and up to 56.3 mA in the crossed cases (see Header for the drawn one).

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

Other block figures: with the first build's header the gated rail woke within 1% in 4.0 ns at ss and 3.7 ns at sf, a plate edge drooped it by 16.3 mV at worst (ff) and the header leaked 2.3 nA alone at ff (see Header for the drawn one).
One bitcell leaks 0.045 nA, a bitcell writes in 0.28 ns at fs, and the strobe follows the falling clock edge by 0.54 ns at tt and 0.81 ns at ss.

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

Power
-----

The power bench (``benches/power.sp``) runs the sequencer as its synthesized netlist of sky130_fd_sc_hd cells in transistors, in place of d_cosim, so the active power counts every transistor of the column and of its sequencer.
``make rtl`` converts ``build/rtl/pavic_seq_syn.v``, the netlist that the other benches cosimulate, into the subcircuit ``build/rtl/pavic_seq_syn.spice`` with ``benches/verilog_to_spice.py``.
The converter connects each pin by name in the port order of the PDK's cell library (``sky130_fd_sc_hd.spice``), and stops on a cell or pin it can't place.
Yosys writes row_en and ofs as one net, so the converter joins the two ports by a 1 Ω wire.
``spice/pavic_seq_cells.spice`` wraps it as the subcircuit pavic_sequencer, the name and ports of the cosimulation view in ``spice/pavic_seq_cosim.spice``, so the power bench shares the harness ``benches/column_top.spice`` with the other column benches and differs from them only in the view it includes.
signoff drops any copy of a kit cell that a deck carries and supplies the cells from the PDK's library, so they run on the corner's device models.
The run's netlist holds all 25 cell types of the sequencer, the two clock gates among them.

The cells' VPWR and VPB are on the gated rail through the 0 V source vsequencer, and VGND and VNB on vss, so the bench reads the sequencer's current apart from the supplies.
The sequencer sees the real clk, pd_hold and cmp, and its outputs drive the column's kit buffers directly.
Its flops start from an operating point with pd high and the gated rail at 0.10 V.
pd_hold holds their resets while the rail rises after pd falls at 3 ns, and pd_hold falls at 11 ns.
In a scratch 30 ns run of the bench on 2026-12-20, with the sequencer of commit d498951, every register output that it saved (rst, row_en, ctl0, ctl4, wsel0, wsel5, code0, code3, done, busy, trial4 and plates) was at its reset value by 6 ns.

The stimulus stores 16 seeded random weights by initial condition and runs nine conversions of seeded random activations, one every eight clocks at 160 MHz (20 MS/s).
Until commit d7bb9e9 it wrote those weights first, which made the run 94 ns longer and took it to 599.6 s in the CI run of 2026-12-20 at 22:02 UTC (.ci/run on a clean clone of commit d7bb9e9), at the 10-minute aim for a single run.
With the weights stored, ``signoff sim signoff/pavic.toml power --corner tt`` gave 437.60 µW and 79.03 µW for the sequencer, against 437.71 µW and 79.05 µW in that CI run, with no wrong code.
Run alone on the same host on 2026-12-20, the bench took 428.4 s with the weights stored and 527.7 s at commit d7bb9e9, whose figures it repeated exactly.
With the header of commit d2ace99, whose clock gate is two nor2_2 on vaon in place of an and2_1 (see Header), the same command gave 441.94 µW and 79.17 µW for the sequencer on 2026-12-21, 4.3 µW more in all, 0.1 µW of it in the sequencer, with no wrong code.
The write path still runs in transistors after the window, where every zero weight is written to 1.
Power is averaged from the first conversion's E0 to the ninth's, over eight conversions, and the bench prints power.active_uw (both rails), power.sequencer_uw (vdd times the sequencer's current), power.energy_pj (energy per conversion) and power.vddg_min_v (the lowest gated rail in that window).
After the window every weight is written to 1 and counts 16 and 15 are converted, so each code bit is seen high and low.
The codes of all 11 conversions are checked (project row power_codes), so a miswired netlist fails the bench.
A scratch copy of the wrapper with code0 and code1 swapped gave two wrong codes (count 5 read as 6 and count 2 as 1) in a ``signoff sim`` run at tt on 2026-12-20.

The table gives ``signoff sim signoff/pavic.toml power --corner tt`` on 2026-12-20 with the sequencer of commit 23195a9, whose registers sit mostly behind clock gates (see Sequencer flow), and with that of commit d498951, whose 36 flops saw every edge.
Both runs have the core extracted and the other blocks as schematics.
The last column is a scratch copy that ran the same stimulus with the cosimulated sequencer of commit d498951.

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors, commit 23195a9
     - Transistors, commit d498951
     - d_cosim, commit d498951
   * - Active power, both rails (µW)
     - 420.5
     - 481.8
     - 340.0
   * - Sequencer's share (µW)
     - 79.2
     - 142.7
     - not simulated
   * - Energy per conversion (pJ)
     - 21.0
     - 24.1
     - 17.0
   * - Lowest gated rail in the window (V)
     - 1.7874
     - 1.7874
     - 1.7891
   * - Start to done (ns)
     - 43.74
     - 43.62
     - 44.44
   * - Wrong codes, 11 conversions
     - 0
     - 0
     - 0
   * - CPU time (s)
     - 427
     - 449 to 480
     - 101

The total meets the specification's 600 µW with 179 µW to spare, and the sequencer's share is below the 100 µW that the plan allots it.
The column alone draws 341.3 µW in the run of commit 23195a9 and 339.1 µW in that of commit d498951 (the total less the sequencer's share).
The CI run of 2026-12-20 at 04:29 UTC (.ci/run on a clean clone of commit 0a4fd29) gave 337.4 µW with the cosimulated sequencer and a 100 ps step, and a scratch rerun of that deck gave 337.36 µW.
The flow bench's estimate for the routed sequencer at 160 MHz is 175.1 µW (see Sequencer flow), about twice the transistor figure, and with the column's 341.3 µW it would give 516 µW.
The two differ in their netlists (the flow's is routed with its parasitics, the bench's has no wiring and no junction areas) and in their activity (the flow's workload decides at random after every falling edge).

The transistor sequencer's clock-to-output is shorter than the delay that d_cosim models, so done rises earlier than in the column benches, and no code changed.
The power stimulus caps the step at 200 ps.
Against 100 ps on the same stimulus the total moved by 0.6 µW, the sequencer's share by 0.3 µW and start to done by 0.001 ns, and the run took 16% less CPU time (449 s against 537 s).
The run takes about three times as long as with d_cosim, and adds about 5 CPU-minutes to CI.

The PDK's cell netlists give their MOSFETs no junction areas (ad, as, pd and ps), so the drains of the sequencer's cells, like those of the column's kit buffers, carry no junction capacitance.
A scratch run with the sequencer of commit d498951, whose cells were given W × 0.29 µm drains and sources with their perimeters, more than their shared diffusions really have, raised the sequencer's share to 167.2 µW and the total to 508.1 µW.
That is the upper end of the missing junction load, and the total still meets its limit.

Sequencer flow
--------------

``flow/run_flow.sh`` takes ``rtl/pavic_seq.sv`` through the kit's stock OpenROAD-flow-scripts flow for sky130hd, from synthesis through detailed routing to the final report, and then prints the figures of the flow bench.
Run it with ``signoff sim signoff/pavic.toml flow`` or ``make flow``.
It writes into the bench's run folder, or into ``build/flow`` when you run it by hand, and gives ORFS a copy of ``flow/config.mk``, ``flow/pavic_seq.sdc`` and ``flow/pavic_seq_cts.tcl`` there, so nothing is written beside the sources or under the flow's installation.
The flow runs on one core (``FLOW_CORES`` sets another count).
After the flow, ``flow/figures.tcl`` times the routed design in one OpenROAD session and ``flow/flow_figures.py`` picks the worst figures from its log (tested in ``tests/test_flow_figures.py``).
The run of the flow bench at commit 23195a9 took 140 CPU-s and 138 s of wall time on one core.

The sequencer keeps most of its registers off the clock.
Only the conversion state and the falling-edge plate register see every edge, and two kit clock gates (sky130_fd_sc_hd__dlclkp) clock the other registers only when they load.
The gates' enables are latched while clk is low, so a gated register loads at the rising edge after its enable is set.

.. list-table::
   :header-rows: 1

   * - Registers
     - Bits
     - Clock
     - Loads
   * - busy, trial, ctl
     - 11
     - clk, rising edge
     - every edge
   * - plates
     - 1
     - clk, falling edge
     - every edge
   * - write, wsel, wbit
     - 18
     - write_clk (dlclkp_4)
     - at a write request while idle, and at the edge after it, which clears wsel
   * - code, done
     - 6
     - result_clk (dlclkp_2)
     - at the start (cleared) and at the last trial
   * - rst
     - none
     - none
     - the inverse of busy
   * - row_en, ofs
     - none
     - none
     - busy AND plates

cmp passes one kit a21oi gate on its way to each ctl register, and the gate's other inputs settle early, from the registers.
The testbench and the cosimulation run the netlist with a 1 ps delay in every kit flop (``UNIT_DELAY``), so the registers behind a clock gate, whose clock is one gate later, load the values from before the edge as they do in silicon.
Without it, Icarus would order the two by the events of one time step alone.

Timing is checked at sky130_fd_sc_hd__ss_100C_1v60 and sky130_fd_sc_hd__ff_n40C_1v95 (``CORNERS = slow fast``) with a 5% derate on every cell and net, early and late, and a 5 ns clock, the 200 MHz of the fast bench.
The configuration departs from the platform's defaults in four places.

- No clock tree is built. ``flow/pavic_seq_cts.tcl`` replaces the tree builder for this run, so the clock port drives the 12 free-running registers and the two clock gates, and each gate drives its own registers. The stock builder put three to five buffers ahead of every register and delayed ctl by about 1.0 ns (see the design failures). The clock port then carries 14 clock pins and their wiring, 46 fF in the routed design, which the column's clock must drive, and the constraints give clk a 0.05 ns edge at the port.
- Set-type flops are used for ctl alone, the only register that resets to 1. dfstp_1 leaves about 0.3 ns later than dfrtp_1 at ss, but its setup time is half as long (0.14 against 0.28 ns in the flow runs) and it needs no inverter before D or after Q. In scratch flow runs the trial loop below took 1.60 ns of the sequencer with dfstp_1 and 1.65 ns with dfrtp_1, its two inverters and a multiplexer in place of the a21oi gate.
- The flow adds no port buffers (``DONT_BUFFER_PORTS``), because a kit buffer of the column follows every output, and this saves about 0.2 ns on each output.
- Setup repair aims at 0.05 ns of slack (``SETUP_SLACK_MARGIN``), because the trial loop leaves only picoseconds and repair otherwise stops at zero.

The constraints follow the column, and the table names the run behind each figure.
The scratch runs are ``signoff sim`` runs of copies of the column benches on 2026-12-20, with the core extracted, in which only the saved nodes and the sequencer's output delays were changed (the delay of the d_cosim instance, or one digital delay per output group). They are not kept in the project.

.. list-table::
   :header-rows: 1

   * - Ports
     - Timed against
     - Delay (ns)
     - Source
   * - start, we, waddr, wdata
     - rising edge
     - 0.5 to 2.5
     - The column benches change them 0.5 ns after a rising edge, and the logic testbench at the falling edge.
   * - cmp
     - falling edge
     - 0.6 to 2.14
     - 0.67 ns at the earliest (wake bench copy at ff), and up to 2.133 ns during the trials in the fast bench copy at ss with ctl 1.25 ns late (table below).
   * - pd_hold
     - falling edge
     - 0.3 to 1.35
     - The drawn header's flops release it 0.57 ns (ff) to 1.35 ns (ss) after a falling edge (see Header), and the first build's released it 0.31 to 0.65 ns after. Its release is checked for recovery and removal. Its rise, while pd is high and the outputs are isolated, is not timed.
   * - ctl
     - either edge
     - within 1.25
     - The trial loop below.
   * - row_en, ofs
     - either edge
     - within 2.0
     - Fast bench copy at ss: no wrong code with these 2.0 ns late and the other outputs 1.5 ns late.
   * - every other output
     - either edge
     - within 1.5
     - Fast bench copies at ss: no wrong code with every output 1.5 ns late, two wrong codes (count 8 read as 7, 15 as 16) with 1.55, 1.6 and 2.0 ns.

The trial loop sets the timing.
A trial's ctl bits leave the sequencer after a rising edge and move their plates and fg, the latch is strobed about 0.8 ns after the next falling edge, and its decision must reach the ctl registers before the following rising edge.
The later the plates move, the smaller the latch's input at the strobe, and the later cmp changes.
The fast bench copies at ss gave these latest changes of cmp during the trials, counted from the falling edge (only the decisions that changed cmp can be seen).
In the rows marked "others 1.5" every other output was 1.5 ns late, and in those marked "as routed" rst and code were as late as ctl, row_en and ofs 1.35 ns and wsel and wbit 1.45 ns.

.. list-table::
   :header-rows: 1

   * - ctl delay (ns)
     - Other outputs
     - Latest cmp change (ns)
   * - 0.8
     - as ctl
     - 1.710
   * - 1.0
     - others 1.5
     - 1.916
   * - 1.1
     - others 1.5
     - 2.005
   * - 1.15
     - others 1.5
     - 2.041
   * - 1.2
     - as routed
     - 2.094
   * - 1.25
     - as routed
     - 2.133
   * - 1.3
     - others 1.5
     - 2.199
   * - 1.5
     - as ctl
     - 2.46

Across the rows, cmp comes back about 3.4 ns after ctl leaves, wherever ctl leaves.
The sequencer then has 1.6 ns in each period for ctl to leave and for cmp to pass its gate and meet the setup time of the ctl registers.
The constraints take the row at 1.25 ns with cmp at 2.14 ns.
In the flow bench, ctl leaves within 1.242 ns against its 1.25 ns, and cmp takes 0.20 ns through its gate and meets the 0.14 ns setup time with 0.02 ns to spare, so the loop closes with about 0.03 ns at ss_100C_1v60.
That is all the margin there is, so a later ctl, a slower gate or a slower column opens the loop again.
The fast bench alone cannot show the loop, because its cosimulated sequencer samples cmp through a 1 ps bridge with no setup time.

The figures below are from ``signoff sim signoff/pavic.toml flow`` on 2026-12-20 at commit 23195a9.
The clock-to-output is counted from the clock edge at the clk pin to the output pin, at the slow corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - Routing DRC violations, antenna violations
     - 0, 0
   * - Worst setup slack, slow and fast corner (ns)
     - 0.0079, 0.2223
   * - Worst hold slack, slow and fast corner (ns)
     - 0.1411, 0.1817
   * - Clock-to-output of ctl (ns)
     - 1.184 to 1.242
   * - Clock-to-output of rst, row_en and ofs (ns)
     - 0.975, 1.150, 1.150
   * - Clock-to-output of code and done (ns)
     - 1.223 to 1.234
   * - Clock-to-output of wsel and wbit (ns)
     - 1.385 to 1.417
   * - Power at 160 MHz, tt_025C_1v80 (µW)
     - 175.1
   * - Cells, area, die
     - 114 cells, 1503 µm², 64.9 × 64.9 µm

The column benches model the sequencer's clock-to-output as the one delay of the d_cosim instance, which is the latest output of this run (wbit, 1.417 ns) rounded up to 1.5 ns.
The convert and fast benches at ss gave no wrong code with it, and start to done took 45.03 and 36.28 ns (``signoff sim`` at commit 23195a9).
The convert bench at tt, ff, sf and fs, the pdwrite bench at tt and fs and the wake bench at ss gave no wrong code with it either (``signoff sim`` of the same decks on the same design, the convert runs under scratch configuration names so they could run side by side).

The flow's slow Liberty is the hot one (100 C).
On the same routed design, sky130_fd_sc_hd__ss_n40C_1v60 gives a setup slack of −0.198 ns, because the kit's flops are slower cold at 1.60 V and ctl then leaves 1.45 ns after its edge (a scratch OpenROAD session on the flow bench's results, not kept).
The kit has no slow Liberty at the specification's 0 C, which lies between the two, and the column's figures in the tables above are at 0 C.
A scratch flow run at commit 8f0ba72 with a 6.25 ns clock (160 MHz) and ss_n40C_1v60 as its slow library, with the constraints unchanged, met every register check and missed only the 1.25 ns output limit of ctl, which left within 1.41 ns.
That limit belongs to 200 MHz, because at 160 MHz the convert bench at ss gave no wrong code with every output 2.0 ns late, so the sequencer meets 160 MHz at both slow libraries and 200 MHz at the hot one alone.
The datasheet therefore specifies clk up to 160 MHz.

The constraints treat the clk port as the column's clock reference, as the benches do, where one 50 Ω source with 50 ps edges drives the column and the sequencer alike.
A second scratch flow run at commit 8f0ba72 gave the clk port a sky130_fd_sc_hd__clkbuf_8 as its driver, which delays the sequencer's clock alone against that reference, and setup then missed by 0.154 ns at 200 MHz.
The column and its sequencer must therefore take their clock from one point, so that a buffer ahead of it delays the launch of ctl, the strobe and the capture of cmp alike.

The power comes from OpenSTA's ``report_power`` at the typical Liberty (the flow's own libraries are slow and fast, so the typical one is read beside them), with the clock set to 6.25 ns and the parasitics of the routed design.
The activity is read from a VCD of ``flow/pavic_seq_power_tb.sv`` on the routed netlist with the kit's functional cell models, so glitches are not counted.
That workload converts once every eight clocks at 160 MHz (20 MS/s), as the power bench does, with a random decision after every falling edge and no writes.
The registers take 114.8 µW, the clock network (the clock gates and the clock nets) 13.0 µW and the other gates 47.3 µW, against 262, 150 and 58 µW for the sequencer of commit e5e9b6a, whose 36 flops all saw every edge through two levels of clkbuf_8.

The logic bench (``tb/run_logic.sh``) runs the testbench on the RTL and on ``build/rtl/pavic_seq_syn.v``, both with the kit's functional cell models, because the RTL places the kit's clock gates and a21oi gates itself, prints each run's result, and sums the failures and unknown output bits of both.
It builds nothing, and it fails when the netlist is missing.
Beside the earlier cases, the testbench holds start high from E0 until the rising edge after done, where the next conversion begins, and it models the header's pd_hold flops to give a write and then a start in the cycle in which pd falls.
It checks that the requests at the edges before pd_hold falls are ignored, that the weights are unchanged, and that the first rising edge after pd_hold falls takes the request.
It also checks that wsel changes only while clk is high, because the word lines follow wsel while clk is low.
Both runs gave 0 failures and 0 unknown outputs in ``signoff sim signoff/pavic.toml logic`` on 2026-12-20 at commit 23195a9, in 1.9 CPU-s.
With ``tests/faults/sar_keeps_on_zero.patch`` applied to a scratch copy, the RTL run failed 1001 checks and the netlist run, synthesized again, 1001 too.

Benches
-------

Every bench except logic and model is a plain ngspice deck run by ``signoff``.
The column benches include the column, one view of the sequencer (its cosimulation, or its kit cells in the power bench), the common harness ``benches/column_top.spice`` and a stimulus file that ``benches/stimulus.py`` writes into ``tests/cases/``.
The harness feeds the sequencer from the gated rail through the 0 V source vsequencer, which the power bench reads.
``benches/measure.py`` reads the waveforms each deck writes and prints the figures.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Corners
     - Runs
     - Time of each run (s)
   * - convert
     - 32 back-to-back writes, eight conversions with counts 0, 1, 7, 8, 9, 15, 16 and 0, start one period ahead of its edge, a changed just after each done
     - all five
     - 5
     - up to 188
   * - transfer
     - every count from 0 to 16, then pattern 0x5A3C written and read back by 16 one-hot conversions
     - tt
     - 1
     - 533
   * - wake
     - gated rail and fg at 0 V, pd falls 1.5 ns before a falling edge, start 10 ns later, count 15, peak vdd current printed
     - all five
     - 5
     - up to 29
   * - wakeheld
     - as wake, with pd falling 1 ns before the falling edge and start held high through the wake-up
     - all five
     - 5
     - up to 36
   * - wakeedge
     - as wake, with pd falling 0.625 ns before a falling edge at the column's pins, checked to 20 ps, and start taken at the rising edge 10 ns after pd
     - all five
     - 5
     - up to 44
   * - idle
     - wake-up from a long power-down, then the reset closed with no start, both rails averaged over 100 ns
     - all five
     - 5
     - up to 50
   * - powerdown
     - pd high, clk at 160 MHz, cells holding 0xC3A5, gated rail at 0 V, average from 100 to 200 ns
     - all five, and ff with vaon at 1.62 V
     - 6
     - up to 48
   * - offset
     - core alone, test plate searched after a low and after a high decision in two to eight passes, guided by x1 − x2, then one latch-delay pass (see Offset bench search)
     - all five, 30 samples each
     - 150
     - up to 17
   * - reset
     - core alone, reset from fg at 0 V and at Vg, from ±16.5-step residuals, and a one-unit step with the reset closed
     - all five, and tt, ss, ff in the core's configuration
     - 8
     - up to 25
   * - power
     - weights stored by initial condition, nine conversions of seeded random patterns, one every eight clocks (20 MS/s), then the zero weights written to 1 and counts 16 and 15, with the sequencer in transistors
     - tt
     - 1
     - 511
   * - fast
     - the convert stimulus at 200 MHz
     - ss
     - 1
     - 167
   * - pdwrite
     - row 3 written last, pd raised 1 ns after the next rising edge for 40 ns, then read back
     - tt, fs
     - 2
     - up to 89
   * - model
     - block runs of one unit and of the comparator's input stage, and two transients of the core at trial 8 (see Model)
     - all five
     - 5
     - up to 7
   * - logic
     - the sequencer's self-checking testbench in Icarus, on the RTL and on the synthesized netlist
     - none
     - 1
     - about 1
   * - flow
     - the sequencer through the stock OpenROAD flow, then its timing, antenna check and power (see Sequencer flow)
     - none (its own slow and fast libraries)
     - 1
     - 132
   * - rows
     - extracted row bank alone, pattern 0xA5 and its complement written back to back and read at the row plates (see Weight rows)
     - all five, in the row bank's configuration
     - 5
     - up to 42
   * - header
     - extracted header alone in power-down, clock running
     - tt, ss, ff, in the header's configuration
     - 3
     - up to 11

The times are from the CI run of 2026-12-20 at 22:45 UTC (.ci/run on a clean clone of commit 09a7f2c), with eight runs sharing eight cores, each from the run's command file to the last file it wrote in the build tree.
The wakeedge bench came after that run, and its time is from ``signoff sim`` of the three wake benches at every corner with eight runs sharing the cores (2026-12-21, header of commit d2ace99).
The whole of .ci/run took 18.7 minutes and 92 CPU-minutes (5391 s of user and 108 s of system time), including the planted faults and the three drawn blocks' configurations.
The runs of the column's configuration add up to 84 minutes, of which the offset bench's 150 runs take 28, the convert bench's five 15, and the transfer and power benches, the two longest single runs, 8.9 and 8.5.
The CI run of 2026-12-20 at 23:17 UTC on a clean clone of commit 554d216, whose benches differ only in the offset bench's printed step, took 20.8 minutes and 106 CPU-minutes on the same host, with every row's figure unchanged, and its transfer run took 646 s, over the 10-minute aim for a single run (see the design failures).
The CI run of 2026-12-20 at 22:02 UTC on a clean clone of commit d7bb9e9, whose power bench still wrote its weights, took 20.0 minutes and 94 CPU-minutes, with the power bench at 599.6 s (see Power).

``make transfer-corners`` runs the transfer bench at every corner, one after another, for the datasheet's transfer plot.
At commit 1e9f4cb on 2026-12-20 it gave no wrong code in the 33 conversions of any corner, with start to done at most 44.93 (tt), 45.03 (ss), 44.92 (ff), 44.96 (sf) and 44.99 ns (fs), and took about 5 minutes a corner.

The column benches run with KLU, a 100 ps step cap and XSPICE's trtol restored to 7 (``[spice]`` in ``signoff/pavic.toml``).
The power-down bench keeps a 20 ps cap, because its 100 ns average of a few nA read 18.5 nA at ff with 100 ps against 7.4 nA with 20 ps, and it runs with reltol = 1e-5 (see the design failures).
The core benches keep a 50 ps step cap, with trapezoidal integration in the reset bench and gear in the offset bench, whose latch-delay pass alone runs at 100 ps.
Gear and seven bisection passes in place of eight moved the worst error of the offset bench at ss from 0.2402 to 0.2383 step, and its CPU time over the five corners fell from 152 CPU-minutes (CI run of commit bd92ff5 on 2026-12-20, which took 30.3 minutes and 191 CPU-minutes in all) to 89.

Offset bench search
~~~~~~~~~~~~~~~~~~~

The offset bench finds each trip on a grid of 1/128 step inside ±5/16 step.
A trip beyond 5/16 step ends in the outer cell and reads 0.309 step, so it still fails the 0.3-step row.
Both trials share each pass, and once the trial after a high decision is found, the remaining passes stop at 28.7 ns, after the other trial.
Each pass steps the test plate with ``alter``, because ``alterparam`` needs a reset, which parses the whole deck again, and runs with ``.option bypass=1``.

Every pass also guesses each trip from x1 − x2, read 50 ps and 300 ps before the latch clock crosses half the rail and extrapolated 0.375 ns ahead, because x2 is still recovering from the forced decision when the latch fires.
The guess divides by the slope of x1 − x2 near the trip, which is about −4.5 V per step at 1.62 and 1.8 V and −2.65 V per step at 1.98 V (ff).
Once two passes lie within four grid steps of each other, their own chord replaces that slope.
The next input of each trial is the untested edge of the grid cell that holds the guess.
The guess still misses by one or two grid steps in many samples, because the zero of x1 − x2 lies above the trip by a median of 0.7 to 0.9 grid step in trial 2 at tt, ff and sf and by 2 to 5 grid steps in trial 1 at ss.
Each decision that contradicts a guess therefore moves a bias by one grid step, doubled while it keeps going the same way.
Trial 2 starts with a bias of 0.6 grid step.
A guess outside the bracket steps in from the bracket's nearer edge by the same amount, and after six passes the search bisects.
The decisions alone place the trip, so a poor guess costs passes but never moves a figure.
A search that has not closed after twelve passes reports error_lsb = 1.

The latch-delay pass follows the search with a 100 ps step cap, which takes a third off that pass.
Its inputs lie 0.05 step past each trip, so its decisions do not change, but cmp_delay_ns reads up to 18 ps (tt) and 64 ps (ss) away from the 50 ps pass.
The printed step (step_mv) comes from pass 0 and the trial-1 input farthest from 0, which is often only a few grid steps out, so it reads up to 6% away from the previous bench's value, and up to 21% at ff.
No row uses either figure.

Search attempts
^^^^^^^^^^^^^^^

The bench was first a seven-pass bisection from ±0.5 step (commit af0e62a).
The table compares each later search with that bisection, run on the present design.
The CPU time was measured in pairs, because the host is shared.
The run decks of samples 1, 6, 11, 16, 21 and 26 of each corner, 30 in all, were taken from the run of commit 1cd596b, and ``ngspice -b`` ran each of them with each bench's control section straight after each other, with signoff's start-up file (``SPICE_USERINIT_DIR``) and three samples at a time.
The bisection's control section ran with ``.option method=gear`` and without bypass, as at af0e62a.
Without signoff's start-up file, ngspice reads a run deck without HSPICE compatibility and draws other mismatch samples (tt sample 1 read 0.0195 step in place of 0.0117), so a run deck must be rerun with ``SPICE_USERINIT_DIR`` set to the run's ``spice`` folder.
Attempts 2 to 4 were paired in one set on 2026-12-20 (the bisection took 777 s), and attempt 5 in another (625 s), so the load differed between the sets but not within a pair.
The figures were compared with those of ``signoff sim signoff/pavic.toml offset --corner C --samples 30 -j 2`` at commit 1cd596b for each corner C.
A figure counts as moved when error_after_low, error_after_high or error_lsb changed by more than 1e-5 step, because the previous bench printed grid values rounded to six digits.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Idea
     - Commit
     - CPU against the bisection
     - Figures moved
     - Largest move (step)
   * - 1
     - test 0, step outward by 1/16 step to 3/16 step, then bisect, with alter and bypass
     - d8078ff (the bench at 1cd596b differs only in comments)
     - 65.6% (410 s against 625 s)
     - none, it is the reference
     - none
   * - 2
     - guess each trip from x1 − x2 and test the edges of the guessed cell, latch-delay pass at a 100 ps cap
     - f106d51
     - 50.2% (390 s against 777 s)
     - 3 of 399 (133 runs)
     - 0.0078
   * - 3
     - start trial 2 with a 0.6-step bias, step in from the bracket's edge, print exact grid values
     - c81b7ab
     - 51.1% (397 s against 777 s)
     - 3 of 450
     - 0.0078
   * - 4
     - attempt 3 with a 70 ps step cap in the search passes
     - none (scratch copy of c81b7ab)
     - 44.9% (348 s against 777 s)
     - 34 of 90 (30 runs)
     - 0.0078
   * - 5
     - nominal slope from the supply, chord only from passes within four grid steps
     - 00b2a0c
     - 47.8% (299 s against 625 s)
     - 5 of 450
     - 0.0078

Attempt 5 is the bench, and the final commit of the branch changes only comments in its deck.
Against the bisection it took 46% of the CPU time at tt, 57% at ss, 41% at ff, 50% at sf and 44% at fs in the pairs above.
Counted in instructions under valgrind (``--tool=cachegrind --cache-sim=no``) on two of the same run decks, which the load does not change, tt sample 1 (three full passes) took 37.6% of the bisection's work (37.5 against 99.8 billion) and ss sample 6 (three full passes and four of trial 1 alone) took 57.1% (58.8 against 103.0 billion).
The ss corner, where trial 1's guess misses by the most, stays above half.
The figures of attempts 3 and 5 came from ``signoff sim signoff/pavic.toml offset --corner C --samples 30 -j 3`` at their commits, and those of attempts 2 and 4 from ``ngspice -b`` on the run decks of commit 1cd596b with their control sections, on 2026-12-20.
Attempt 4 was not kept, because the 70 ps cap moved 34 of the 90 figures of its 30 runs by one grid step, although a 70 ps pass costs only 0.84 of a 50 ps one.
Attempt 1 had read 65.5% in pairs on the core as drawn at d8078ff, and 59% (tt sample 1) and 74% (ss sample 10) in instructions counted under valgrind (``--tool=cachegrind``).

The table gives attempt 5 against the bench at commit 1cd596b for every corner, from the signoff runs above.
The passes are counted per run, the full ones first and then those that stop after trial 1.
The CPU time is that of the whole signoff command from ``/usr/bin/time``, with two runs at a time at 1cd596b and three at 00b2a0c, so it compares less closely than the pairs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Passes, 1cd596b
     - Passes, 00b2a0c
     - CPU, 1cd596b (s)
     - CPU, 00b2a0c (s)
     - Figures moved, of 90
     - Worst error (step)
   * - tt
     - 5.1 and 0.0
     - 2.9 and 0.1
     - 366
     - 232
     - 0
     - 0.0898
   * - ss
     - 5.0 and 1.6
     - 4.0 and 1.8
     - 515
     - 343
     - 1
     - 0.2383
   * - ff
     - 5.3 and 0.0
     - 3.3 and 0.5
     - 397
     - 250
     - 4
     - 0.1055
   * - sf
     - 5.5 and 0.0
     - 3.8 and 0.2
     - 499
     - 305
     - 0
     - 0.1367
   * - fs
     - 5.3 and 0.0
     - 3.7 and 0.1
     - 439
     - 292
     - 0
     - 0.0977

In all, the five corners took 36.9 CPU-minutes at 1cd596b and 23.7 at 00b2a0c.
The worst error of every corner is unchanged, and every figure that moved moved by exactly one grid step, 0.0078 step.
Each moved figure comes from a trip of trial 2, whose decision at one input depends on the decision of trial 1 in the same pass.
At ss sample 15, an input of 0.0234 step in trial 2 read high with trial 1 deciding low and low with trial 1 deciding high, and ff samples 10 and 26 behave the same way.
The trial-2 figure is therefore defined only to within one grid step, by whichever trial-1 input shared its deciding passes.

Several cheaper settings were measured on scratch decks and not used.
The operating point takes about 0.015 s of each pass (about 1%), so it is not worth computing once.
A 100 ps cap costs 0.65 of a 50 ps pass, while 200 ps and 1 ns cost no less, because each step then needs more iterations.
The core benches' own failure notes record that a 100 ps cap moved the error by 0.035 step, which rules it out for the search.
Every decision needs a full trial, because the history before each trial sets the error, and the bench's drivers cannot be dropped, because every device after a removed one draws another mismatch sample.

Model
-----

The model in ``model/pavic_model.py`` predicts the floating-node step from the unit capacitor, the parasitics of fg and the input stage of the comparator, and carries MIM mismatch, reset kT/C and comparator noise into a code-error estimate.
One row plate rising by V_plate moves fg by

.. code-block:: text

   Vstep = (C_row * V_plate + C_x2 * dV_x2) / C_TOT

   C_TOT = 47 * C_unit + C_plates + C_offset + C_fixed + C_x2 + (C_gg - C_gd) + (1 + A1) * (C_gd + C_x1)

where C_row is one unit with its plate's coupling to fg, C_plates the coupling of every plate to fg, C_offset the series pair seen from fg (its middle node's parasitic to ground in the lower leg), C_fixed the rest of fg's wiring, C_gg and C_gd the capacitance of inv1 and the reset switch at fg with x1 held and fg's charge per volt on x1, A1 inv1's gain at its trip point, and C_x1 and C_x2 the wiring from fg to x1 and x2.
The last term is the Miller term of the design review (finding R8), with the drawn fg-to-x1 wiring added to C_gd because x1 drives it in the same way.
The term C_x2 · dV_x2 is not in the plan.
Across the trip x2 swings almost rail to rail in the same direction as fg, and its 0.23 fF of wiring to fg then adds about 4% to the step.
The offset plate reaches fg through the pair, whose middle node also has its own parasitic to ground, so a rising offset plate moves fg by about 0.43 of a step rather than half.

Each parameter comes from a run at the corner being judged, and the table gives the run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - C_unit, and the grown side of a unit
     - one cap_mim_m3_1 of 1.5 µm and one of 3 µm, driven by an AC source (``model/block.sp``)
   * - C_plates, C_fixed, C_x1, C_x2, the middle node's wiring
     - the capacitor cards of the extracted core (``$SIGNOFF_NETLIST``)
   * - trip point, C_gg, C_gd, A1 (gm over gds), A2, the middle node's device
     - the devices of inv1, the reset switch, inv2, the latch inputs and the middle-node NMOS, cut from the extracted core, at an operating point found with the reset closed, then AC with fg or x1 driven and the other held (``model/block.sp``)
   * - dV_x2 and the level where x1 meets x2
     - a DC sweep of the same stage with the reset open, read at the trip ± half the model's step
   * - comparator noise (estimate)
     - .noise of inv1 and inv2 at their trip point, taken between x1 and x2 and divided by A1 · (1 + A2)

You run the model with ``signoff sim signoff/pavic.toml model --corner tt``.
The bench ``model/model_bench.py`` writes both decks into the run folder, runs them, and prints the figures.
The transistors' step comes from ``model/trial.sp``, a transient of the extracted core with its own plate drivers and the column's wiring estimate.
The reset opens at 1 ns, rows 0 to 6 and the offset plate rise at F0, bit 4 is tried and dropped, and bit 3 is tried, so T = 8.
Row 7 is low in one run and high in the other, and the step is fg(N = 8) − fg(N = 7) read at 13.8 ns, where the strobe of bit 3 would fall.
The clock is held high, so the latch stays in precharge and its kickback does not reach fg.
Neither side takes a figure from the other, and the bench exits non-zero when a deck fails or a figure is missing from its output.

Note that BSIM4's capacitances are not reciprocal.
The current into a held x1 for a volt on fg is 7.1 fF at tt, because in saturation the drain takes part of the channel charge, while fg's charge per volt on x1 is 1.2 fF.
The Miller term needs the second, and the block deck reads it by driving x1 with fg held.

The table is from ``signoff sim`` of the model bench at each corner on 2026-12-20, commit 4fdc6d4, with the core extracted.
The offset is in steps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model step (mV)
     - Transistors' step (mV)
     - Error (%)
     - C_TOT (fF)
     - Miller term (fF)
     - A1
     - Offset, model
     - Offset, transistors
   * - tt
     - 31.14
     - 31.12
     - +0.06
     - 346.7
     - 32.0
     - 11.3
     - 0.436
     - 0.427
   * - ss
     - 28.20
     - 28.31
     - −0.39
     - 422.2
     - 45.5
     - 14.7
     - 0.446
     - 0.453
   * - ff
     - 33.78
     - 33.75
     - +0.10
     - 282.4
     - 21.0
     - 8.3
     - 0.425
     - 0.409
   * - sf
     - 28.02
     - 27.99
     - +0.10
     - 346.7
     - 32.7
     - 11.3
     - 0.438
     - 0.431
   * - fs
     - 27.95
     - 27.94
     - +0.01
     - 348.0
     - 34.0
     - 11.7
     - 0.434
     - 0.421

The specification's limit is 10%.
The Miller term is 9.2% of C_TOT at tt, of which inv1 and the reset switch give 4.4% and the 1.37 fF of drawn wiring from fg to x1 the rest.
Without the x2 term the model's step would be 3.7% low at tt.
On a scratch copy at ss, reading fg at 16 ns instead of 13.8 ns moved the transistors' step by −0.45%, and a 20 ps step instead of 50 ps moved it by 0.01%.
Each run takes 7 to 9 s of CPU (user and system time of ``signoff sim``), of which the core's two transients take about 5 s.

Mismatch, noise and code errors
-------------------------------

The MIM mismatch is the one in the kit's combined models that every bench simulates, 0.47%·µm over the square root of the unit's area with each side grown.
The growth is read from the two unit runs (0.15 µm at tt, 0.245 µm at ss, 0.055 µm at ff), which gives 0.285%, 0.269% and 0.302% per unit.
The older stand-alone model file of the kit carries ten times that coefficient and is not used.
Reset kT/C on C_TOT is 0.109 mV at tt.
The comparator noise of inv1 and inv2 is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient.
It is 0.137 mV at tt, 0.107 mV at ss and 0.163 mV at ff, referred to fg and integrated from 1 kHz to 100 GHz.
A hand figure for inv1 alone, kT/(A1 · C_x1) with the 28.6 fF that x1 carries in the block run, gives 0.11 mV at tt.
KLU refuses .noise in ngspice 45, so the block deck switches to the sparse solver (``option sparse`` in its control block) before that analysis.

The comparator's error after reset is drawn once per chip from a normal distribution.
Its mean is the nominal error, which is the jump of fg when the reset opens in the core's trial run, less the fg level where x1 meets x2 in the DC sweep.
Its sigma comes from the device sizes and the kit's threshold mismatch coefficients, through the trip point of inv2 against that of inv1, divided by A1, and the latch's input pair, divided by A1 · (1 + A2).
Each trip point moves with its devices' thresholds weighted by their gm at the trip.
The reset switch's injection mismatch is left out, because by hand it is about 0.13 mV (0.004 step), taking half of each device's channel charge to fg.

The table compares this distribution with the offset bench's 30 mismatch samples per corner in the CI run of 2026-12-20 at 04:29 UTC (.ci/run on a clean clone of commit 0a4fd29).
The expected worst of 30 draws from the model's distribution and the sigma that would match the bench's worst come from a seeded sampling of those distributions with ``pavic_model`` (run on 2026-12-20, not kept).

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (step)
     - Sigma (step)
     - Expected worst of 30, model (step)
     - Worst of 30, offset bench (step)
     - Sigma matching the bench (step)
     - P(error beyond 0.5 step) with it
   * - tt
     - 0.046
     - 0.019
     - 0.085
     - 0.090
     - 0.022
     - below 1e-30
   * - ss
     - 0.069
     - 0.016
     - 0.102
     - 0.238
     - 0.083
     - 1.0e-7
   * - ff
     - −0.005
     - 0.024
     - 0.057
     - 0.105
     - 0.045
     - below 1e-27
   * - sf
     - 0.087
     - 0.021
     - 0.130
     - 0.137
     - 0.025
     - below 1e-30
   * - fs
     - −0.016
     - 0.020
     - 0.058
     - 0.098
     - 0.039
     - below 1e-30

The model agrees with the offset bench at tt and sf, and is low by a factor of about 2 at ff and fs and 2.4 at ss.
The offset bench reads the decision of the whole comparator in a transient, with the previous decision, the latch's kickback and the reset settling, which a DC estimate of the trip points leaves out.
Even with the bench's spread, an error beyond half a step is about 1 in 10 million chips at ss.

The code-error figure runs 100,000 seeded random activation and weight pairs (1,000 chips of 100 pairs, seed 1) through the five-step SAR of the model, with every unit drawn per chip, kT/C drawn per reset and the noise estimate drawn per trial.
No pair gave a wrong code at any corner in the runs of the table above, so the probability is below 1 in 100,000 (below 30 ppm with 95% confidence), against the specification's stretch limit of 1000 ppm.

Planted fault
-------------

The fault ``row_unit_drawn_larger`` (``tests/faults/row_unit_drawn_larger.patch``) draws the unit of bp7 1.7 µm square in the layout script, so row 7 carries about a quarter more capacitance than the unit the model takes.
``signoff sim`` of the model bench on a scratch copy of commit 4fdc6d4 with the patch applied and ``make layout`` rerun put the model 18.7% (tt), 18.3% (ss), 19.5% (ff), 18.6% (sf) and 18.6% (fs) away from the transistors' step, so model_step fails at every corner.
A first version that enlarged all 16 row units missed by only 12.1% at tt, because with every row larger both readings of the trial sat above the trip and the comparator stayed railed.
