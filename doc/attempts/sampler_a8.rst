Sampler attempt A8: a still smaller top gate
============================================

Change
------

A7 with the top gate at 7/8 um, dummies 3.5/4 um, and the input gate at 50/55 um.

Figures
-------

Each figure is from one ``signoff sim signoff/eiscap.toml BENCH --corner CORNER`` run on
2026-12-25, on the schematic sampler, drivers, preamplifier and latch with the extracted
``cdac_array``. Each run was made in a working copy that held the variant; only A4 and A7 were
committed. ``doc/sampler.rst`` has the whole table.

- sampler: sampler_inl 0.31 LSB (fast_hot)
- tracking: 68.9 (tt), 58.9 (slow_hot) dB

Outcome
-------

Less bow, but tracking fell at tt and slow_hot. Not kept.
