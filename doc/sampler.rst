Sampler
=======

The sampler (``spice/sampler.spice``) is one low-Vt CMOS transmission gate a side,
from VINP to TOPP and from VINN to TOPN, with half-size dummies on the top-plate side.
SAMPLE drives two inverter chains, two stages and a pass gate for GN and three stages
for GP, so both gates move together. The input is held when SAMPLE falls.

We sized it for linearity first. The design budget was at most 1 kohm from 0.3 to 1.5 V
at every corner, which at ss, 1.62 V, -40 C and mid-rail takes 17/0.15 um NMOS and
23/0.35 um PMOS switches. Their channel charge bent the converter's transfer by several
LSB (see ``doc/design_notes.rst``). The switches are now 11/0.15 um and 15/0.35 um,
and the last driver stages are minimum width, so the gates turn off slowly and most
of the channel charge drains back to the input.

Transfer inside the macro
-------------------------

``make sampler`` runs the ``sampler`` bench at the four corners. The bench converts
17 inputs from -1.2 V to +1.2 V with the whole macro, reads TOPP - TOPN after Cx has
joined its bits and before the first decision, and reports the worst deviation from
the end-point line in converter LSB. It also sweeps the on-resistance of one gate from
0.3 to 1.5 V. An earlier form of the bench loaded the sampler with a single MIM
capacitor, and it did not predict what conversions showed, so the real CDAC, Cx and
preamplifier are now the load.

Results from ``make sampler`` on the schematic, this commit:

.. list-table::
   :header-rows: 1

   * - Corner
     - sampler_inl_lsb
     - sampler_gain
     - sampler_ron_max_ohm
   * - tt
     - 2.47
     - 0.837
     - 489
   * - slow_cold
     - 3.34
     - 0.837
     - 1522
   * - slow_hot
     - 4.29
     - 0.841
     - 779
   * - fast_hot
     - 1.42
     - 0.840
     - 358

The design budget is 0.3 LSB of end-point INL at every corner, so the sampler misses
it everywhere, and by most at slow_hot. The deviation is largest near ±0.9 V, where
one device of each gate is close to cut-off. None of the eight DC inputs lands there,
which is why the DC rows are met (``dc_set``: 0.71 LSB at tt, 2.86 LSB at the worst
corner). The INL and SNDR rows of the model will see the full bow, so the sampler has
to improve before those rows can be met. The on-resistance is 1.52 kohm at slow_cold,
over the 1 kohm budget. Tracking still settles in 250 ns, and the tracking distortion
near Nyquist has not been simulated yet.

Variants tried
--------------

These were one-off ``signoff sim`` runs on the schematic, not part of CI.

.. list-table::
   :header-rows: 1

   * - Variant
     - Held INL, LSB (tt / slow_cold / slow_hot / fast_hot)
     - dc_set error, LSB (tt / slow_cold / slow_hot / fast_hot)
   * - 17/23 um, fast edges, dummies one stage late
     - 1.69 at tt
     - 4.32 at tt, 2.34 at slow_hot
   * - 11/15 um, slow edges, dummies one stage late
     - 1.96 / 2.39 / 1.10 / 1.14
     - 2.65 / 2.12 / 0.70 / 1.36
   * - 11/15 um, slow edges, dummies on the main edges (kept)
     - 2.47 / 3.34 / 4.29 / 1.42
     - 0.71 / 2.86 / 2.71 / 1.10

The held INL and the conversion error do not rank the variants in the same order. The
dummies stay in inversion during the hold, and their gate capacitance changes with the
top-plate voltage while the DAC moves it, which a reading before the first decision
cannot see. The kept variant is the only one that meets both DC rows at every corner.
