Sampler attempt A4: A2's T switch with A1's top gate and A3's preamplifier
==========================================================================

Change
------

Top gate 11/0.15 um low-Vt NMOS and 12/0.15 um standard-Vt PMOS, input gate 28/30 um,
clamp to VREF, preamplifier tail off while tracking. Committed as 13015b3.

Figures
-------

Each figure is from one ``signoff sim signoff/eiscap.toml BENCH --corner CORNER`` run on
2026-12-25, on the schematic sampler, drivers, preamplifier and latch with the extracted
``cdac_array``. Each run was made in a working copy that held the variant; only A4 and A7 were
committed. ``doc/sampler.rst`` has the whole table.

- sampler: sampler_inl 0.44 (tt), 0.08 (slow_cold), 0.31 (slow_hot), 0.55 (fast_hot), 0.30 (fast_hot_low_supply) LSB
- sampler: droop at most 0.0008 LSB at every corner; on-resistance 51.8 kohm at slow_cold
- tracking: 69.0 (tt), 34.1 (slow_cold), 60.1 (slow_hot), 70.5 (fast_hot), 70.1 (fast_hot_low_supply) dB

Outcome
-------

Met everywhere but sampler_inl at fast_hot and tracking at slow_cold and slow_hot.
Replaced by A7.
