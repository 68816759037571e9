Sampler attempt B3: no NMOS dummy, wider Cx switches
====================================================

Change
------

B2 without the NMOS dummies, the cascodes wider again (12 and 6 um), the pump node
divided down, and in ``cdac_drive`` the Cx switches widened from 0.42/0.84 um to 6/40
um (NMOS and low-Vt PMOS) with a stronger xsb inverter. Committed as a1a93bf.

Figures
-------

From ``signoff sim`` runs at slow_cold on 2026-12-25 on the schematic blocks with the
extracted ``cdac_array``. The slow sines ran the same deck from a scratch bench.

- tracking: 69.4 dB at slow_cold
- slow sine (1 cycle in 32 samples): 69.6 dB; without the PMOS dummies as well 64.4
  dB; without the top gate's PMOS and its dummies (an NMOS-only top gate) 70.8 dB
- overstress after the first frame: 1.77 V, drain to source of the clamp phase inverter
  GC, whose edge overshoots VDD; the bootstrap devices reached 1.73 V

Outcome
-------

Tracking met at slow_cold. The NMOS-only top gate bowed less, but the plan keeps the
PMOS, so the PMOS and its half-size dummy stayed. Overstress was 0.15 V over VDD.
