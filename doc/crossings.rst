Crossings
=========

The locked corners pair slow transistors with high passives and fast transistors with
low ones. ``make crossings`` runs each block's shortest bench once at four corners of
its own, defined in ``benches/crossings.toml``, which includes ``signoff/eiscap.toml``
and adds only the corners. CI never runs it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Passives
   * - ss_cold_low_supply
     - ss
     - 1.62
     - -40
     - typical
   * - ff_hot_low_supply
     - ff
     - 1.62
     - 125
     - typical
   * - ss_cold_passives_low
     - ss
     - 1.62
     - -40
     - low
   * - ff_hot_passives_high
     - ff
     - 1.62
     - 125
     - high

The first two are the slowest and the leakiest transistor corners with typical
passives. The last two keep those transistors and turn the passives to the opposite
extreme from the locked corners, which moves the preamplifier's load resistors and the
MIM units against the transistors.

The benches are ``comparator_speed`` and ``comparator_noise`` (preamplifier and latch),
``weights`` (the CDAC's AC step weights and trim, with nominal devices), ``cdac_step``
(drivers, array, sampler and preamplifier load) and ``tracking`` (sampler). The target
passes ``--samples 0``, so the mismatch rows are left out, and it runs two ngspice at a
time.

Results
-------

Figures from one ``make crossings`` run on 2026-12-25, on the files of commit 60da80c
(the sampler's second cut, with ``cdac_array`` extracted), all from the schematic
blocks with the extracted array.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_low_supply
     - ff_hot_low_supply
     - ss_cold_passives_low
     - ff_hot_passives_high
   * - ``comparator_speed.resolve_ns``
     - at most 12
     - 5.30
     - 4.75
     - 4.26
     - 5.87
   * - ``comparator_noise.noise_uv``
     - at most 450
     - 173
     - 308
     - 192
     - 285
   * - ``weights.trim_residual_lsb``
     - at most 0.5 in each mismatch sample; nominal devices here, not judged
     - 0.105
     - 0.118
     - 0.031
     - 0.114
   * - trim codes (P, N)
     -
     - 7, 7
     - 7, 7
     - 8, 7
     - 7, 7
   * - ``cdac_step.rail_margin_v``
     - at least 0.1
     - 0.124
     - 0.122
     - 0.125
     - 0.122
   * - ``cdac_step.skew_ns``
     -
     - 1.00
     - 1.06
     - 0.90
     - 1.13
   * - ``cdac_step.settle_lsb``
     - at most 0.25
     - 0.0006
     - 0.0027
     - 0.0008
     - 0.0025
   * - ``tracking.tracking_sndr_db``
     - at least 68
     - 34.7 (missed)
     - 69.4
     - 35.8 (missed)
     - 68.8

The comparator, the drivers, the trim range and the DAC's settling hold at every
crossing. The top plates now keep 0.12 V from the rails at the two fast, hot crossings,
where the first cut's leaking PMOS had taken them to 1.67 and 1.65 V: the T switch
holds the off top gate's higher terminal at VREF.

The tracking SNDR misses at both slow, cold crossings, as at slow_cold, and for the
same cause: at ss, 1.62 V and -40 C neither device of the standard-Vt top gate
conducts well near mid-rail (``doc/sampler.rst``). The first cut's low-Vt gate gave
55.9 and 54.7 dB there (previous run of this table, commit c2d5844), so at these
crossings the second cut is about 20 dB worse, traded for the droop and the bow. The
miss stands in ``signoff/pending`` under ``eiscap:spec:tracking``. A run of the same
target on the files of commit 13015b3 (the 11/12 um top gate, attempt A4) gave the
same picture: 35.0, 69.6, 36.1 and 68.9 dB.

The previous run, with the first-cut sampler, missed ``rail_margin_v`` at the two
fast, hot crossings (-0.052 and -0.031 V) and ``tracking_sndr_db`` at all four (55.9,
59.3, 54.7 and 61.1 dB).
