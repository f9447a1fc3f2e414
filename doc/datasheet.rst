PAVIC datasheet
===============

PAVIC is a compute-in-memory column for SKY130.
You store 16 weight bits in it, present 16 binary activations, and read back the number of rows where activation and weight are both 1, as a 5-bit code from 0 to 16, within 50 ns of start with a 160 MHz clock.
The weights sit in 6T cells on an always-on rail and survive power-down.
The sum is formed as charge on one floating node and read by an auto-zeroed inverter through a five-step successive approximation, so the column needs no bias current and no reference voltage.
It uses the kit's 1.8 V devices and its MIM capacitor, and works from 1.62 to 1.98 V and from 0 to 85 C.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - Main supply, 1.62 to 1.98 V, switched to the gated rail by the header
   * - vaon
     - supply
     - Always-on rail of the bitcells, the header's gate driver, pd_hold flops, word-line clamps and isolation gates, 1.62 to 1.98 V, and may differ from vdd within that range
   * - vss
     - supply
     - Ground
   * - clk
     - input
     - Clock, 160 MHz nominal, both edges are used
   * - start
     - input
     - Starts a conversion when high at a rising edge while the column is idle
   * - a[15:0]
     - input
     - Activations, one per row
   * - we, waddr[3:0], wdata
     - input
     - Weight write, registered at a rising edge while idle
   * - pd
     - input
     - Power-down, asynchronous, active high
   * - code[4:0]
     - output
     - Count of rows where a and the weight are both 1, valid while done is high
   * - done
     - output
     - High from the end of a conversion until the next start is taken

Operation
---------

You start a conversion by holding start high at a rising edge E0 while the column is idle.
The reset switch opens at E0, the row and offset plates rise at the next falling edge, and each of the five following rising edges keeps or drops one bit, most significant first.
The code and done are registered at E6, six periods after E0, and the reset closes again.
The next start is taken at E7 at the earliest, so the shortest conversion period is seven clocks.
At 160 MHz with one conversion every eight clocks, the column converts at 20 M conversions per second.

You write a weight by holding we high with waddr and wdata at a rising edge while the column is idle.
The address and data are registered together, and the selected word line is high during the low phase of clk that follows, so you may write on consecutive clocks.
Start and write requests are ignored during a conversion and while the column wakes up.
When start and write arrive together while the column is idle, the start is taken and the write is ignored.

Timing rules
------------

You must observe the following rules. The benches and the sequencer's testbench exercise each of them at its limit.

.. list-table::
   :header-rows: 1

   * - Rule
     - Reason
   * - clk must not exceed 160 MHz, with its duty cycle near 50%.
     - Each trial gets half a period for its plate to settle and the other half for the comparator to decide and the sequencer to take the decision. At 200 MHz the sequencer meets its timing at the kit's hot slow library and misses by 0.2 ns at the cold one (flow bench at commit 23195a9, and a scratch OpenROAD session on its results), so 200 MHz is not guaranteed over temperature.
   * - a[15:0] must be stable from the rising edge that samples start until done rises.
     - The activations drive the row plates directly and act on the floating node from the first falling edge until the last strobe.
   * - start must be low at the rising edge after done rises, unless the next conversion is to begin there. A start still high at that edge begins it, so done and code stay valid for one clock period only.
     - The sequencer is idle again at that edge and takes start as at any idle edge.
   * - pd may rise only after the rising edge that follows the rising edge that registered the last write.
     - The word line of a write is high in the low phase after its registering edge. A pd that rises earlier clamps the word line and the weight keeps its old value.
   * - After pd falls, start and write are taken from the first rising edge that follows the second falling edge of clk. A falling edge less than 0.3 ns after pd falls at the pins may go uncounted, and the request is then taken one period later (see Power-down for the runs). A request at an earlier edge is ignored and leaves the weights unchanged. At 160 MHz a request given 10 ns or more after pd falls is therefore taken.
     - pd_hold holds the sequencer in reset until the second full falling edge after pd falls, while the gated rail settles. The edge that must count for a request 10 ns after pd at 160 MHz falls 0.625 ns or more after pd.

Power-down
----------

While pd is high the header disconnects the gated rail, and the weights are held on vaon.
The clock may keep running in power-down, because the pd_hold flops see a clock gated by pd.
code and done are held low by isolation gates on vaon.

When pd falls, a small switch in the header starts the gated rail at a limited current, and the main switch follows once the rail is most of the way up.
The rail carries 6.3 pF of decap and about 3 pF of its loads (scratch copies of the wake bench on 2026-12-20, see the design notes, Header), and it is within 1% of vdd 2.9 ns (ff) to 4.1 ns (ss) after pd falls, ahead of the second falling clock edge that releases the sequencer.
The peak current from vdd during the wake-up is at most 14.4 mA, at ff (performance table below).
A tile of sixteen columns that wake together draws sixteen times that peak, so size the vdd network of the tile for it.

The pd_hold flops count the falling edges of clk through a gate that pd opens in one stage, so an edge that falls 0.30 ns or more after pd at the column's pins counts at every corner, and one 0.25 ns after pd is missed at ss.
The wakeedge bench releases pd 0.625 ns before a falling edge and takes start at the rising edge 10 ns after pd, and converts right at every corner.
These figures come from the wake, wakeheld and wakeedge benches at every corner with the header of commit d2ace99 (``signoff sim`` on 2026-12-21), and the edge figures from copies of the wakeedge run deck with pd moved.

Idle current
------------

While the column is awake and not converting, the reset switch is closed and the comparator's two inverters sit at their trip point, so they draw a class-A current from the gated rail.
The pd_hold flops' clock gate on vaon also keeps switching with clk.
A wake-up costs the charge that fills the gated rail and its decap, so power-down saves energy only when the column stays idle for longer than the break-even time below.
Raise pd whenever the column will be idle for longer than that at your corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd current (µA)
     - vaon current (µA)
     - Idle power (µW)
     - Wake-up energy (pJ)
     - Break-even idle time (ns)
   * - tt
     - 195.3
     - 14.4
     - 377.5
     - 28.9
     - 77
   * - ss
     - 39.5
     - 12.6
     - 84.5
     - 22.9
     - 271
   * - ff
     - 597.0
     - 16.4
     - 1215
     - 35.1
     - 29
   * - sf
     - 144.1
     - 12.8
     - 254.2
     - 23.4
     - 92
   * - fs
     - 70.4
     - 13.0
     - 135.2
     - 23.0
     - 170

Each figure comes from ``signoff sim signoff/pavic.toml idle --corner tt,ss,ff,sf,fs`` with the header of commit d2ace99 on 2026-12-21, with the row banks, the header and the core extracted from their layouts and the clock running at 160 MHz.
The idle bench runs the sequencer as a cosimulation that draws no supply current, so these figures leave out the sequencer's own current, and with it the column draws more and breaks even sooner.
The bench wakes the column from a long power-down, leaves the reset closed with no start, and averages both rails' current over 100 ns from 50 ns after pd falls.
The wake-up energy is the energy drawn from both rails between pd falling and that window, less the idle power over the same time, and the break-even time is the wake-up energy divided by the idle power.

Curves
------

Each plot is drawn by ``benches/plot.py`` or ``benches/plot_layout.py`` (``make plots``) from the run named in its title.
The plots from runs of commit 1e9f4cb and earlier have the core (capacitor array, reset switch and comparator) extracted from its drawn layout with capacitance only, and the row banks and header as schematics with estimated wire loads, which is how the column was built then.
The corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C), ff (1.98 V, 85 C), sf (1.62 V, 85 C) and fs (1.62 V, 0 C).

Transfer
~~~~~~~~

.. image:: transfer.png

Every count from 0 to 16 gives its own code at every corner.
Each corner ran the transfer bench (``make transfer-corners`` at commit 1e9f4cb), which converts every count with all weights 1 and then reads a written pattern back by one-hot conversions, with no wrong code in its 33 conversions.

Conversion
~~~~~~~~~~

.. image:: conversion_tt.png

The plot shows one conversion of count 9 at tt.
The reset opens at E0, the nine active row plates and the offset plate lift fg at the next falling edge, and the trials of 16, 8, 12, 10 and 9 leave fg just above its reset level at the last strobe.

Comparator error
~~~~~~~~~~~~~~~~

.. image:: mismatch.png

The comparator's error after reset is the distance of its decision threshold from the reset level, in floating-node steps, with no trim.
Each corner draws 30 seeded mismatch samples of the whole core.
An error below half a step can't change a code, and the specification's limit is 0.3 step.

Power-down current and retention
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: powerdown.png

The current is that of both rails with pd high and the clock running at 160 MHz, and the retention figure is the stored node farthest from its rail, as a share of the supply.

Active power
~~~~~~~~~~~~

.. image:: power.png

The power is that of both rails at tt with one conversion every eight clocks at 160 MHz, with the sequencer simulated as its synthesized kit cells in transistors.
The lower plot gives the energy of each conversion, from one start edge to the next.

Layout
~~~~~~

.. image:: core_layout.png

Three blocks are drawn, each by its own script in ``layout/``, and each is extracted and simulated in place of its schematic.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (µm)
     - Area (µm²)
     - Content
   * - pavic_core
     - 80.8 × 44.5
     - 3597
     - capacitor array, reset switch, comparator
   * - pavic_rows, placed twice
     - 45.8 × 14.25
     - 653
     - eight row slices (bitcell, row driver, word-line gate, clamp) and the bitline drivers
   * - pavic_header
     - 135.7 × 30.4
     - 4131
     - small and main switch, gate drivers, pd_hold flops, 6.3 pF decap

The areas are those of the CI run of 2026-12-20 at 22:45 UTC (.ci/run on a clean clone of commit 09a7f2c), and the sizes are the bounding boxes of the GDS files that ``make layout`` wrote at commit fa953bf, read with KLayout; the header's redrawn row at commit d2ace99 left its size and area unchanged.
In the core, the 49 units of the array sit in a 7 × 7 common-centroid grid inside a ring of 32 dummy units tied to vss, and the comparator sits to its right, with fg crossing on met4.
The core's plate pins bp0 to bp7, rst and vss are on its bottom edge, bp8 to bp15, cb0 and ob on its top edge, and cb1 to cb4 on its left edge.
Each row bank steps one slice eight times at a 5.1 µm pitch with its row plates on the edge that faces the core, and keeps the vaon n-well of its bitcells apart from the vddg n-wells of its drivers.
The blocks are joined by the hand-written netlist of the column with estimated wires, because the column is not yet drawn as one cell.

Performance
-----------

The figures come from the CI run of 2026-12-20 at 22:45 UTC (.ci/run on a clean clone of commit 09a7f2c), with the core, the row banks and the header extracted and the plate drivers and kit cells as netlists, except the model's figures, which are marked.
The rows on wake-up, idle current and power-down come from ``signoff sim`` of those benches at every corner with the header of commit d2ace99 on 2026-12-21, after its clock gate changed (see the design notes, Header), and so do the power figures at tt below.
The limits of the wake-up peak, the wake-up at 0.625 ns before an edge and the idle current are the project's own, and the others are the specification's.
The droop is vdd less the lowest gated rail from each E0 until its code is read, in the convert bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Wrong codes, counts 0, 1, 7, 8, 9, 15, 16
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Start to done at 160 MHz (ns)
     - 50
     - 44.9
     - 45.0
     - 44.9
     - 45.0
     - 45.0
   * - Wrong codes, start 10 ns after wake-up
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Wrong codes, pd 0.625 ns before a falling edge, start at the rising edge 10 ns after pd
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Wrong codes, start held high through the wake-up
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Peak vdd current at wake-up, start 10 ns after pd (mA)
     - 20
     - 11.2
     - 6.8
     - 14.4
     - 7.6
     - 9.0
   * - Peak vdd current at wake-up, start held high (mA)
     - 20
     - 11.2
     - 6.7
     - 14.3
     - 7.6
     - 8.9
   * - Gated rail within 1% of vdd after pd falls (ns)
     -
     - 3.21
     - 4.14
     - 2.90
     - 3.94
     - 3.54
   * - Gated rail's largest droop during conversions (mV)
     -
     - 9.6
     - 7.9
     - 12.0
     - 8.9
     - 8.0
   * - Current from vdd, awake and idle, without the sequencer (µA)
     - 1000
     - 195.3
     - 39.5
     - 597.0
     - 144.1
     - 70.4
   * - Power-down current, both rails (nA)
     - 200
     - 1.0
     - 0.8
     - 18.4
     - 1.8
     - 0.7
   * - Stored node's distance from its rail in power-down (%)
     - 10
     - 0.0004
     - 0.0005
     - 0.0005
     - 0.0005
     - 0.0004
   * - Comparator error after reset, worst of 30 mismatch samples (step)
     - 0.3
     - 0.090
     - 0.238
     - 0.105
     - 0.137
     - 0.098
   * - Reset overshoot for a one-unit step (%)
     - 10
     - 0.37
     - 0.47
     - 0.36
     - 0.46
     - 1.10
   * - Reset settling error (step)
     - 0.05
     - 0.0001
     - 0.024
     - 0.004
     - 0.001
     - 0.002
   * - Floating-node step, transistors (mV)
     -
     - 31.1
     - 28.3
     - 33.8
     - 28.0
     - 27.9
   * - Model's step against the transistors' (%)
     - 10
     - 0.06
     - 0.39
     - 0.10
     - 0.10
     - 0.01
   * - Code-error probability, model (ppm)
     - 1000
     - below 10
     - below 10
     - below 10
     - below 10
     - below 10

The code-error probability is the model's, over 100,000 seeded random activation and weight pairs at each corner with MIM mismatch, reset kT/C, the comparator's error after reset and an estimate of its noise from .noise, and no pair gave a wrong code.
The floating-node step is measured on the extracted core at a fixed trial with the reset open.

At tt alone:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - Wrong codes, every count from 0 to 16 and a pattern read back
     - 0
     - 0
   * - Active power of both rails at 20 M conversions per second (µW)
     - 600
     - 441.9
   * - Of which the sequencer, in transistors (µW)
     -
     - 79.2
   * - Energy per conversion (pJ)
     -
     - 22.1
   * - Sequencer, flow estimate at 160 MHz from the routed netlist (µW)
     -
     - 175.1

The power bench simulates the sequencer as its synthesized kit cells, whose netlists carry no wiring or junction capacitance, so its share is the lower of the two sequencer figures.
The power figures come from ``signoff sim signoff/pavic.toml power --corner tt`` with the header of commit d2ace99 on 2026-12-21, and the others from the CI run named above.
With the flow's estimate in its place the column would draw about 538 µW.

At ss with a 200 MHz clock, start to done took 36.3 ns with no wrong code, a stretch figure of the specification (the rule on clk above still applies).
Every count from 0 to 16 converted without error at each of the five corners in the transfer plot's runs (``make transfer-corners`` at commit 1e9f4cb).
