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
     - at most 5 ns to the reset pins of the two synchroniser flops, without clock
       latency, no hold check. The rest of the logic is reset from the second flop, and
       its recovery and removal are timed against CLK.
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

From ``python3 benches/flow.py`` on this machine on 2026-12-25, with the synchronised
reset release (71 s of wall time on two threads, most of it in detailed routing and the
two timing sessions):

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - Worst setup slack
     - 4.42 ns (DP[9] to the DN[9] pin)
     - 4.98 ns (RST_N to the first synchroniser flop)
   * - Worst hold slack
     - 0.20 ns (removal, second synchroniser flop to DOUT[4])
     - 0.10 ns (removal, second synchroniser flop)
   * - LATCH gate setup slack
     - 29.95 ns
     - 30.69 ns
   * - LATCH gate hold slack
     - 0.77 ns
     - 0.22 ns
   * - Violations after detailed routing
     - 0
     -

Logic power
-----------

The power bench routes the logic itself in its own run folder (benches share no
results), then ``eiscap.logic_power.routed_power_uw(odb, vcd, scope, folder)`` runs
``scripts/flow/routed_power.tcl`` in OpenROAD. It reads the detailed-routed database with
the typical Liberty (``sky130_fd_sc_hd__tt_025C_1v80``), extracts the wires with OpenRCX
at the kit's nominal rules, sources the SDC with the clock tree propagated, reads the
logic bench's VCD (scope ``logic_tb/logic_core``) and returns the total of
``report_power`` in uW. It raises when a tool fails, when no pin takes its activity from
the VCD, when the report cannot be read, or when a driver has no extracted parasitics
unless it drives nothing. Eight outputs drive nothing in the routed netlist (four spare
adder outputs, three of the tree's dummy load cells and one tie output), and those are
the only unannotated drivers.

On the same VCD the routed logic takes 61.0 uW and Yosys' netlist alone 29.1 uW (run by
hand on 2026-12-25 with the two functions, ``routed_power_uw`` on the database of the
flow run above and ``logic_power_uw``). The difference is the clock tree and the wires.
``logic_power_uw`` stays in the package for quick estimates, and the power bench uses
only the routed figure.
