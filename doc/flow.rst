Logic flow and timing
=====================

The SAR logic (``rtl/sar_logic.sv``) is taken through the stock OpenROAD-flow-scripts
flow of the machine (``$FLOW_HOME``) on sky130hd: synthesis, floorplan, placement, clock
tree, global and detailed routing. ``make flow`` or the ``flow`` bench of
``signoff/eiscap.toml`` runs ``benches/flow.py``, which empties ``build/flow/``, runs the
flow there on two threads with ``scripts/flow/config.mk``, and then times the routed
layout in two OpenROAD sessions of its own, one a corner (``scripts/flow/routed_timing.tcl``).
Every path is found at run time from the script's own folder, so a copy of the project
runs as it is.

The flow repairs timing at both Liberty corners (``CORNERS = slow fast``) with a hold
margin of 0.1 ns. Its own repair after the clock tree is switched off and done instead in
``scripts/flow/post_cts.tcl``, which reads the SDC again with ``::clock_tree_built`` set,
so that the clocks are propagated when the repair runs. The die is sized for 30% core
utilisation from the synthesised area (76 um x 76 um), and no repair step is added to
the stock flow.

Routed timing
-------------

Each corner is extracted with OpenRCX from the kit's rules, the slow corner with the
maximum and the fast corner with the minimum RC, and timed with the committed SDC and
the 5% derate. The bench prints the worst slacks over both corners, the per-corner
slacks and those of the LATCH gate, and the violations left by the detailed router,
counted in its report and checked against the final count in its log.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - RC rules
   * - slow
     - ``sky130_fd_sc_hd__ss_100C_1v60``
     - ``rules.openrcx.sky130A.max.calibre``
   * - fast
     - ``sky130_fd_sc_hd__ff_n40C_1v95``
     - ``rules.openrcx.sky130A.min.calibre``

The reports are left in ``build/flow/timing/`` (``timing_slow.rpt``, ``timing_fast.rpt``),
with the SPEF of each corner.

Constraints
-----------

``scripts/flow/sar_logic.sdc`` holds the 62.5 ns clock, 0.2 ns setup and 0.05 ns hold
uncertainty, and the budgets of the ports. The comparator fires on the rising edge of
LATCH, so LATCH carries a generated clock (``-combinational -invert``), and the ports that
face the comparator and the DAC are timed against it rather than against CLK.

.. list-table::
   :header-rows: 1

   * - Port
     - Reference
     - Budget
     - Load or driver
   * - COMP
     - LATCH rising
     - arrives 0.2 to 12 ns after the strobe (the comparator's resolving limit)
     - ``inv_1``
   * - SAMPLE, DP[9:0], DN[9:0]
     - LATCH rising
     - 25 ns of settling before the strobe, so 6.25 ns after the CLK edge, and no change
       until 12 ns after the strobe
     - 50 fF
   * - LATCH
     - generated clock
     - none, it is a clock
     - 50 fF
   * - DOUT[9:0], DRDY
     - CLK rising
     - half a period outside the macro, hold from 0
     - 100 fF
   * - RST_N
     - none
     - at most 5 ns to every reset pin, without clock latency, no hold check
     - ``buf_4``
   * - CLK
     - clock
     -
     - ``clkbuf_4``

LATCH is ``latch_enable & ~CLK``. OpenSTA infers a clock-gating check only where the
gated clock reaches a register, and LATCH leaves the block, so the SDC finds the gate
behind LATCH and puts two data checks on its enable pin: ``latch_enable`` must settle
before CLK falls at the gate and must hold until CLK has risen there. A data check is a
zero-cycle check in OpenSTA, so ``set_multicycle_path -setup 1`` and ``-hold -1`` pair the
edges as for a clock gate. Without them the hold check would be taken against the rising
edge one period earlier and pass by a whole period. The hold check has the small margin,
because it compares the enable register's clock-to-output delay with the clock's own
path to the gate.

Results
-------

From ``make flow`` on this machine (about 70 s of wall time on two threads, most of it
in detailed routing and the two timing sessions):

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - Worst setup slack
     - 4.07 ns (RST_N to the reset pins)
     - 4.62 ns
   * - Worst hold slack
     - 0.81 ns
     - 0.24 ns
   * - LATCH gate setup slack
     - 29.90 ns
     - 30.68 ns
   * - LATCH gate hold slack
     - 0.81 ns
     - 0.24 ns
   * - Violations after detailed routing
     - 0
     -

Logic power
-----------

``eiscap.logic_power.logic_power_uw(vcd, scope, folder)`` maps ``rtl/sar_logic.sv`` with
Yosys onto ``sky130_fd_sc_hd__tt_025C_1v80``, reads the same SDC (for the clock and the
port loads) and the activity of an Icarus VCD into OpenSTA, and returns the total of
``report_power`` in uW. It raises when a tool fails, when no pin takes its activity from
the VCD (a wrong scope) or when the report cannot be read. ``tests/logic/power_tb.sv``
dumps four conversions at 1 MS/s with decisions from an LFSR, and on that VCD
(scope ``power_tb/dut``) the logic takes 32.9 uW, most of it in the registers and the
50 fF and 100 fF port loads. The netlist is Yosys' own, not the routed one, so clock
tree and wire capacitance are left out.
