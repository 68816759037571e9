Sampler attempt B8: B6 with a fast PMOS edge
============================================

Change
------

B6 with the 24 um cascode and the top gate's PMOS phase GP and its dummy phase DT driven
by inverters of 2/4 um and 1/2 um instead of minimum size, so that the PMOS channel
charge splits about evenly and the half-size dummy matches it at every corner.

Figures
-------

From ``signoff sim`` runs on 2026-12-25 on the schematic blocks with the extracted
``cdac_array``; the variant was not committed.

- tracking: 68.2 dB at slow_cold, 63.4 dB at fast_hot_low_supply
- overstress: 0.089 V at slow_cold, 0.056 V at fast_hot_low_supply

Outcome
-------

Worse at fast_hot_low_supply than B5. Not kept.
