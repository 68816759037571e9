Sampler attempt B4: edges and wells inside VDD + 0.1 V
======================================================

Change
------

B3 with MIM loads on the lightly loaded phase nodes (C1, C2, TI, GC, TE and the delay
chains, which became two MIM-loaded stages each), the NAND inputs swapped, a 2 um x 2
um MIM on each P node, and a well selector that ties the well of the gate's PMOS to the
higher of BT and G. Committed as a7798d2.

Figures
-------

From ``signoff sim`` runs at slow_cold on 2026-12-25 on the schematic blocks with the
extracted ``cdac_array``.

- tracking: 69.3 dB at slow_cold
- overstress: 0.099 V (1.719 V, drain to source of the top gate's cascode at a
  full-scale step); largest forward junction bias 0.18 V
- sampler: sampler_inl 194 LSB, droop 0.0008 LSB, top_margin 0.107 V at slow_cold

Outcome
-------

The conversion deck starts from an operating point with SAMPLE high and converts in its
first frame. The pump only lifts its node on an edge, so at the operating point the
NMOS chargers leave the bootstrap capacitors at about VDD - 2 Vt, the boosted gates sit
near 0.4 V, and only the PMOS conducts: inputs near either end were not sampled. The
same holds after a long reset with SAMPLE low, which the logic is moving to. Not kept.
