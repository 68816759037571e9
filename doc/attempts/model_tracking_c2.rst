Model agreement attempt C2: warm-up frames and a one-step memory in the held deck
================================================================================

Change
------

C1 with three warm-up frames ahead of the held deck's first read frame, and two more
frames at its end (the highest input, then the lowest) from which each side's memory of
the previous sample is read; the model adds m (V_start - V_top) a side at the hold
(commit 6b2f5be).

Figures
-------

``tracking_agreement_lsb`` from the ``tracking`` bench of one ``signoff run
signoff/eiscap.toml`` on 2026-12-25 (commit 6b2f5be): 0.080 LSB at tt, 0.047 at
slow_cold, 0.056 at slow_hot, 0.256 at fast_hot and 0.216 at fast_hot_low_supply. The
memory read at fast_hot was 1.5e-5 on P (a fall) and 5.5e-4 on N (a rise).

Outcome
-------

Met at tt, slow_cold and slow_hot; missed at the fast corners. The memory read on a
single step differed by a factor of 37 between the sides at fast_hot, so it depends on
the direction of the step.
