.. ===========================================================================
.. cal_ctrl_flow.rst  layout of cal_ctrl through the OpenROAD flow
.. ===========================================================================

cal_ctrl layout
===============

1 Flow
------

cal_ctrl is placed and routed by the kit's stock OpenROAD-flow-scripts
(platform ihp-sg13g2) from rtl/cal_ctrl.sv. The flow synthesises the RTL
itself with Yosys and read_slang, so the routed block is not the netlist
that the channel benches simulate (the project's own synthesis in
build/cal_ctrl). `make flow` empties build/flow and runs the flow to
6_final.odb and 6_final.gds on one thread. The flow repairs timing at the
slow and fast corners together, with the settings below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Setting
     - Value
   * - CORNERS
     - slow (sg13g2_stdcell_slow_1p08V_125C) and fast
       (sg13g2_stdcell_fast_1p32V_m40C), from the kit's Liberty
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 40 %, 0.60
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8 sinks, 100 um, for the Liberty fanout limit of 8
   * - HOLD_SLACK_MARGIN
     - 0.05 ns
   * - MAKE_TRACKS
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5
   * - FASTROUTE_TCL
     - layer adjustment 0.3 on Metal2 to Metal5
   * - FILL_CELLS
     - sg13g2_fill_1, 2, 4 and 8, with no decap cells

2 Constraints
-------------

The registers move on the falling edge of ref_clk (250 ns). The inputs rst_n,
en, dec and late have no clock of their own, and are timed from the rising
edge of ref_clk, after which the phase detector latches dec. The outputs are
held to the same edge. Every cell and net delay is derated by 5 %, early
and late. The constraints are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Constraint
     - Value
   * - ref_clk
     - 250 ns period, propagated after the clock tree
   * - Input delay, rst_n, en, dec, late
     - 50 ns maximum, 0 ns minimum, from the rising edge
   * - Output delay, trim, cal_done, fire_en
     - 50 ns maximum, 0 ns minimum, to the rising edge
   * - Drive and load
     - sg13g2_buf_1 at every input, 10 fF on every output
   * - Derate
     - 0.95 early, 1.05 late

3 Results
---------

The flow bench (benches/flow_bench.py) runs `make flow`, then reads the
routed database in two OpenROAD sessions with one Liberty corner each. Each
session extracts the wires with the platform's rules, scales every R and C
by 1.11 at the slow corner and by 0.89 at the fast corner, and reads the
constraints above. The route violations are the detailed router's count after
its last iteration, checked against its DRC report. The table below gives
the figures of `signoff sim signoff/alpen_beam.toml flow --corner tt` at
f1d004e. The cell figures come from the flow's final report of that run.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Figure
     - Value
     - Note
   * - Standard cells
     - 389
     - 24 flip-flops, 279 gates, 14 inverters, 24 clock inverters, 5 clock
       buffers, 43 buffers of the flow's repair, no fill counted
   * - Cell area
     - 4,503 um2
     -
   * - Core area, utilisation
     - 10,001 um2, 45.0 %
     - die 137.4 by 137.4 um, with the platform's 17.5 um margin for the
       power ring
   * - Setup slack, slow corner
     - 72.162 ns
     - from dec to shift_count[0]
   * - Hold slack, fast corner
     - 0.120 ns
     - reset_meta to reset_sync_n
   * - Route violations
     - 0
     - 90 after the detailed router's first iteration, 0 after its fourth

The routed netlist (6_final.v) of that run passes both Icarus benches of
cal_ctrl with the kit's zero-delay models (`make flow-logic`, failures 0
and unknown outputs 0). KLayout's minimal deck on its 6_final.gds (`make
flow-drc`) finds no width, spacing or via error. Its 15 findings are the density and coverage
rules of the whole block, since the flow places no metal fill.

4 Not run
---------

The flow's `make lvs` fails as installed and was not run. No SDF was
written or simulated, so the Icarus benches check the routed function and
not its timing. The channel benches still simulate the project's own
netlist of cal_ctrl, not the routed one.
