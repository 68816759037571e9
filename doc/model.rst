Real-number model
=================

The model is the converter with its analog front end replaced by equations:
``model/eiscap_model.sv`` takes the inputs, SAMPLE, LATCH, DP, DN and the trim pins, and
drives COMP. The SAR logic of ``rtl/sar_logic.sv`` runs unchanged around it in Icarus
(``model/model_converter.sv`` is the harness), so every frame goes through the same
16 cycles, trial sequence and output register as on transistors. A model run converts
about 1,400 frames a second, which is what makes the long records possible: a trim search
of about 8,000 conversions, two silent ramps and the transition search of about 15,000
together, and a 2048-sample spectrum.

Every parameter comes from block simulations that the bench itself runs at the same
corner and mismatch sample (``python/eiscap/blocks.py``), through the netlists that
``signoff`` hands it, with the extracted ``cdac_array`` in both DAC sides. Several
benches need the same parameters at a corner (model, dc_set, midscale, sampler and
tracking), so a block deck keeps its figures under a hash of its text and of every file
it includes (``eiscap.bench.run_deck`` with ``shared=True``, in ``build/decks``): the
same deck with the same header, extracted array and seed runs once, and a bench that
finds it takes its figures and writes a log line naming the run that made them. A
changed netlist, corner or seed is another deck and runs again, and so is one whose kit
model files (those the header includes) have changed size or time.

In a mismatch sample the bench builds a static model. The only row it serves there is
the INL after trim, which comes from a silent ramp of a quarter LSB a step and its
bisections: every input settles through any on-resistance of the sampler within the
four tracking cycles, and no input moves far enough from the one before for the lag or
the memory to show. So the held deck leaves out its slewing and memory frames (t_x and
m are 0), the on-resistance deck is not run and a flat 250 ohm stands in
(``blocks.STATIC_RON_OHM``), and neither the untrimmed ramp nor the sine is run; the
bench says so on stderr and prints no full scale, gain, offset or SNDR for the sample.
On mismatch sample 1 the static model read an INL of 0.325 LSB and a DNL of 0.210 LSB
against 0.335 and 0.210 LSB from the whole model (one run of each on commit 5a13c90's
netlists; the static run also had one warm-up frame in its held deck, not three).

Equations
---------

While SAMPLE is high each top plate follows its own input through the sampler::

   dV_top/dt = (V_in - V_top) / ((R_on(V_in) + R_s) C_top)

with R_on the on-resistance of that side's T switch at that input voltage, R_s the
100 ohm from which every bench drives each input, and C_top the plate's whole
capacitance. The model takes the input as a straight line between looks 25 ns apart,
for which the update is exact, so a near-Nyquist sine is followed as closely as the
resistance table allows. The transistors lag the input a little more than that R C
gives, because the middle node of the T switch and the switches' own capacitance are
left out of it, so when SAMPLE falls each plate is taken back along its present slope
by the extra lag t_x. The differential value V_track = V_top,P - V_top,N then gets kT/C
noise of both plates, and the held difference is::

   V_held = H(V_track) + S(V_track) (t - t_hold - t_read)
            + m_P (V_start,P - V_top,P) - m_N (V_start,N - V_top,N)

where H is the held transfer and S its drift, both read from the held deck at 16 inputs
and interpolated linearly, and t_read is the time after the hold at which the deck reads
them. H carries the gain of the front end (about 0.88 with Cx at 4 + 4 units), the sampler's injected charge,
the preamplifier's gate charge and every voltage-dependent capacitance on TOP at the
final code, because the deck reads it with the final code on the DAC. The last term is
the sampler's memory: V_start is where each plate stood when SAMPLE rose, which is the
previous sample, and m is the part of the difference that stays on the plate. The
boosted gate's voltage at the release depends on where TOP started (``doc/design_notes.rst``),
so after a full-scale step the held value sits about 0.4 LSB toward the previous sample
at tt.

At each rising edge of LATCH the comparator sees::

   V_cmp = V_held + VREF * sum_b (w_P[TRIMP][b] (DP_b - T_b) - w_N[TRIMN][b] (DN_b - ~T_b))

where T = 1000000000 is the trial state and w are the step weights of each side per volt
of VREF, for every bit and trim code. COMP goes high when V_cmp plus a Gaussian sample of
the comparator's input-referred noise exceeds its offset. The noise and kT/C draws come
from a seeded generator (``+seed``), and ``+quiet`` switches both off for comparisons with
transistor transients, which are silent.

Two more values are read for comparisons with transistor benches. The final residue is
V_cmp without noise or offset while the final code is on DP and DN, which is what the
``sampler`` bench reads on transistors as TOPP - TOPN. The trial-state held value is
H0(V_track), where H0 is the held deck's reading before the code changes, which is what
the ``tracking`` bench reads with its DAC static. ``+values=FILE`` writes both for every
frame.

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
   * - Cx share of each side
     - the same deck, last run: both DAC sides in their sample phase with the sampler
       still off, inputs driven with 1 V, so each top plate moves by Cx / C_top
   * - C_top of each side
     - AC of each top plate driven with 1 V at 1 MHz, DAC in its trial state
   * - R_on(V_in) of each side
     - ``sampler.on_resistance``, one transient of the sampler alone: each input, 0.3 to
       1.5 V in 50 mV steps, is held for 200 ns and then tracked for 250 ns, and the
       current through a 1 mV source 5 ns before the hold gives the resistance. A
       ``.dc`` sweep cannot see the bootstrapped gates, whose capacitors are open in DC
   * - H, H0 and S at 16 inputs over ±(full scale - 2 LSB)
     - the held deck: sampler, both ``cdac`` sides and the preamplifier, no latch or
       logic, 16 frames of 0.5 us in one transient, after a frame of the first input
       that charges the bootstrap capacitors and is not read. SAMPLE and the code pins get the 100
       ps edges of the logic's output bridges. H0 is read 20 ns after the hold. Bench
       sources then put each input's final code on the DAC one cycle after the hold and
       read TOPP - TOPN 150 ns later, and the drift between 40 ns and 150 ns after the
       code change. The code is the one the SAR's search finds on the step weights for a
       held gain of 1 - Cx share, and the deck fails if a residue is more than 6 codes,
       which would mean the code was wrong. Taking off the DAC's own move gives H
   * - t_x
     - the held deck's two slewing frames, in which the input slews through zero at the
       hold at ±3 V/us (about the steepest slope of a -1 dBFS sine near Nyquist). Their
       difference gives the whole lag of the held value, and t_x is that lag less
       (R_on(0.9 V) + R_s) C_top
   * - m_P, m_N
     - the held deck's three last frames: the highest input, the lowest, the highest.
       Each plate's trial-state value after the big step against the held frame of the
       same input that followed a sample 0.16 V away, over the half span its input
       moved, once for a fall and once for a rise; m is their mean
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

Static linearity and full scale
-------------------------------

The INL and DNL come from the transitions of a silent model, with noise and kT/C off.
A ramp of 4 conversions a nominal LSB from -1.5 to +1.5 V brackets every transition
between two neighbouring inputs. Five rounds of bisection follow, each converting the
middle of every bracket in one run of the model, so each bracket ends about 1/128 LSB
wide. The transition is taken at the middle of its bracket, so a code width and an INL
point are both off by at most the widest bracket, which the bench prints as
``dnl_estimate_error_lsb`` and ``inl_estimate_error_lsb`` (row ``linearity_estimate``,
at most 0.05 LSB). The LSB and the end-point line are those of transitions 1 and 1023.
The whole search is about 10,000 conversions. SNDR comes from a 2048-sample record with
noise and kT/C on.

Full scale is read before trim, at trim codes 8 and 8, from a silent ramp of the same
kind. The full-scale range is 1024 of the converter's own LSB, so each end lies one LSB
beyond its outermost transition::

   LSB = (T_1023 - T_1) / 1022,  FS- = T_1 - LSB,  FS+ = T_1023 + LSB

An ideal ±1.2 V converter gives back ±1.2 V. The bench prints the smaller magnitude as
``full_scale_v`` and the larger as ``full_scale_max_v``, which the rows ``full_scale``
(at least 1.21 V) and ``full_scale_max`` (at most 1.27 V) hold. The ramps run to ±1.5 V,
past the widest full scale seen (±1.37 V, with 12 units of Cx) by more than the 100 mV bound on the
comparator offset at the input, so both end codes are reached in every mismatch sample.

Agreement with transistors
--------------------------

Three benches compare the model with transistors at the same corner, each with the
block decks of that corner (run once and shared, above).

.. list-table::
   :header-rows: 1

   * - Bench
     - Comparison
     - Figure and row
   * - ``sampler``
     - the 17 inputs of the whole-macro sweep at the same trim codes, model silent. Both
       are read to a fraction of an LSB as the code through the DAC's step weights plus
       the final residue over the transistors' step of one code, so two conversions
       that end on neighbouring codes differ by their held values and not by that code's
       width. The model converts each input twice and keeps the second. The transistor
       transient converts the first frame after reset, in which the plates start where
       the operating point left them (1.5 to 1.9 V, as the ``reset_frame`` bench prints),
       so through the sampler's memory its held value moves by an estimated 0.2 LSB at
       tt (m times each plate's start against its input), which the model does not see
     - ``model_sweep_lsb``, the largest difference, at most 0.25 LSB
   * - ``tracking``
     - the model's front end on the bench's own -1 dBFS sine near Nyquist, with the same
       sampling instants and two frames of warm-up, DAC static at trim 8. The blocks
       run for it are the step weights at trim 8 only, C_top, R_on and the held deck,
       with no comparator
     - ``tracking_agreement_lsb``, the rms difference of the 32 held values in DAC
       steps, at most 0.1 LSB
   * - ``dc_set``
     - the eight DC inputs at the trim the model found, model silent
     - ``model_agreement_lsb``, the largest code difference, at most 1 LSB

The held deck and the model's tracking
--------------------------------------

The model's held table used to bow 0.52 LSB at tt against 0.37 LSB for the macro read
the same way. Each line below is one run at tt on the schematic blocks with the
extracted array and the sampler's second cut (before it was bootstrapped), done once and
recorded here, not kept as a bench: the ``sampler``
bench (``signoff sim signoff/eiscap.toml sampler --corner tt``) gave the macro's 17
final codes and residues, and variants of the held deck and the ``tracking`` deck were
run against them from a script outside the repository.

.. list-table::
   :header-rows: 1

   * - Run
     - Variant
     - Result
   * - H1
     - held deck as it was (SAMPLE with 1 ns edges through 50 ohm), the macro's final
       codes
     - residues off the macro's by +0.17 and -0.12 LSB at the end points and up to 0.07
       LSB between them; the table built from them bows 0.53 LSB, the macro's 0.37 LSB
   * - H2
     - H1 with the macro's own trial sequence, one bit at a time
     - the same as H1 within 0.001 LSB, so the jump to the final code is sound
   * - H3
     - H1 with SAMPLE edges of 100 ps, as the logic's bridges
     - residues within 0.024 LSB of the macro's, table bow 0.37 LSB
   * - H4
     - H3 with the first frame repeated
     - the first frame differs by 0.017 LSB from its repeat
   * - H5
     - H3 at the 16 table inputs with each end frame's code moved to zero residue
     - the table moves by at most 0.027 LSB
   * - T1
     - ``tracking`` bench as committed (SAMPLE with 1 ns edges through 50 ohm) against
       the model without the extra lag
     - 0.142 LSB rms: the transistors lag by 0.16 ns more, and the static bow differs
       by about 0.07 LSB (the held deck's edges against the bench's)
   * - T2
     - the ``tracking`` deck with 100 ps SAMPLE edges, model without the extra lag
     - 0.244 LSB rms, a lag of 0.29 ns more on transistors and no static part left
   * - T3
     - T2 against the model with the extra lag (t_x = 0.33 ns from the slewing frames)
     - 0.047 LSB rms, 0.077 LSB at most
   * - T4
     - T1 against the model with the extra lag
     - 0.150 LSB rms

The ``tracking`` bench then drove SAMPLE with 1 ns edges through 50 ohm, while the
macro's logic gives 100 ps. The model follows the macro, so the row
``tracking_agreement`` could hold only once the bench's SAMPLE had the logic's edges (T3
against T4), which it now has.

With the bootstrapped sampler two more differences appeared and were mended in the held
deck (design notes): its first frame tracked on an empty bootstrap, which bent the
model's transfer by up to 4.5 LSB at its lowest codes, and the sampler remembers the
previous sample, which the model now carries as m_P and m_N.

Results
-------

From the ``model``, ``sampler`` and ``tracking`` benches of the sign-off run in
``.ci/run`` on a clean clone of commit c272453, model on the schematic blocks with the
extracted array, no mismatch. The trim codes are those the production search found on
the model. INL and DNL are read from located transitions with noise off, each within
0.008 LSB, and full scale and gain error from the silent ramp at trim 8, 8. The held
table's bow is H against its end-point line, in LSB at the input.

.. list-table::
   :header-rows: 1

The INL is an S from the held transfer with a saw of the LSB segment on it, and the DNL
is flat but for the codes where the LSB segment carries into the MSB array, every 32
codes. Full scale is within the row's ±1.21 to ±1.27 V at every corner. SNDR is 59.4 to
60.0 dB, against 56.0 to 57.5 dB (and 34.0 dB at slow_cold) with the second cut's
unboosted sampler.

Agreement with the transistors at each corner, from the same run: ``model_sweep_lsb``
(``sampler`` bench, the model against the macro on 17 inputs) and
``tracking_agreement_lsb`` (``tracking`` bench, the model's front end against the
Nyquist record), with that record's own SNDR and the memory the held deck read.

   * - Corner
     - Trim
     - Gain error (LSB)
     - Full scale (V)
     - Held table bow (LSB)
     - INL (LSB)
     - DNL (LSB)
     - SNDR (dB)
     - Comparator noise at TOP (uV)
   * - tt
     - 7, 7
     - +40.7
     - -1.247, +1.248
     - 0.04
     - 0.32
     - 0.26
     - 60.0
     - 203
   * - slow_cold
     - 6, 6
     - +51.0
     - -1.259, +1.261
     - 0.20
     - 0.34
     - 0.15
     - 59.8
     - 157
   * - slow_hot
     - 6, 6
     - +47.5
     - -1.255, +1.257
     - 0.12
     - 0.27
     - 0.14
     - 59.9
     - 243
   * - fast_hot
     - 7, 7
     - +24.0
     - -1.228, +1.228
     - 0.13
     - 0.36
     - 0.24
     - 59.5
     - 301
   * - fast_hot_low_supply
     - 7, 7
     - +20.5
     - -1.224, +1.224
     - 0.44
     - 0.60
     - 0.18
     - 59.4
     - 320

At slow_cold, slow_hot and tt the tracking record and the model agree within 0.1 LSB
rms. At the fast corners the transistors lag the model by about 0.2 ns more near
Nyquist and carry about 0.1 LSB of third harmonic that neither the on-resistance table
nor the static held transfer reproduces, the same dynamic error that keeps the record's
own SNDR below 68 dB there (``doc/sampler.rst``); the row stands open in
``signoff/pending``. What the model leaves out there bears on its SNDR: at 59.4 dB the
model's noise and distortion are about 0.35 LSB rms, and 0.26 LSB more, added in power,
would read 57.4 dB, still above the 55 dB row. That is arithmetic on the two figures,
not a run.
