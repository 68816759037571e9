Sampler
=======

The sampler (``spice/sampler.spice``) is a T switch a side, with no bootstrapping:

- a top gate from the middle node MIDP (MIDN) to TOPP (TOPN): low-Vt NMOS 9/0.15 um
  and standard-Vt PMOS 10/0.15 um, with half-size dummies on TOP;
- an input gate from VINP (VINN) to the middle node: low-Vt NMOS 40/0.15 um and
  standard-Vt PMOS 45/0.15 um, 4.5 times the top gate;
- a clamp, a 1/0.15 um PMOS that holds the middle node at VREF (1.2 V) during the hold.

SAMPLE drives the top gates through slow, minimum-width last stages (GN, GP), so most
of their channel charge drains back through the input gate. The input gates (GN2,
GP2) follow GP through three and four inverters and open after the top gates, and the
clamp (GC) turns on two inverters after GN2. During the hold an off top gate therefore
has 1.2 V on its higher terminal instead of an input of up to 1.5 V.

The preamplifier's tail is switched off while SAMPLE is high (``spice/preamp.spice``,
a new SAMPLE pin), so its input pair carries no current and its gate charge does not
follow the input while the top plates track. The sampler gained a VREF pin for the
clamp. Both pin changes differ from the block table of the architecture, which lists
``sampler`` as VINP VINN TOPP TOPN SAMPLE VDD VSS.

The benches
-----------

``sampler`` (``benches/sampler_inl.py``) converts 17 inputs from -1.1953 to +1.1953 V,
±0.90 V among them, through the whole macro with the extracted array. It reads each
input to a fraction of an LSB from its code and final residue (``sampler_inl_lsb``,
against the end-point line), reads TOPP - TOPN once Cx has joined its bits and before
the first decision (``held_inl_lsb``), takes the droop from the slope of TOPP - TOPN in
cycle 14, where the DAC no longer moves (``droop_lsb``), and the least distance of
either top plate from a rail during the end points' conversions (``top_margin_v``). It
also sweeps the on-resistance of one side from 0.3 to 1.5 V and writes it as
``ron.csv`` (input, P side, N side, in ohm) in the corner's run folder, which is the
table the model will read.

``tracking`` (``benches/tracking.py``) drives the sampler, both CDAC sides with a
static trial code, the preamplifier and the latch with a -1 dBFS sine of 15 cycles in
32 samples at 1 MS/s through 100 ohm a side, reads TOPP - TOPN 20 ns after each
sampling edge and takes SNDR with ``python/eiscap/spectrum.py``.

Decomposition
-------------

Each line is one ``signoff sim signoff/eiscap.toml BENCH --corner C`` run on the
schematic blocks with the extracted array, run once and recorded, not kept as a bench.
The lines marked "earlier" were run in the first session of this issue on the same
benches and are quoted from its record, not rerun. "First cut" is one low-Vt
transmission gate a side (NMOS 11/0.15, PMOS 15/0.35 um, half-size dummies), the
landed design of the first issue. The held figure is read before the first decision,
the converter figure after the last, so their difference is what the voltage-dependent
capacitance on TOP adds while the DAC swings TOP back to the common mode.

.. list-table::
   :header-rows: 1

   * - Run
     - Variant
     - Corner
     - Held INL (LSB)
     - sampler_inl (LSB)
     - Other
   * - base
     - first cut
     - tt
     - 0.81
     - 0.90
     - tracking 60.8 dB
   * - base
     - first cut
     - slow_cold
     - 1.10
     - 1.04
     - droop 0.001 LSB
   * - base
     - first cut
     - slow_hot
     - 1.29
     - 2.11
     - droop 2.11 LSB
   * - base
     - first cut
     - fast_hot
     - 0.70
     - 1.72
     - droop 0.031 LSB
   * - base
     - first cut
     - fast_hot_low_supply
     - (failed)
     - (failed)
     - a residue of 134 steps: the held charge leaks away
   * - earlier
     - first cut, ideal switches
     - tt
     -
     - 0.35
     - 0.23 at slow_hot
   * - earlier
     - first cut without dummies
     - tt
     -
     - 3.13
     -
   * - earlier
     - first cut at half width
     - tt
     - 0.23
     - 0.80
     -
   * - earlier
     - first cut, preamplifier tail off while tracking
     - tt
     -
     - 0.60
     - 2.12 at slow_hot (droop)
   * - D1
     - first cut, Cx input switches ideal
     - tt
     -
     -
     - tracking 60.7 dB
   * - D2
     - A1 with ideal 450 ohm switches
     - tt
     -
     -
     - tracking 80.3 dB
   * - D3
     - A1, sine of 1 cycle in 32 samples
     - tt
     -
     -
     - tracking 59.8 dB
   * - D4
     - A3 with the Cx input switches ideal
     - tt
     - 0.15
     - 0.48
     - A3 itself: 0.49
   * - D5
     - A3 with ideal 450 ohm switches
     - tt
     - 0.29
     - 0.027
     - 0.028 at slow_cold
   * - D6
     - A4 with no junction area on the top gates and dummies
     - tt
     - 0.12
     - 0.48
     - 0.59 at fast_hot (A4: 0.55)
   * - D7
     - A4 without dummies
     - tt
     - 0.31
     - 0.53
     - A4 itself: 0.10 and 0.44

What these show:

- Channel charge of the switches. With ideal switches the bow falls from 0.90 to 0.35
  LSB (first cut) and, once the preamplifier tail is off, from 0.49 to 0.03 LSB (D5
  against A3). Almost all of what is left in the landed design is the switches'.
- Dummies. Without them the first cut bows by 3.13 LSB, so they cancel most of the
  first cut's channel charge. In the kept design they take the held bow from 0.31 to
  0.10 LSB but the converter's only from 0.53 to 0.44 LSB (D7): they stay on during the
  hold, their channel is then part of TOP, and its charge at the end of the conversion
  no longer depends on the input.
- Voltage-dependent capacitance on TOP. The held and converter figures differ by 0.1
  to 0.5 LSB in every run with real switches. The junctions of the top gates and
  dummies are not the cause: without any junction area on them the bow is 0.48 LSB at
  tt against 0.44 with it (D6, which also drops the middle-node side of the top gates).
  What is left is the channel charge of the top gates and dummies while TOP moves.
- Preamplifier gate charge. With its tail on while tracking, the input pair carries
  the whole tail current on the side of the higher input, and its gate charge follows
  the input. Switching the tail off took the bow from 0.90 to 0.49 LSB at tt (A1 to
  A3) and the tracking SNDR from 59.7 to 69.2 dB.
- Cx switches. Making them ideal changes nothing measurable (D1, D4).
- Tracking. With ideal switches tracking reaches 80.3 dB (D2), and a slow sine gives
  the same 59.8 dB as the Nyquist one (D3): at tt the tracking SNDR is set by the static
  bow of the held value, not by the bandwidth.
- Droop. The first cut drifts by 2.11 LSB at slow_hot and cannot convert at
  fast_hot_low_supply: its low-Vt PMOS, gate at 1.62 V and source at a 1.5 V input,
  leaks 237 nA at ff and 125 C (one DC operating point, ``pfet_01v8_lvt`` 15/0.35 um,
  1.5 V to 1.2 V). A standard-Vt 12/0.15 um PMOS leaks 5.7 nA there, and 0.1 nA or less
  once its higher terminal is the clamp at 1.2 V.

Attempts
--------

Each attempt was run with ``signoff sim`` at the corners named, one run a corner.
Each has its record in ``doc/attempts/``, which the ``tracking`` row names as its
``out_of_reach``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figures
     - Outcome
   * - A1
     - first cut with the PMOS standard-Vt 12/0.15 um and its dummies 6/0.15 um
     - sampler_inl 0.90 (tt), 0.59 (slow_hot), 5.35 (fast_hot_low_supply); droop 0.059
       (slow_hot), 8.78 (fast_hot_low_supply); tracking 59.7 dB (tt)
     - the held bow falls (0.81 to 0.52 LSB at tt) but not the converter's, and the
       input still leaks onto TOP at fast_hot_low_supply
   * - A2
     - T switch: top gate 15/17 um, input gate 28/30 um, clamp to VREF
     - sampler_inl 1.00 (tt), 0.63 (slow_hot), 0.64 (fast_hot_low_supply); droop 0.0008
       LSB at slow_hot and fast_hot_low_supply
     - droop solved; the larger top gate bows more
   * - A3
     - A1 with the preamplifier tail off while SAMPLE is high
     - sampler_inl 0.49 (tt), 0.36 (slow_hot); droop 0.059 (slow_hot); tracking 69.2 dB
       (tt)
     - the bow and tracking met at tt, droop not solved
   * - A4
     - A2's T switch with A1's top gate (11/12 um), and A3's preamplifier
     - sampler_inl 0.44 (tt), 0.08 (slow_cold), 0.31 (slow_hot), 0.55 (fast_hot), 0.30
       (fast_hot_low_supply); droop at most 0.0008 everywhere; tracking 69.0 dB (tt),
       34.1 (slow_cold), 60.1 (slow_hot), 70.5 (fast_hot), 70.1 (fast_hot_low_supply);
       on-resistance 51.8 kohm at slow_cold
     - met everywhere but sampler_inl at fast_hot and tracking at the slow corners
   * - A5
     - A4 with low-Vt PMOS: top gate 15/0.5 um, dummies 7.5/0.5 um, input gate
       30/0.35 um
     - sampler_inl 1.47 (tt), 3.43 (slow_cold), 1.22 (fast_hot), 2.92
       (fast_hot_low_supply); tracking 56.7 dB (tt), 49.4 (slow_cold), 55.1
       (slow_hot); on-resistance 3.96 kohm at slow_cold
     - the conduction gap at slow_cold closes, but the long channel's charge bows the
       transfer three to eight times as much; rejected
   * - A6
     - A4 with the first cut's low-Vt PMOS in the top gate (15/0.35 um, dummies 7.5/0.35
       um) and a 30/0.35 um low-Vt PMOS in the input gate
     - sampler_inl 0.60 (tt), 2.27 (fast_hot_low_supply); droop 0.0066
       (fast_hot_low_supply); tracking 60.3 dB (tt), 54.1 (slow_cold), 62.5 (slow_hot);
       on-resistance 2.18 kohm at slow_cold; the same at slow_cold with a sine of 1 cycle
       in 32 samples: 58.0 dB
     - tracking improves at the slow corners and falls at tt; during the first bit cycle
       a top plate above the 1.2 V clamp leaks into the middle node (237 nA at 1.5 V), so
       the transfer bends near the top of the range at fast_hot_low_supply; rejected
   * - A7 (kept)
     - A4 with a smaller top gate (9/10 um, dummies 4.5/5 um) and a larger input gate
       (40/45 um, drivers 3/6 um), for about the same series resistance
     - see the table below
     - the bow met at every corner; tracking better at tt and fast_hot, the same at
       slow_hot and slow_cold
   * - A8
     - A7 with a 7/8 um top gate and a 50/55 um input gate
     - sampler_inl 0.31 (fast_hot); tracking 68.9 dB (tt), 58.9 (slow_hot)
     - less bow, but tracking falls; not kept

The kept design, A7
-------------------

``signoff sim`` at each corner, one run a corner, on the committed sampler, with the
extracted array. ``.ci/run`` on a clean clone of commit 6993b66 gave the same sampler_inl,
droop, top_margin and tracking figures:

.. list-table::
   :header-rows: 1

   * - Corner
     - Held INL (LSB)
     - sampler_inl (LSB), at most 0.5
     - droop (LSB), at most 0.1
     - top_margin (V), at least 0.1
     - tracking (dB), at least 68
     - On-resistance, max (ohm)
   * - tt
     - 0.12
     - 0.33
     - 0
     - 0.285
     - 71.2
     - 1261
   * - slow_cold
     - 0.16
     - 0.06
     - 0
     - 0.123
     - 33.8
     - 54561
   * - slow_hot
     - 0.12
     - 0.23
     - 0.0000
     - 0.122
     - 60.0
     - 1786
   * - fast_hot
     - 0.08
     - 0.44
     - 0.0008
     - 0.290
     - 77.9
     - 501
   * - fast_hot_low_supply
     - 0.26
     - 0.24
     - 0.0008
     - 0.122
     - 69.8
     - 850

The droop is met at every corner, by a thousandfold at fast_hot_low_supply, where the
first cut could not convert, and the bow at every corner. The end points' TOP waveforms
at fast_hot_low_supply (the leakiest corner) and at fast_hot (the worst bow), read from
the runs' ``top_waveform.txt`` and plotted once, stay between 0.29 and 1.50 V after
tracking, settle in each cycle and show no drift or dip. At slow_hot a slow sine (1
cycle in 32 samples) gives 79.9 dB of tracking SNDR against 60.0 dB near Nyquist, so
the miss there is the on-resistance's, not the bow's.

Tracking misses at slow_cold and slow_hot. At ss and 1.62 V neither device of a gate
conducts well near mid-rail: the low-Vt NMOS has 0.72 V of gate drive against a
threshold raised by the body effect, and the standard-Vt PMOS has 0.9 V against a
threshold near 0.9 V at -40 C. The on-resistance of one side peaks at 54.6 kohm near
0.95 V at slow_cold and at 1.8 kohm at slow_hot. With DC inputs the top plate still
settles in the 250 ns of tracking, because the plates return to the common mode after
every conversion and only mid-rail inputs meet the gap, so the DC and sampler rows
pass there. A sine near Nyquist crosses mid-rail at its steepest. In one extra
transient of the A4 tracking deck at slow_cold, with the gates' nodes saved, the top
plate lagged the input by about 28 ns there, and the held values near zero missed by
up to 33 mV. A low-Vt PMOS closes the gap, but its channel charge bows the transfer
(A5) or it leaks above the clamp (A6). A bootstrapped or boosted gate would close it,
and the plan rules one out (the architecture, block table, ``sampler``), so
``tracking_sndr_db`` at slow_cold and slow_hot stands in ``signoff/pending`` with these
figures after the eight attempts above. The specification's SNDR row, 55 dB at the
worst corner, cannot be met at slow_cold with this sampler; that needs a decision on
the plan, not a smaller bar.

The on-resistance sweep is written by the ``sampler`` bench as ``ron.csv`` in each
corner's run folder, ``build/sampler/spec/sampler/CORNER/ron/`` for ``make sampler``,
which runs the five corners in one call, and ``build/signoff/eiscap/spec/sampler/CORNER/ron/``
for the whole sign-off. It is generated, so it is not committed.
