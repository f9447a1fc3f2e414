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
   * - After pd falls, start and write are taken from the first rising edge that follows the second falling edge of clk. A request at an earlier edge is ignored and leaves the weights unchanged. At 160 MHz a request given 10 ns or more after pd falls is therefore taken.
     - pd_hold holds the sequencer in reset until the second full falling edge after pd falls, while the gated rail settles.

Power-down
----------

While pd is high the header disconnects the gated rail, and the weights are held on vaon.
The clock may keep running in power-down, because the pd_hold flops see a clock gated by pd.
code and done are held low by isolation gates on vaon.

When pd falls, the header charges the gated rail and its 38 pF of decap within about 4 ns (4.0 ns at ss in a scratch block run of 2026-12-19, schematic, not kept).
The column draws a peak of 44 mA from vdd while it does so at tt, 26 mA at ss and 56 mA at ff (wake bench in the CI run of 2026-12-20 at 09:23 UTC, extracted core).
Size your vdd network for that peak.

Curves
------

Each plot is drawn by ``benches/plot.py`` or ``benches/plot_layout.py`` (``make plots``) from the run named in its title.
The core (capacitor array, reset switch and comparator) is simulated from its drawn layout, extracted with capacitance only, and the bitcells, drivers and header from their schematics with estimated wire loads.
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

Core layout
~~~~~~~~~~~

.. image:: core_layout.png

The capacitor array, reset switch and comparator are drawn as one cell of 80.8 × 44.5 µm (3597 µm² by ``signoff run signoff/pavic_core.toml`` in the CI run of 2026-12-20 at 09:23 UTC).
The 49 units of the array sit in a 7 × 7 common-centroid grid inside a ring of 32 dummy units tied to vss, and the comparator sits to its right, with fg crossing on met4.
The plate pins bp0 to bp7, rst and vss are on the bottom edge, bp8 to bp15, cb0 and ob on the top edge, and cb1 to cb4 on the left edge.

Performance
-----------

The figures come from the CI run of 2026-12-20 at 09:23 UTC (.ci/run on a clean clone of commit 8f0ba72), with the core extracted and the other blocks as schematics, except the model's figures, which are marked.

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
   * - Peak vdd current at wake-up (mA)
     - 
     - 43.9
     - 26.0
     - 56.3
     - 30.7
     - 35.3
   * - Power-down current, both rails (nA)
     - 200
     - 3.6
     - 3.4
     - 7.4
     - 5.0
     - 3.0
   * - Stored node's distance from its rail in power-down (%)
     - 10
     - 0.000005
     - 0.00001
     - 0.000008
     - 0.00003
     - 0.000005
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
     - 420.5
   * - Of which the sequencer, in transistors (µW)
     -
     - 79.2
   * - Energy per conversion (pJ)
     -
     - 21.0
   * - Sequencer, flow estimate at 160 MHz from the routed netlist (µW)
     -
     - 175.1

The power bench simulates the sequencer as its synthesized kit cells, whose netlists carry no wiring or junction capacitance, so its share is the lower of the two sequencer figures.
With the flow's estimate in its place the column would draw about 516 µW.

At ss with a 200 MHz clock, start to done took 36.3 ns with no wrong code, a stretch figure of the specification (the rule on clk above still applies).
Every count from 0 to 16 converted without error at each of the five corners in the transfer plot's runs (``make transfer-corners`` at commit 1e9f4cb).
