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

Figures from one run of each bench at the four corners on 2026-12-25, with
``cdac_array`` extracted (commit c2d5844 of the layout), the drivers of commit 01719ee
and the first-cut sampler. The configuration was a private one that includes
``signoff/eiscap.toml`` and ``benches/crossings.toml`` and adds the ``weights``,
``cdac_step`` and ``tracking`` benches with their rows, because those benches are not
yet in ``signoff/eiscap.toml``. The tracking bench was the sampler's work in progress
at the time.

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
     - 5.29
     - 4.75
     - 4.25
     - 5.86
   * - ``comparator_noise.noise_uv``
     - at most 450
     - 172
     - 308
     - 190
     - 284
   * - ``weights.trim_residual_lsb``
     - at most 0.5
     - 0.107
     - 0.053
     - 0.032
     - 0.111
   * - trim codes (P, N)
     -
     - 7, 7
     - 9, 10
     - 8, 7
     - 9, 9
   * - ``cdac_step.rail_margin_v``
     - at least 0.1
     - 0.118
     - -0.052 (missed)
     - 0.118
     - -0.031 (missed)
   * - ``cdac_step.skew_ns``
     -
     - 0.98
     - 1.06
     - 0.88
     - 1.14
   * - ``cdac_step.settle_lsb``
     -
     - 0.0006
     - 0.0028
     - 0.0007
     - 0.0028
   * - ``tracking.tracking_sndr_db``
     - at least 68
     - 55.9 (missed)
     - 59.3 (missed)
     - 54.7 (missed)
     - 61.1 (missed)

The comparator, the drivers and the trim range hold at every crossing. Both misses
belong to the first-cut sampler. At the two fast, hot corners the off PMOS switch leaks onto the held top plates (R9), so in
``cdac_step`` a top plate ends the restore cycle at 1.67 and 1.65 V, above the 1.52 V
that the 0.1 V margin allows, just as at fast_hot_low_supply (see ``doc/cdac.rst``).
The drivers' own edges there are matched to 1.1 ns. The tracking SNDR is 55 to 61 dB
against 68 dB. Both rows wait on
the sampler's second cut and are listed for ``signoff/pending`` until it lands. The run
should then be repeated with ``make crossings``.
