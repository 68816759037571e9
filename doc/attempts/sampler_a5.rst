Sampler attempt A5: low-Vt PMOS at 0.5 um in the top gate
=========================================================

Change
------

A4 with a low-Vt PMOS 15/0.5 um in the top gate, dummies 7.5/0.5 um, and a low-Vt
30/0.35 um PMOS in the input gate.

Figures
-------

Each figure is from one ``signoff sim signoff/eiscap.toml BENCH --corner CORNER`` run on
2026-12-25, on the schematic sampler, drivers, preamplifier and latch with the extracted
``cdac_array``. Each run was made in a working copy that held the variant; only A4 and A7 were
committed. ``doc/sampler.rst`` has the whole table.

- sampler: sampler_inl 1.47 (tt), 3.43 (slow_cold), 1.22 (fast_hot), 2.92 (fast_hot_low_supply) LSB
- sampler: on-resistance 3.96 kohm at slow_cold
- tracking: 56.7 (tt), 49.4 (slow_cold), 55.1 (slow_hot) dB

Outcome
-------

The conduction gap at slow_cold closed, but the long channel's charge bowed the
transfer. Not kept.
