Sampler attempt A7, kept: a smaller top gate and a larger input gate
====================================================================

Change
------

A4 with the top gate at 9/0.15 um low-Vt NMOS and 10/0.15 um standard-Vt PMOS,
dummies 4.5/5 um, the input gate at 40/45 um and its drivers at 3/6 um. Committed as 60da80c.

Figures
-------

Each figure is from one ``signoff sim signoff/eiscap.toml BENCH --corner CORNER`` run on
2026-12-25, on the schematic sampler, drivers, preamplifier and latch with the extracted
``cdac_array``. Each run was made in a working copy that held the variant; only A4 and A7 were
committed. ``doc/sampler.rst`` has the whole table.

- sampler: sampler_inl 0.33 (tt), 0.06 (slow_cold), 0.23 (slow_hot), 0.44 (fast_hot), 0.24 (fast_hot_low_supply) LSB
- sampler: droop at most 0.0008 LSB at every corner; on-resistance 54.6 kohm at slow_cold
- tracking: 71.2 (tt), 33.8 (slow_cold), 60.0 (slow_hot), 77.9 (fast_hot), 69.8 (fast_hot_low_supply) dB; 79.9 dB at slow_hot with a sine of 1 cycle in 32 samples

Outcome
-------

Kept. Tracking misses at slow_cold and slow_hot, where the standard-Vt PMOS leaves a
conduction gap near mid-rail.
