Sampler attempt A1: a standard-Vt PMOS in the first cut's gate
==============================================================

Change
------

One transmission gate a side, low-Vt NMOS 11/0.15 um as in the first cut, the PMOS
standard-Vt 12/0.15 um in place of low-Vt 15/0.35 um, dummies 5.5/0.15 and 6/0.15 um.

Figures
-------

Each figure is from one ``signoff sim signoff/eiscap.toml BENCH --corner CORNER`` run on
2026-12-25, on the schematic sampler, drivers, preamplifier and latch with the extracted
``cdac_array``. Each run was made in a working copy that held the variant; only A4 and A7 were
committed. ``doc/sampler.rst`` has the whole table.

- sampler: sampler_inl 0.90 LSB (tt), 0.59 (slow_hot), 5.35 (fast_hot_low_supply); held INL 0.52 at tt
- sampler: droop 0.059 LSB (slow_hot), 8.78 (fast_hot_low_supply)
- tracking: 59.7 dB (tt)

Outcome
-------

The held bow fell, the converter's did not, and the input still leaked onto TOP at
fast_hot_low_supply. Not kept.
