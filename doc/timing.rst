Simulation time
===============

One transistor-level conversion is one frame after reset (0.95 us), run by
``python/eiscap/converter.py`` with these options::

   .option reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear
   tran 0.2n 0.9475u

At these tolerances the top-plate residue resolves well below 0.1 mV, which the
segment-error measurement needs. One such run of the tt deck of ``dc_set`` took
13.2 s of CPU and 200 MB on this machine (ngspice 45, one thread, measured once with
``/usr/bin/time`` on the deck that ``signoff run`` left in
``build/signoff/eiscap/spec/dc_set/tt/conversion_0``). That is under the 40 s budgeted
for it, so the planned conversion counts are kept: eight for ``dc_set`` and six
for ``midscale``.

The benches run their conversions in parallel, four at a time by default
(``EISCAP_WORKERS``), each ngspice on one thread in its own folder. The whole
``signoff run signoff/eiscap.toml`` took 2 min 44 s of wall time on 8 cores in the
first landing. With the ``sampler`` (17 conversions a corner), ``tracking``,
``cdac_step``, ``weights`` and ``offset`` (40 samples each of ``offset`` and
``weights``) benches, the whole ``.ci/run`` on a clean clone of commit 6993b66 with an
empty HOME took 746 s (12 min 26 s) on 8 cores, of which the converter's ``spec``
check took 725 s, inside the 30 minutes.

The model bench runs its block simulations (step weights, top-plate capacitance,
on-resistance, the held deck and the comparator) in about a minute at a corner, and the
model itself converts about 1,400 frames a second in Icarus, so one model run (trim
search, two ramps and a 2048-sample record, about 40,000 conversions) takes about 80 s
on one core. ``dc_set`` and ``midscale`` each run the same block simulations and trim
search before their conversions. With the model at five corners and 40 mismatch
samples, the flow (about 75 s on two threads) and three planted faults, the whole
``.ci/run`` on a clean clone of commit 7b950bc took 22 min 9 s on 8 cores, of which the
converter's ``spec`` check took 1100 s and its ``faults`` check 202 s.
