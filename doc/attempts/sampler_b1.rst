Sampler attempt B1: bootstrapped NMOS in both gates of the T switch
===================================================================

Change
------

A7 with the NMOS of the input gate and of the top gate each driven by its own
bootstrap: a capacitor of three (top gate) or four (input gate) 4 um x 4 um MIM units,
charged to VDD in the hold by an NMOS whose gate a charge pump lifts above VDD, and
connected to the gate through a PMOS while tracking. The gate is pulled down through a
low-Vt cascode with its gate at VDD. The input gate NMOS was halved to 20 um. The
half-size NMOS and PMOS dummies of A7 stayed, and so did the Cx switches.

Figures
-------

From one ``signoff sim signoff/eiscap.toml tracking --corner slow_cold`` run on
2026-12-25 on the schematic sampler, drivers, preamplifier and latch with the extracted
``cdac_array``. The variant was not committed.

- tracking: 65.1 dB at slow_cold (A7: 33.8 dB); the residue is mostly third and fifth
  harmonic, 454 and 147 uV
- the same record with ideal Cx switches (a decomposition run): 66.4 dB
- on-resistance of one side, read from the new transient: 187 to 241 ohm over 0.35 to
  1.5 V at slow_cold (A7: up to 54.6 kohm)
- overstress: 2.18 V at the charge pump in the first frame, and 2.13 V from drain to
  source of the input gate's cascode at a full-scale step after it (VDD is 1.62 V)

Outcome
-------

The conduction gap is closed. The gate was boosted by about 0.8 VDD, which put the
cascode of the pull-down 0.4 V over VDD + 0.1 V, and tracking stayed under 68 dB. Not
kept.
