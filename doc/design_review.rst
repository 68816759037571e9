Design review of the plan
=========================

The plan was reviewed before any circuit was designed, and a second set of cases
came later from another reading of the plan and the specification. Neither review
simulated anything. Each finding was fixed in the plan or in the design, and the
table gives the test or run that now covers it. Where that run does not exist yet,
the row names the part that will bring it, and that part stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With top-plate sampling, raising the trial code raises TOPP. The usual rule
       (keep the bit on COMP high) runs every trial to 1023, so +0.30 V reads 0 or 1023.
     - critical
     - A trial bit is kept when COMP is low (TOPP below TOPN), and DOUT = 1023 - D.
       The arrays, RAIL and sample states are unchanged.
     - ``dc_set`` converts inputs of both signs on transistors (row dc_typical).
       The logic's own check against the model comes with the model.
   * - R2
     - At slow_hot, gain 4 and the 12 fF latch input as the only load, the preamp
       alone gives about 470 uV, over the 450 uV row.
     - major
     - A MIM capacitor on each preamp output (6 um x 6 um). The ``comparator_noise``
       bench of the sign-off run gives a gain of 4.7 and 74 MHz at slow_hot (schematic).
     - ``comparator_noise`` at slow_hot and ``comparator_speed`` with the added load.
       The planted fault that drops the capacitors fails the noise row.
   * - R3
     - An 8/0.5 input pair holds 4.2 fC that lands on the floating top plates, about
       2.3 LSB of end-point INL.
     - major
     - Minimum-length low-Vt pair, 2.4/0.15, and the sampler bench loads TOP with the
       real preamp.
     - The ±0.2 V points of ``dc_set``, and the ``sampler`` bench at every corner.
   * - R4
     - The TOP parasitic samples the input but is never driven, so at fast_hot full
       scale ends near ±1.11 V and +1.15 V reads 1023.
     - major
     - Part of the MSB array (Cx, 12 units) sits on VIN while tracking and joins its
       bit after the top plate is released. Cx is taken in equal parts from bits 9 and 8
       (see S1) and covers about 80 fF on TOP at cap low.
     - The ±(full scale - 2 LSB) points of ``dc_set`` at every corner (row dc_corners).
   * - R5
     - The two channel charges of a CMOS gate both rise with VIN and do not cancel.
       A gate sized for 500 ohm gives 1.3 to 1.8 LSB of INL at tt.
     - major
     - Half-size dummies on the TOP side. The 1 kohm budget at the worst corner needed
       17/23 um switches whose injection cost 4.3 LSB of DC error at tt, so the
       switches are 11/15 um (1.5 kohm at slow_cold) with slow turn-off edges.
     - The ``sampler`` bench (``make sampler``) at the four corners, in
       ``doc/sampler.rst``. It still shows 1.4 to 4.3 LSB of held INL, against the
       0.3 LSB budget, so this finding is not closed. The DC rows are met.
   * - R6
     - 24 conversions at 40 s each, four corners and a planted fault would run about
       60 min against the 30 min aim.
     - major
     - The converter benches are split into ``dc_set`` (8 conversions) and
       ``midscale`` (6), each conversion in its own ngspice run, and the faults aim at
       the comparator and logic benches.
     - One conversion took 13.2 s of CPU and the whole sign-off 2 min 44 s on 8 cores
       (``doc/timing.rst``).
   * - R7
     - Extra coupling between TOP and LTOP moves the mid-scale width by -1.43 LSB/fF,
       and an interleaved array would couple about 6 fF.
     - major
     - Separate MSB and LSB sub-arrays with a dummy row between them. The schematic
       carries the coupling budgets (0.5 fF TOP to LTOP, 0.1 fF each plate to TOP).
     - ``midscale`` on the schematic for now. The extracted CDAC, its own row and the
       layout fault come with the layout.
   * - R8
     - A 1:1 mirror doubles the preamp current to 216 uW and the total to 381 uW.
     - minor
     - The tail is a 1:4 mirror from a poly resistor, under 60 uA in all.
     - ``power`` prints the analog power at tt. The row itself waits for the logic's
       OpenSTA power.
   * - S1
     - Cx joining bit 9 alone moves TOPP by 0.087 VREF and TOPN not at all, an offset
       of about 48 LSB that clips inputs above +1.10 V.
     - major
     - Cx is split evenly between bits 9 and 8, whose trial states are opposite on
       each side, so both top plates move by the same step.
     - The AC step weights of the CDAC, and the ±(full scale - 2 LSB) points of
       ``dc_set``.
   * - S2
     - Defining the segment gain error on code 511 measures the bit-0 step alone. A
       3% light LSB segment makes code 512 1.93 LSB wide while code 511 reads -0.03.
     - major
     - The segment gain error is the width of code 512 less one LSB, the DAC step
       from D = 511 to D = 512.
     - ``tests/test_linearity.py`` checks ±3% cases with known answers of ±0.93 LSB,
       and ``midscale`` uses the same function.
