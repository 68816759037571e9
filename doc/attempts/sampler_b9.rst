Sampler attempt B9: the whole top gate halved
=============================================

Change
------

B5 with the top gate's NMOS at 4.5 um, its PMOS at 5 um with a 2.5 um dummy, and the
top gate's cascode at 24 um. Committed as a0bbc84 and reverted in c74aca5.

Figures
-------

From ``signoff sim signoff/eiscap.toml BENCH --corner CORNER`` runs on 2026-12-25 on the
schematic sampler, drivers, preamplifier and latch with the extracted ``cdac_array``.

- tracking: 68.5 dB (slow_cold), 66.8 (tt), 69.7 (slow_hot), 65.6 (fast_hot_low_supply);
  fast_hot was not run
- overstress: 0.073 V (slow_cold), 0.055 (tt), 0.052 (slow_hot), 0.043
  (fast_hot_low_supply)
- sampler: sampler_inl 0.094 LSB at slow_cold and 0.85 LSB at fast_hot_low_supply, droop
  0.0008 and 0.0015 LSB, top_margin 0.108 V at both

Outcome
-------

A little better at fast_hot_low_supply, worse at tt and slow_hot, and still over the
sampler_inl and tracking limits at fast_hot_low_supply. Not kept; B5 stays.
