Design review of the plan
=========================

The plan was reviewed before any circuit was designed, and a second set of cases
came later from another reading of the plan and the specification. Neither of those
simulated anything. A third round (R9 to R15) read the first landing with its
simulations and waveforms, and a fourth (R16 to R25) read the landing of the model,
trim, flow and datasheet, and then the plan's revision to a bootstrapped sampler. Each
finding was fixed in the plan or in the design, or stands open in ``signoff/pending``,
and the table gives the test or run that now covers it. Figures are from the sign-off
run of ``.ci/run`` on a clean clone of commit c272453 (schematic blocks with the
extracted CDAC array, or the model where a row says so) unless a row says otherwise.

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
     - ``dc_set`` converts inputs of both signs on transistors (row dc_typical). The
       logic bench (``tests/logic/logic_tb.sv``, row logic_bench) checks the trial
       sequence of every frame against the sign chain, and the codes of 1,098
       conversions on the ideal model: 0 failures.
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
       (see S1) and covers about 80 fF on TOP at cap low. On the extracted array Cx
       was 12 units and the bridge is 5.22 um x 2 um (1.25 Cu), which put full scale at
       1.32 to 1.37 V; R18 brought Cx to 4 + 4 units and full scale to 1.224 to 1.261 V.
     - The ±(full scale - 2 LSB) points of ``dc_set`` at every corner (row dc_corners).
   * - R5
     - The two channel charges of a CMOS gate both rise with VIN and do not cancel.
       A gate sized for 500 ohm gives 1.3 to 1.8 LSB of INL at tt.
     - major
     - Half-size dummies on the TOP side and slow turn-off edges; in the second cut a
       T switch whose top gate is 9/0.15 um low-Vt NMOS and 10/0.15 um standard-Vt
       PMOS in place of 11/0.15 um and 15/0.35 um low-Vt, so it carries less channel
       charge, and the preamplifier's tail off while tracking (see R10). The third cut
       bootstraps the NMOS (R16) and keeps only the half-size PMOS dummy.
     - The ``sampler_inl`` row at every corner (``sampler`` bench, ``make sampler``):
       0.02 to 0.45 LSB, met at every corner (``doc/sampler.rst``).
   * - R6
     - 24 conversions at 40 s each, four corners and a planted fault would run about
       60 min against the 30 min aim.
     - major
     - The converter benches are split into ``dc_set`` (8 conversions) and
       ``midscale`` (6), each conversion in its own ngspice run, and the faults aim at
       the comparator and logic benches.
     - The whole ``.ci/run`` on a clean clone, with the model at five corners and 40
       mismatch samples, the ``sampler``, ``tracking`` and ``reset_frame`` benches, the
       flow and three planted faults, took 34 min 2 s on commit c272453 and 38 min 50 s
       on commit fb8f681, over the 30-minute aim (``doc/timing.rst``; open). A conversion steps at most 2 ns, the
       model's block decks run once a corner however many benches need them, and the
       mismatch samples use a static model.
   * - R7
     - Extra coupling between TOP and LTOP moves the mid-scale width by -1.43 LSB/fF,
       and an interleaved array would couple about 6 fF.
     - major
     - Separate MSB and LSB sub-arrays with a dummy row between them. The schematic
       carries the coupling budgets (0.5 fF TOP to LTOP, 0.1 fF each plate to TOP).
     - The drawn array (``doc/layout.rst``). ``signoff/cdac_array.toml`` extracts it and
       holds TOP to LTOP beyond the bridge at 0.415 fF and every bottom plate to TOP
       within 0.068 fF of its share. Its planted layout fault (a B5 strap under the TOP
       bar) reads 1.33 fF and fails. ``midscale`` runs on the extracted array.
   * - R8
     - A 1:1 mirror doubles the preamp current to 216 uW and the total to 381 uW.
     - minor
     - The tail is a 1:4 mirror from a poly resistor, under 60 uA in all.
     - The power row at tt: 136.5 uW, of which 75.5 uW analog (transistors) and 61.0 uW
       logic (OpenSTA on the routed logic with its extracted parasitics and clock tree, at
       the logic bench's activity; ``.ci/run`` of commit c272453).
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
   * - R9
     - At ff, 125 C and 1.62 V a +1.195 V input puts VINP at 1.498 V, only 0.12 V
       under the off PMOS switch's gate. TOPP - TOPN drifts by about 0.5 mV/ns and a
       conversion ends 268 mV off. slow_hot drifts by about 2 LSB a conversion.
     - critical
     - A fifth locked corner, fast_hot_low_supply, where every row must hold. The
       sampler became a T switch a side: the top gate's middle node is clamped to VREF
       during the hold, so an off top gate sees 1.2 V on its higher terminal, and its
       PMOS is standard-Vt at 0.15 um. Droop is 0.0008 LSB at fast_hot_low_supply and at
       most that at the other corners, against 8.8 LSB with the standard-Vt PMOS alone.
     - The ``droop`` row (``sampler`` bench) and every row at fast_hot_low_supply.
       ``cdac_step`` reads the top plates' distance from the rails there.
   * - R10
     - The first cut's held transfer bows by 2.47, 3.34, 4.29 and 1.42 LSB at tt,
       slow_cold, slow_hot and fast_hot, largest near ±0.9 V.
     - major
     - The decomposition in ``doc/sampler.rst`` found most of the bow in the top
       gate's channel charge and the preamplifier's gate charge; the junctions and the
       Cx switches add little. The second cut takes a smaller top gate with a
       standard-Vt 0.15 um PMOS, which carries less charge than the 0.35 um low-Vt one,
       and switches the preamplifier's tail off while SAMPLE is high. Its bow was 0.06 to
       0.44 LSB over the five corners, but its unboosted gates left a conduction gap at
       slow_cold (R16). The bootstrapped third cut bows 0.02 to 0.45 LSB through the
       macro.
     - The ``sampler_inl`` and ``tracking`` rows at every corner, in
       ``doc/sampler.rst``, and the model's INL and SNDR rows, which take the held
       transfer from the held deck: INL 0.27 to 0.60 LSB after trim over the corners,
       SNDR 59.4 to 60.0 dB.
   * - R11
     - None of the eight DC points lands in the bow, so ``dc_set`` passed while
       inputs between them converted up to 4.0 LSB off the end-point line.
     - major
     - The ``sampler`` bench converts 17 inputs over ±1.19 V through the whole macro,
       ±0.9 V among them, and reads each to a fraction of an LSB from its final
       residue through the DAC's own weights.
     - The ``sampler_inl`` row at every corner.
   * - R12
     - When bit 9 is dropped and bit 8 tried, the PMOS pull-ups from VREF trailed the
       pull-downs, and both top plates dipped, to 0.04 V at slow_cold.
     - major
     - Bottom-plate drivers sized for matched edges on the extracted array
       (``doc/cdac.rst``), with bits 9 and 8 scaled to 28 and 12 units once Cx fell to
       4 + 4 units.
     - The ``top_margin`` row (``sampler`` bench) at every corner, 0.105 V at least
       (slow_hot), and the ``cdac_step`` bench, which prints each plate's edges and the
       rail margin.
   * - R13
     - Taking the model's held transfer from whole-macro conversions would cost about
       900 conversions a sign-off run.
     - major
     - The model reads its held transfer and droop from a short deck of the sampler,
       both CDAC sides and the preamp, 16 frames in one transient. The dense sweep
       stays in the ``sampler`` bench alone.
     - The held deck of ``python/eiscap/blocks.py`` (``doc/model.rst``), 16 frames of
       0.5 us after a warm-up frame, with two slewing and three memory frames. The model
       agrees with the transistors within 1 code on the DC set at every corner (row
       model_agreement) and within 0.19 LSB on the ``sampler`` bench's 17 inputs (row
       model_sweep).
   * - R14
     - A 25 mV offset bound on each of 40 samples holds with probability 0.12 for a
       pair of 12.9 mV sigma, and protects nothing a -1 dBFS sine needs.
     - major
     - Each sample's offset at the input within 100 mV, with its sigma printed.
     - The ``offset`` row over 40 fixed-seed samples at tt (33.9 mV at most),
       and ``offset_sigma`` (16.9 mV of sigma), in ``doc/mismatch.rst``.
   * - R15
     - With Cx the top plates see about 0.83 of the input, so noise and distortion
       budgets taken at TOP were about 20% optimistic.
     - minor
     - The budgets are referred to the input. Distortion is split between tracking
       (0.30 mV) and the held-transfer bow (0.38 mV at 0.5 LSB).
     - The ``tracking`` and ``sampler_inl`` rows, and the model's SNDR rows: 59.9 dB at
       tt against 58.0 on paper with the second cut's budget.
   * - R16
     - At ss, 1.62 V and -40 C the unboosted transmission gates had a conduction gap near
       mid-rail (54.6 kohm at 0.95 V); a sine near Nyquist tracked at 33.8 dB and the
       model's SNDR there was 34.0 dB against 55.
     - critical
     - The NMOS of each transmission gate is bootstrapped to about VIN + 0.7 VDD while
       tracking; the PMOS keeps its drive, the T switch and its clamp stay
       (``doc/sampler.rst``, attempts B1 to B10 in ``doc/attempts``). The on-resistance of
       a side stays between 181 and 282 ohm over 0.3 to 1.5 V at slow_cold.
     - The locked ``sndr`` row: 59.4 to 60.0 dB over the five corners, 59.8 dB at
       slow_cold (model). The ``tracking`` row: 69.6 dB at slow_cold and 72.5 dB at
       slow_hot, met; 67.6 dB at tt and below 68 dB at the fast corners, open in
       ``signoff/pending``.
   * - R17
     - The model's held-transfer table bowed 0.52 LSB at tt where the ``sampler`` bench
       read 0.12 held; the model's INL was twice the transistors'.
     - major
     - The held deck drove SAMPLE with 1 ns edges; it now has the logic's 100 ps edges
       (design note "The model's held transfer bowed half as much again as the
       macro's"). The bootstrapped sampler added two more causes, both fixed in the deck:
       its first frame tracked on an empty bootstrap, and the sampler remembers the
       previous sample, which the model now carries as m_P and m_N (``doc/model.rst``).
     - ``model_sweep_lsb``, the model against the whole macro on the ``sampler`` bench's
       17 inputs read to a fraction of an LSB, at most 0.25 LSB at every corner.
   * - R18
     - With 12 units of Cx full scale was ±1.32 to ±1.37 V, so inputs within the pins
       reached codes 57 to 967 only.
     - major
     - Cx is 4 + 4 units with one fixed unit from TOP to VSS a side in the drawn array,
       and a 1.5 um x 1.5 um MIM on TOP in each ``cdac`` side, added when the
       bootstrapped sampler's lighter load widened full scale to 1.2725 V at slow_cold.
     - ``full_scale_v`` and ``full_scale_max_v`` from the model's gain before trim:
       ±1.224 to ±1.261 V over the corners, within ±1.21 to ±1.27 V.
   * - R19
     - DNL was read from about 22 hits a code, each width carrying about 0.2 LSB of
       counting error.
     - minor
     - Static INL and DNL come from located transitions on a silent model; every
       transition is bracketed to under 0.01 LSB, and SNDR keeps noise and kT/C on.
     - The locked ``inl`` and ``dnl`` rows (INL 0.27 to 0.60 LSB, DNL 0.14 to 0.26 LSB
       over the corners, model), with ``inl_estimate_error_lsb`` printed (0.0075 LSB) and
       the ``linearity_estimate`` row at most 0.05 LSB.
   * - R20
     - The kit's poly loads make no noise in ``.noise``, so the comparator noise left out
       its loads.
     - minor
     - A noise-only current of 4kT/R a load (a plain resistor across a 0 V source, copied
       by an F source, valued from a copy of the load at its operating point) in
       ``benches/comparator_noise.sp`` and the model's comparator deck.
     - The locked ``comparator_noise`` row: 265.2 uV at slow_hot with the loads, 256.9 uV
       without (``doc/comparator.rst``).
   * - R21
     - SAMPLE was high during reset, so a boosted gate held on would sag by leakage and
       the first frame after a long reset would track on a weakened switch.
     - major
     - SAMPLE is low while RST_N is low; the release goes through two flip-flops on CLK
       and the counter restarts so that the first frame tracks for four cycles. The
       datasheet gives 1 us as the longest time SAMPLE may stay high at 125 C.
     - ``reset_frame_lsb``, a frame right after a 10 us reset against the second of two
       ordinary frames, at most 0.5 LSB: 0.13 to 0.38 LSB over the corners
       (transistors). The logic bench and the reset test (``logic_reset_frames``, 0 frame
       errors).
   * - R22
     - A DC sweep of the on-resistance cannot see a boosted gate, whose bootstrap
       capacitor is open in DC.
     - critical
     - The model's on-resistance table comes from one transient that holds each input and
       then tracks it (``eiscap.sampler.on_resistance``), and the ``tracking`` bench runs
       the model's front end on its own record.
     - ``tracking_agreement_lsb``, the rms difference of the held values, at most 0.1 LSB:
       0.046 LSB at slow_cold and 0.080 LSB at tt, met there and at slow_hot; 0.22 and
       0.26 LSB at the fast corners, open in ``signoff/pending`` after three recorded
       attempts on the model (``doc/attempts/model_tracking_c1.rst`` to ``c3``).
   * - R23
     - The Cx switches, unboosted and small, kept the mid-rail gap, so X lagged VIN by
       nanoseconds at slow_cold.
     - major
     - Cx switches of 6/0.15 um low-Vt NMOS and 16/0.35 um low-Vt PMOS: X9 lags the input
       by 9 to 118 ps at slow_cold, missing the 0.1 ns aim by 18 ps near mid-rail. Wider
       PMOS leaked at fast_hot_low_supply (design note "The wide Cx switches leaked").
     - ``tracking`` at slow_cold, and one recorded run there with ideal Cx switches:
       68.99 dB against 68.96 dB with the real ones (``doc/sampler.rst``, Decomposition
       at slow_cold).
   * - R24
     - A boosted gate that rises before TOP has followed the input puts 2.4 to 2.7 V from
       gate to drain for a few hundred picoseconds every sample.
     - major
     - The gate charges from the bootstrap through a small PMOS and the bootstrap's
       bottom plate rises through a 1 um long device, so the gate rises over about 1 ns
       while TOP follows first.
     - ``overstress_v`` on the Nyquist record and on full-scale steps, at most 0.1 V over
       VDD: 0.059 to 0.097 V over the corners.
   * - R25
     - Counting gate to body for an NMOS whose gate sits at VIN + VDD cannot be met, and a
       junction can forward-bias in the hold.
     - major
     - The bound counts gate to source, gate to drain and drain to source at all times,
       and gate to body only while no channel is formed. Every sampler device meets it.
       The junctions do not: the charger PMOS's source junction is forward biased by
       0.26 to 0.41 V for a few hundred picoseconds twice a frame, when BT falls below VDD.
     - ``overstress_v`` at every corner, met. ``junction_forward_v``, the largest forward
       bias of any sampler junction, at most 0, missed and open in ``signoff/pending``.
