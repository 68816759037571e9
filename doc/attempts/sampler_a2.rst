Sampler attempt A2: a T switch with a clamp to VREF
===================================================

Change
------

Top gate low-Vt NMOS 15/0.15 um and standard-Vt PMOS 17/0.15 um with half-size
dummies, input gate 28/30 um, the middle node clamped to VREF during the hold.

Figures
-------

Each figure is from one ``signoff sim signoff/eiscap.toml BENCH --corner CORNER`` run on
2026-12-25, on the schematic sampler, drivers, preamplifier and latch with the extracted
``cdac_array``. Each run was made in a working copy that held the variant; only A4 and A7 were
committed. ``doc/sampler.rst`` has the whole table.

- sampler: sampler_inl 1.00 LSB (tt), 0.63 (slow_hot), 0.64 (fast_hot_low_supply)
- sampler: droop 0.0008 LSB (slow_hot, fast_hot_low_supply)

Outcome
-------

The droop was solved; the larger top gate bowed more. Not kept.
