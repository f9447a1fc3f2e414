PAVIC datasheet
===============

PAVIC is a compute-in-memory column on SKY130.
It stores 16 weight bits in 6T cells on an always-on rail, takes 16 binary activations, and returns the number of rows where activation and weight are both 1 as a 5-bit code from 0 to 16.
The sum is formed as charge on one floating node and read by an auto-zeroed inverter through a five-step successive approximation, so the column needs no bias current and no reference voltage.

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

A conversion starts at the rising edge E0 that finds start high while the column is idle.
The reset switch opens at E0, the row and offset plates rise at the next falling edge, and each of the five following rising edges keeps or drops one bit, most significant first.
The code and done are registered at E6, six periods after E0, and the reset closes again.
The next start is taken at E7 at the earliest, so the shortest conversion period is seven clocks.

A write registers the address and data together at a rising edge.
The selected word line is high during the low phase of clk that follows, so back-to-back writes on consecutive clocks are allowed.
Start and write requests are ignored during a conversion and while the column wakes up.
When start and write arrive together while the column is idle, the start is taken and the write is ignored.

Timing rules
------------

You must observe the following rules. The benches exercise each of them at its limit.

.. list-table::
   :header-rows: 1

   * - Rule
     - Reason
   * - a[15:0] must be stable from the rising edge that samples start until done rises.
     - The activations drive the row plates directly and act on the floating node from the first falling edge until the last strobe.
   * - pd may rise only after the rising edge that follows the rising edge that registered the last write.
     - The word line of a write is high in the low phase after its registering edge. A pd that rises earlier clamps the word line and the weight keeps its old value.
   * - start must be low at the rising edge after done rises, unless the next conversion is to begin there. A start still high at that edge begins it, so done and code stay valid for one clock period only.
     - The sequencer is idle again at that edge and takes start as at any idle edge.
   * - After pd falls, start and write are taken from the first rising edge that follows the second falling edge of clk. A request at an earlier edge is ignored and leaves the weights unchanged. At 160 MHz a request given 10 ns or more after pd falls is therefore taken.
     - pd_hold holds the sequencer in reset until the second full falling edge after pd falls, while the gated rail settles.

Conversion
----------

.. image:: conversion_tt.png

The plot shows one conversion of count 9 at tt, drawn by ``benches/plot.py`` (``make plots``) from a ``signoff sim`` run of the waveform bench on 2026-12-19, with the core as its schematic.
The reset opens at E0, the nine active row plates and the offset plate lift fg by 9.5 steps at the next falling edge, and the trials of 16, 8, 12, 10 and 9 leave fg half a step above its reset level at the last strobe.

Power-down
----------

While pd is high the header disconnects the gated rail, and the weights are held on vaon.
The clock may keep running in power-down, because the pd_hold flops see a clock gated by pd.
code and done are held low by isolation gates on vaon.

When pd falls, the header charges the gated rail and its 38 pF of decap within about 4 ns (4.0 ns at ss in a scratch block run of 2026-12-19, schematic, not kept).
The column draws a peak of 44 mA from vdd while it does so at tt, 26 mA at ss and 56 mA at ff (wake bench, ``signoff sim`` runs of 2026-12-20 at each corner, core schematic).
Size the vdd network for that peak.

Core layout
-----------

.. image:: core_layout.png

The capacitor array, reset switch and comparator are drawn as one cell of 80.8 × 44.5 µm (``make layout`` at commit bd92ff5, 3597 µm² by ``signoff run signoff/pavic_core.toml``).
The 49 units of the array sit in a 7 × 7 common-centroid grid inside a ring of 32 dummy units tied to vss, and the comparator sits to its right, with fg crossing on met4.
The plate pins bp0 to bp7, rst and vss are on the bottom edge, bp8 to bp15, cb0 and ob on the top edge, and cb1 to cb4 on the left edge.

Performance
-----------

The figures below come from the CI run of 2026-12-20 at 04:29 UTC (.ci/run on a clean clone of commit 0a4fd29).
The core is simulated from its drawn layout, extracted with capacitance only, and the other blocks from their schematics with estimated wire loads.
The corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C), ff (1.98 V, 85 C), sf (1.62 V, 85 C) and fs (1.62 V, 0 C).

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
     - 44.4
     - 44.5
     - 44.4
     - 44.5
     - 44.5
   * - Wrong codes, start 10 ns after wake-up
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Power-down current, both rails (nA)
     - 200
     - 3.6
     - 3.4
     - 7.4
     - 5.0
     - 3.0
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
   * - Comparator error after reset, worst of 30 mismatch samples (step)
     - 0.3
     - 0.090
     - 0.238
     - 0.105
     - 0.137
     - 0.098

At tt alone, every count from 0 to 16 and a written pattern read back by one-hot conversions gave no error, and the column drew 481.8 µW at 20 M conversions per second with its sequencer in transistors, 142.7 µW of it in the sequencer (``signoff sim`` of the power bench at tt, 2026-12-20, commit d498951).
At ss with a 200 MHz clock, start to done took 35.8 ns with no wrong code.
