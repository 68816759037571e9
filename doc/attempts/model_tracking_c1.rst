Model agreement attempt C1: the logic's SAMPLE edges on the tracking bench
=========================================================================

Change
------

The ``tracking`` bench drives SAMPLE with the logic's 100 ps edges instead of 1 ns
through 50 ohm (commit edbb714), on the bootstrapped sampler (B10) and the model with
its extra lag t_x, held deck as it was (no warm-up, no memory).

Figures
-------

``tracking_agreement_lsb`` from the ``tracking`` bench of one ``signoff run
signoff/eiscap.toml`` on 2026-12-25 (commit edbb714, schematic blocks with the extracted
array), all five corners: 0.128 to 0.390 LSB rms, 0.254 LSB at tt and 0.390 LSB at
fast_hot.

Outcome
-------

Missed everywhere. The held deck's first frame tracked on an empty bootstrap, which bent
the model's table, and the difference at tt fitted to the sine was a gain 0.075% low
and a lag of 0.1 ns on the transistors: the sampler's memory of the previous sample
(design notes).
