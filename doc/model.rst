Real-number model
=================

The model is the converter with its analog front end replaced by equations:
``model/eiscap_model.sv`` takes the inputs, SAMPLE, LATCH, DP, DN and the trim pins, and
drives COMP. The SAR logic of ``rtl/sar_logic.sv`` runs unchanged around it in Icarus
(``model/model_converter.sv`` is the harness), so every frame goes through the same
16 cycles, trial sequence and output register as on transistors. A model run converts
about 1,400 frames a second, which is what makes the long records possible: a code-density
ramp of 25,000 conversions, a 2048-sample spectrum and a trim search of about 8,000
conversions take under 40 s together.

Every parameter comes from block simulations that the bench itself runs at the same
corner and mismatch sample (``python/eiscap/blocks.py``), through the netlists that
``signoff`` hands it, with the extracted ``cdac_array`` in both DAC sides. Nothing is
cached or shared between benches.

Equations
---------

While SAMPLE is high each top plate follows its own input through the sampler::

   dV_top/dt = (V_in - V_top) / (R_on(V_in) C_top)

with R_on the on-resistance of that side's T switch at that input voltage and C_top the
plate's whole capacitance. The model takes the input as a straight line between looks
25 ns apart, for which the update is exact, so a near-Nyquist sine is followed as
closely as the resistance table allows. When SAMPLE falls the differential value
V_track = V_top,P - V_top,N gets kT/C noise of both plates, and the held difference is::

   V_held = H(V_track) + S(V_track) (t - t_hold - t_read)

where H is the held transfer and S its drift, both read from the held deck at 16 inputs
and interpolated linearly, and t_read is the time after the hold at which the deck reads
them. H carries the gain of the front end (0.82 with Cx), the sampler's injected charge,
the preamplifier's gate charge and every voltage-dependent capacitance on TOP at the
final code, because the deck reads it with the final code on the DAC.

At each rising edge of LATCH the comparator sees::

   V_cmp = V_held + VREF * sum_b (w_P[TRIMP][b] (DP_b - T_b) - w_N[TRIMN][b] (DN_b - ~T_b))

where T = 1000000000 is the trial state and w are the step weights of each side per volt
of VREF, for every bit and trim code. COMP goes high when V_cmp plus a Gaussian sample of
the comparator's input-referred noise exceeds its offset. The noise and kT/C draws come
from a seeded generator (``+seed``), and ``+quiet`` switches both off for comparisons with
transistor transients, which are silent.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
   * - w_P, w_N for 16 trim codes and 10 bits
     - AC of both ``cdac`` sides (extracted array and ``cdac_drive``), VREF driven with
       1 V, each bit alone against the all-low state, sampler off and the preamplifier as
       load
   * - C_top of each side
     - AC of each top plate driven with 1 V at 1 MHz, DAC in its trial state
   * - R_on(V_in) of each side
     - DC sweep of both T switches held on, 0.3 to 1.5 V in 10 mV steps
   * - H and S at 16 inputs over ±(full scale - 2 LSB)
     - the held deck: sampler, both ``cdac`` sides and the preamplifier, no latch or
       logic, 16 frames of 0.5 us in one transient. Bench sources put each input's final
       code on the DAC one cycle after the hold and read TOPP - TOPN 150 ns later, and
       the drift between 40 ns and 150 ns after the code change. The code is found from
       the step weights and the held gain, and the deck fails if a residue is more than
       24 codes, which would mean the code was wrong. Taking off the DAC's own move gives H
   * - offset and noise
     - the comparator deck: preamplifier ``.noise`` with the latch estimate of the
       comparator noise bench, then a 13-step bisection of the COMP threshold on the top
       plates, with the DAC and sampler on them

Every deck places the same blocks in the same order (sampler, P side, N side,
preamplifier, latch) and the held deck only leaves off the latch at the end. In a
mismatch sample the kit draws each device's mismatch as the netlist is read, so the decks
see the same devices. This was checked by simulation on a deck of a sampler and two
preamplifiers: adding a latch at the end left both preamplifiers' output offsets as they
were, and moving one preamplifier ahead of the sampler changed its own offset. Each deck
is checked against the fixed order before it runs (``blocks.check_order``).

Agreement with transistors
--------------------------

``dc_set`` converts its eight inputs both on transistors and on the model (noise off) at
the trim the model found, and prints the largest code difference as
``model_agreement_lsb``.

Results
-------

From ``.ci/run`` on a clean clone of commit 7b950bc (the model bench of
``signoff run signoff/eiscap.toml``). The trim codes are those the production search
found on the model, and INL and DNL are read by code density from a ramp of 24,747
conversions, about 22 hits a code, against the line through the first and last
transitions. The offset and gain error come from a second ramp at trim 8, 8 with 4 hits
a code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim
     - Offset (LSB)
     - Gain error (LSB)
     - INL (LSB)
     - DNL (LSB)
     - SNDR (dB)
     - Comparator noise at TOP (uV)
   * - tt
     - 7, 7
     - 0.00
     - +128
     - 0.78
     - 0.29
     - 57.5
     - 197
   * - slow_cold
     - 6, 6
     - 0.25
     - +144
     - 0.32
     - 0.23
     - 34.0
     - 153
   * - slow_hot
     - 6, 6
     - 0.38
     - +138
     - 0.57
     - 0.30
     - 56.0
     - 234
   * - fast_hot
     - 7, 8
     - 0.00
     - +109
     - 0.94
     - 0.32
     - 56.7
     - 293
   * - fast_hot_low_supply
     - 7, 8
     - 0.00
     - +104
     - 0.63
     - 0.36
     - 57.5
     - 310

The INL is a smooth S with its extremes near codes 230 and 750 and little at the MSB
transition, which is the held transfer of the sampler and preamplifier rather than the
DAC. SNDR at slow_cold follows the sampler's tracking there (33.8 dB in the ``tracking``
bench), and it is the one binding row of the model left open. Over the 40 mismatch
samples at tt the INL after trim is 0.51 to 1.11 LSB (5 samples over 1.0, the stretch
row), DNL 0.29 to 1.04 LSB, SNDR 55.7 to 58.4 dB, and the offset before trim has a
sigma of 7.2 LSB, the comparator's offset.
