Trim decoder
============

trim_dec (``rtl/trim_dec.sv``) turns the static pins BAND, FINE and TAIL into the switch enables of
the capacitor bank and the tail mirror. It has no clock and no state. BAND selects one of the three
channels, and the reserved code 11 is decoded as 01. CB is a thermometer code for the coarse bank,
FINE is passed to the fine bank of the selected channel, and every other fine bank is held off.
TE always equals TAIL.

.. list-table::
   :header-rows: 1

   * - BAND[1:0]
     - Channel
     - CB[1:0]
     - FE[8:6]
     - FE[5:3]
     - FE[2:0]
   * - 00
     - 3494.4 MHz
     - 11
     - 000
     - 000
     - FINE
   * - 01
     - 3993.6 MHz
     - 01
     - 000
     - FINE
     - 000
   * - 10
     - 4492.8 MHz
     - 00
     - FINE
     - 000
     - 000
   * - 11
     - 3993.6 MHz
     - 01
     - 000
     - FINE
     - 000

Logic bench
-----------

The testbench ``benches/logic/trim_dec_tb.sv`` holds its own reference model, written from the
table above. It drives every one of the 128 input words, each time from floating inputs, and
compares all 13 outputs after 10 ns. Every output bit that is x or z once the inputs are driven is
counted as unknown, and so is every such bit in a power-up step that drives the first word after
the inputs have floated since time 0.

``benches/logic.py`` compiles the testbench with Icarus Verilog twice, once on the RTL and once on
the routed gate netlist of the flow (``6_final.v``) with the kit's cell models. It prints the sums
over both views, and exits non-zero when a compilation or simulation fails or a count is missing.
Its figures are judged by the rows below. The planted fault ``tests/faults/fine_swap.patch`` swaps
FINE[1] and FINE[0] in the 3993.6 MHz bank and must make ``logic_bench`` fail.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Limit
   * - logic.failures
     - logic_bench
     - 0 words
   * - logic.unknown_outputs
     - logic_reset
     - 0 bits

Flow
----

``make flow`` runs the stock OpenROAD-flow-scripts flow of the kit's platform on the RTL, with the
design folder ``flow/trim_dec`` and all output under ``build/flow``. Any change to the RTL or the
flow's files starts the flow afresh, because the stock flow does not track its configuration. The
settings that differ from the platform's are these:

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Clock
     - virtual, 100 ns, no clock port
   * - Input and output delay
     - 20 ns on every pin
   * - Input driver
     - sg13g2_buf_1, as in the bench fixture
   * - Output load
     - 0.2 pF on CB, 0.05 pF on FE and TE
   * - Derate
     - 0.95 early, 1.05 late, on every delay
   * - Corners
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C), both repaired
   * - Hold margin
     - 0.1 ns
   * - Die and core
     - 100 um by 100 um, core 64 um by 64 um
   * - Routing tracks
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5
   * - Global routing adjustment
     - 0.3 on Metal2 to Metal5
   * - Fill cells
     - sg13g2_fill_1 and sg13g2_fill_2, no decap cells
   * - Timing-driven placement
     - off
   * - Threads
     - 1

The core is larger than the logic needs because the stock power grid needs a core over 44 um wide
for its TopMetal1 stripes. Timing-driven placement is off because it removes the buffers that
synthesis puts between TAIL and TE, which would leave an input and an output port on one net.
Port buffers are off (``DONT_BUFFER_PORTS``), because the pins are static and the 20 buffers they
added made every simulation of the chain about a third slower.

After the final report, ``flow/trim_dec/corner_slack.tcl`` writes the worst setup and hold path of
each corner to ``6_corners.rpt``, with the final parasitics and the derate. ``benches/flow.py`` reads
that report, the derate in the final SDC and the detailed router's violation count, which must
agree with its DRC report. It never runs the flow. Each corner must report a constrained path, so
an infinite slack fails.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Limit
   * - flow.setup_slack_ns
     - flow_setup
     - at least 0 ns, worst of slow and fast
   * - flow.hold_slack_ns
     - flow_hold
     - at least 0 ns, worst of slow and fast
   * - flow.route_violations
     - flow_route
     - 0

Transistor netlist
------------------

``flow/trim_dec/write_cdl.tcl`` runs OpenROAD's ``write_cdl`` on ``6_final.odb``, whose supplies the
flow's final global_connect has joined, with the kit's cell SPICE as masters. ``scripts/cdl_subckt.py``
flattens the bus names (``BAND[1]`` becomes ``BAND1``), puts the ports in the order of trim_dec's
instance in ``spice/kanrise_tx.spice`` and checks every cell's pins and supplies against the kit's
library. The result is ``build/rtl/trim_dec.spice``, which the sign-off configuration simulates.
Filler cells are physical only, so ``write_cdl`` leaves them out. The test
``tests/test_trim_dec_netlist.py`` solves the operating point of four instances in ngspice, one for
each BAND code, and checks every output against the table.

Results
-------

From ``make build/rtl/trim_dec.spice`` after the flow configuration changed, and
``signoff sim signoff/kanrise.toml logic`` and ``flow`` on 2026-12-23, on one 8-core machine.
The CI run named in the README gives the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Logic failures, RTL and gates
     - 0
   * - Unknown output bits, RTL and gates
     - 0
   * - Worst setup slack
     - 58.574 ns (slow)
   * - Worst hold slack
     - 40.120 ns (fast)
   * - Route violations
     - 0
   * - Cells
     - 15 (9 sg13g2_and2_1, 3 sg13g2_buf_1, one each of inv_1, nor2_2 and nor2b_2)
   * - Flow time
     - 34 s wall, 37 s CPU
   * - Logic bench time
     - 0.1 s wall

With the planted fault, the logic bench counted 64 failures, 32 words on each view.
