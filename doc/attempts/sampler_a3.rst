Sampler attempt A3: the preamplifier's tail off while tracking
==============================================================

Change
------

A1's gate, and a switch in the preamplifier's tail, off while SAMPLE is high.

Figures
-------

Each figure is from one ``signoff sim signoff/eiscap.toml BENCH --corner CORNER`` run on
2026-12-25, on the schematic sampler, drivers, preamplifier and latch with the extracted
``cdac_array``. Each run was made in a working copy that held the variant; only A4 and A7 were
committed. ``doc/sampler.rst`` has the whole table.

- sampler: sampler_inl 0.49 LSB (tt), 0.36 (slow_hot); droop 0.059 LSB (slow_hot)
- tracking: 69.2 dB (tt)

Outcome
-------

Bow and tracking met at tt, droop not solved. The tail switch was kept.
