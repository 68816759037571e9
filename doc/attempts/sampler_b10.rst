Sampler attempt B10, kept: B5 with 16 um Cx switch PMOS
=======================================================

Change
------

B5 with the low-Vt PMOS of each Cx switch at 16/0.35 um instead of 40/0.35 um (the
NMOS stays 6/0.15 um), 1.7 kohm at mid-rail at slow_cold (a DC sweep of the pair).
Committed as 5714872.

Figures
-------

From ``signoff sim signoff/eiscap.toml BENCH --corner CORNER`` runs on 2026-12-25 on the
schematic sampler, drivers, preamplifier and latch with the extracted ``cdac_array``.
Only these corners were run with the 16 um switches.

- tracking: 68.96 dB at slow_cold (40 um: 69.11, ideal switches: 68.99)
- sampler at fast_hot_low_supply: sampler_inl 0.46 LSB (40 um: 0.93, the second cut's
  0.84 um: 0.21), held INL 0.73 LSB, droop 0.0008 LSB, top_margin 0.110 V
- overstress at slow_cold: 0.071 V

Outcome
-------

Kept. The wide switch's leakage at ff, 125 C and 1.62 V was most of the bow there, and
at 16 um tracking at slow_cold is still as good as with ideal switches.
