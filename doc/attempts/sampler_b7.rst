Sampler attempt B7: B6 with a quarter-size PMOS dummy
=====================================================

Change
------

B6 with the top gate's PMOS dummy at 2.5 um instead of 5 um, and in a second run also
the top gate's cascode at 24 um.

Figures
-------

From ``signoff sim`` runs on 2026-12-25 on the schematic blocks with the extracted
``cdac_array``; the variants were not committed.

- the tracking deck with a sine of 1 cycle in 32 samples, from a scratch bench, at
  fast_hot_low_supply: 72.5 dB
- tracking: 67.8 dB at tt (16 um cascode); 65.3 dB at slow_cold with overstress 0.071 V
  (24 um cascode)

Outcome
-------

The smaller dummy suits the fast corners and not slow_cold, where the PMOS threshold is
near mid-rail and the half-size dummy is needed. Not kept.
