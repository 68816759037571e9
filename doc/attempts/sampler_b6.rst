Sampler attempt B6: a 4.5 um top gate NMOS
==========================================

Change
------

B5 with the top gate's NMOS halved to 4.5 um.

Figures
-------

From ``signoff sim`` runs on 2026-12-25 on the schematic blocks with the extracted
``cdac_array``; the variant was not committed.

- tracking: 68.6 dB at slow_cold
- overstress: 0.111 V at slow_cold, drain to source of the top gate's cascode: the
  lighter gate takes a larger boost from the same capacitor
- the tracking deck with a sine of 1 cycle in 32 samples, from a scratch bench, at
  fast_hot_low_supply: 68.8 dB (B5: 64.1)

Outcome
-------

Less bow at fast_hot_low_supply, but the cascode went over the bound and slow_cold lost
0.5 dB. Not kept.
