Sampler attempt B5, kept: PMOS chargers
=======================================

Change
------

B4 with a PMOS charger (4 um) in each bootstrap, its gate on the switch gate G and its
well on the selector of XMT, so the capacitor charges whenever the switch is off, from
the operating point and through any length of reset. The charge pump is gone. The
bottom-plate pull-down is 1 um and a 4 um x 4 um MIM holds the bottom plate near VSS
while the gate charges, the P node's MIM goes to BB, and the top gate's cascode is 16 um.
Committed as 15bebd2.

Figures
-------

From ``signoff sim signoff/eiscap.toml BENCH --corner CORNER`` runs on 2026-12-25 on the
schematic sampler, drivers, preamplifier and latch with the extracted ``cdac_array``.

- tracking: 69.1 dB (slow_cold), 68.0 (tt), 73.3 (slow_hot), 66.1 (fast_hot), 64.7
  (fast_hot_low_supply)
- overstress: 0.071 V (slow_cold), 0.050 (tt), 0.046 (slow_hot), 0.045 (fast_hot), 0.044
  (fast_hot_low_supply); largest forward junction bias 0.25 to 0.41 V
- sampler: sampler_inl 0.18 LSB at slow_cold and 0.93 LSB at fast_hot_low_supply (held
  INL 1.10 LSB there); droop at most 0.0008 LSB; top_margin 0.113 and 0.115 V
- at fast_hot_low_supply a sine of 1 cycle in 32 samples tracks at 64.1 dB, so the miss
  there is static. Variants of that slow run: the second cut's Cx switches 65.9 dB, no
  PMOS in the top gate 63.5, a half-size NMOS dummy 61.5, a quarter-size one 62.6

Outcome
-------

Tracking met at slow_cold, the corner that failed, and at tt and slow_hot. At the fast
corners the top gate's channel charge, which the fast release puts half on TOP, bowed
the held transfer: sampler_inl 0.93 LSB and tracking 64.7 dB at fast_hot_low_supply.
Kept, because B6 to B9, which shrink the top gate, lose more at the other corners than
they gain there.
