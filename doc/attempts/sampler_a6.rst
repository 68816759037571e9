Sampler attempt A6: the first cut's low-Vt PMOS in the top gate
===============================================================

Change
------

A4 with the first cut's low-Vt PMOS 15/0.35 um in the top gate, dummies 7.5/0.35 um,
and a low-Vt 30/0.35 um PMOS in the input gate.

Figures
-------

Each figure is from one ``signoff sim signoff/eiscap.toml BENCH --corner CORNER`` run on
2026-12-25, on the schematic sampler, drivers, preamplifier and latch with the extracted
``cdac_array``. Each run was made in a working copy that held the variant; only A4 and A7 were
committed. ``doc/sampler.rst`` has the whole table.

- sampler: sampler_inl 0.60 (tt), 2.27 (fast_hot_low_supply) LSB; droop 0.0066 LSB (fast_hot_low_supply)
- tracking: 60.3 (tt), 54.1 (slow_cold), 62.5 (slow_hot) dB; 58.0 dB at slow_cold with a sine of 1 cycle in 32 samples

Outcome
-------

A top plate above the clamp leaked into the middle node in the first bit cycle. Not
kept.
