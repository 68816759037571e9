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

Figures from one ``make crossings`` run on 2026-12-25, on the files of commit c272453
(the bootstrapped sampler, Cx at 4 + 4 units, ``cdac_array`` extracted), all from the
schematic blocks with the extracted array. The target ends with an error because two
rows miss, both of which stand in ``signoff/pending`` at the locked corners too.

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
     - 178
     - 316
     - 198
     - 292
   * - ``weights.trim_residual_lsb``
     - at most 0.5 in each mismatch sample; nominal devices here, not judged
     - 0.028
     - 0.016
     - 0.098
     - 0.069
   * - trim codes (P, N)
     -
     - 7, 7
     - 7, 7
     - 7, 7
     - 6, 6
   * - ``cdac_step.rail_margin_v``
     -
     - 0.106
     - 0.107
     - 0.108
     - 0.104
   * - ``cdac_step.skew_ns``
     -
     - 0.89
     - 1.25
     - 0.85
     - 1.34
   * - ``cdac_step.settle_lsb``
     - at most 0.25
     - 0.0004
     - 0.0025
     - 0.0005
     - 0.0023
   * - ``tracking.tracking_sndr_db``
     - at least 68
     - 68.7
     - 68.2
     - 68.0
     - 70.9
   * - ``tracking.overstress_v``
     - at most 0.1
     - 0.097
     - 0.060
     - 0.097
     - 0.060
   * - ``tracking.junction_reverse_v``
     - at least 0
     - -0.34 (missed)
     - -0.34 (missed)
     - -0.35 (missed)
     - -0.31 (missed)
   * - ``tracking.tracking_agreement_lsb``
     - at most 0.1
     - 0.055
     - 0.162 (missed)
     - 0.060
     - 0.114 (missed)

The comparator, the drivers, the trim range and the DAC's settling hold at every
crossing, and the top plates keep 0.10 V or more from the rails. The comparator noise is
3 to 4% above the previous run's, because the noise deck now counts the preamplifier's
poly loads. With the bootstrapped sampler tracking now holds 68
dB at all four crossings, where the second cut read 34.7 and 35.8 dB at the two slow,
cold ones; ss_cold_passives_low is the closest, 0.03 dB above the line. The device
voltages stay within VDD + 0.1 V. The two misses are those of the locked corners: the
bootstrap charger's junction is forward biased by 0.31 to 0.35 V for a few hundred
picoseconds twice a frame, and the model's front end misses the Nyquist record by 0.16
and 0.11 LSB rms at the two fast, hot crossings, as at fast_hot and fast_hot_low_supply.

The previous run (commit 60da80c, the second cut) missed ``tracking_sndr_db`` at both
slow, cold crossings (34.7 and 35.8 dB); the one before it (first-cut sampler) missed
``rail_margin_v`` at the two fast, hot crossings (-0.052 and -0.031 V) and
``tracking_sndr_db`` at all four (55.9, 59.3, 54.7 and 61.1 dB).
