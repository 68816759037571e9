Simulation time
===============

One transistor-level conversion is the frames after reset that a bench asks for, run by
``python/eiscap/converter.py`` with these options::

   .option reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear
   tran 0.2n STOP 0 2n

At these tolerances the top-plate residue resolves well below 0.1 mV, which the
segment-error and sampler measurements need. The 2 ns step ceiling replaced the 0.2 ns
that ngspice takes from the print step when no ceiling is given: on two conversions of
the ``sampler`` bench at tt (-1.195 V and 0 V, decks from a sign-off run, rerun under
``/usr/bin/time``) every printed figure, DOUT and the residue among them, came out the
same to the last printed digit, at 27.7 s of CPU against 44.9 s while another sign-off
was running. Alone on the machine the 0 V conversion took 14.5 s of CPU. Looser
tolerances (abstol 1e-12, vntol 1e-6, with gear or trap) did not make it faster. The
``tracking`` decks step at most 2 ns too, which moved the 32 held values of the Nyquist
record at tt by at most 3 uV and took two thirds of the CPU time (130 against 195 s).
The held deck of the model steps at most 2 ns as well; 5 ns moved its readings by up to
10 uV for 11% less time, and was not taken.

The benches run their conversions in parallel, four at a time by default
(``EISCAP_WORKERS``), each ngspice on one thread in its own folder. The model's block
decks run three at a time, and a deck with the same text and included netlists runs
once in a sign-off run, whichever bench needs it first (``doc/model.rst``). In a
mismatch sample the model is static, which leaves out the on-resistance deck, five of
the held deck's frames, the untrimmed ramp and the sine.

Whole runs
----------

Each line is one ``.ci/run`` on a clean clone with an empty HOME on this 8-core machine,
whose ``time`` and log give the figures.

.. list-table::
   :header-rows: 1

   * - Commit
     - Design
     - Whole ``.ci/run``
     - CPU (user)
     - Converter's ``spec`` check
     - Its ``faults`` check
   * - 6993b66
     - first landing with the sampler, tracking and mismatch benches
     - 12 min 26 s
     -
     - 725 s
     -
   * - 7b950bc
     - model at five corners and 40 samples, flow, three faults
     - 22 min 9 s
     -
     - 1100 s
     - 202 s
   * - 5a13c90
     - bootstrapped sampler, reset frame, shared block decks, 2 ns ceilings
     - 39 min 12 s
     - 267 min
     - 1986 s
     - 326 s
   * - c272453
     - as 5a13c90, static model in the mismatch samples, one warm-up frame, the long
       benches queued first
     - 34 min 2 s
     - 230 min
     - 1712 s
     - 286 s
   * - fb8f681
     - as c272453, documents, and deck keys that follow the kit's model files
     - 38 min 50 s
     - 263 min
     - 1947 s
     - 330 s

The last two runs simulate the same decks and gave the same figures to the printed
digit, yet took 34 and 39 minutes: the machine's throughput varies by that much from run
to run. Both are over the 30 minutes the project aims at. The machine was busy all
through them (230 and 263 minutes of CPU), so it is the amount of simulation that sets
the time, not the order. In that run the model at five corners and
40 mismatch samples, with ``dc_set`` and ``midscale`` whose block decks it shares, took
the first 17.5 minutes of the ``spec`` check; the ``tracking``, ``sampler``,
``reset_frame``, ``power`` and ``cdac_step`` benches the next 9 minutes; and the 40
samples each of ``offset`` and ``weights`` the last 2 minutes (run of c272453). The ``faults`` check runs
after it, and its longest part is the model at five corners with the bit-9 fault,
which shares nothing with the main run because the array differs. With the bootstrapped
sampler a conversion costs more than with the second cut, the held deck has more frames,
and the ``sampler`` bench (17 conversions a corner), the ``tracking`` bench's Nyquist
record, the ``reset_frame`` bench and the model comparisons in both were added by the
same issue.

One model run at a mismatch sample, alone on the machine, took 120 s of CPU (90 s of
wall time) with the whole model: the held deck 55 s, the comparator deck 20 s, the step
weights 13 s, the on-resistance deck 11 s and the Icarus runs about 21 s (file times of
one run of ``benches/model.py`` on sample 1's netlists of commit 5a13c90).
