Sampler attempt B2: a smaller boost
===================================

Change
------

B1 with two 4 um x 4 um units in every bootstrap capacitor, so the gate is boosted by
about 0.7 VDD, cascodes twice as wide, and a delayed hold phase (NAND of TT and TT
delayed) for the bottom-plate pull-down, so that the bottom plate stays at VSS while
the gate charges.

Figures
-------

From ``signoff sim`` runs at slow_cold on 2026-12-25 on the schematic blocks with the
extracted ``cdac_array``; the variant was not committed.

- tracking: 66.0 dB at slow_cold
- the same deck with a sine of 1 cycle in 32 samples (static errors only), run from a
  scratch bench: 67.3 dB
- overstress after the first frame: 1.92 V, gate to source of the charger, when the pump
  rises while the top plate of the bootstrap capacitor is still low

Outcome
-------

The slow sine showed that most of what was left is static. The boosted NMOS keeps its
channel over the whole input range, while its half-size dummy, whose gate swings only 0
to VDD, loses its channel for top plates above about 0.9 V, so the two no longer cancel.
Not kept.
