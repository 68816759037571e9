Production trim
===============

TRIMP and TRIMN (four bits each) set the attenuation of each side's LSB segment, and
with it the width of output code 512, where the LSB segment carries into the MSB array
(DAC step D = 511 to 512). In production we can only convert, so the trim codes are
picked from records of (trim_p, trim_n, input_v, code) and nothing else. The procedure
is ``trim.trim_search`` in ``python/eiscap/trim.py``, which asks a ``convert(trim_p,
trim_n, inputs)`` callable for codes, and ``trim.trim_from_records``, which makes the
same choice from a finished table. The ``eiscap-trim`` script runs the second on a CSV.

Segment error from code density
-------------------------------

For one trim setting we convert a fine ramp across mid-scale. Each conversion stands
for the input half-way to its neighbours, so on a uniform ramp a code's width is its
hit count times the step, and a coarse sweep or a second ramp at the same setting can
sit in the same records. The reference LSB is the mean width of codes 497 to 528.
Their span holds exactly one carry, so it is one MSB unit whatever the LSB segment's
gain. The segment error is the width of code 512 over that reference, less one, which
is the figure ``trim.segment_error`` gives from AC step weights.

The codes seen at the lowest and highest input of the ramp are partial and never used,
and every code from 497 to 528 must lie between them. Across those codes the inputs
must be at most 1/10 LSB apart, which resolves a width to 0.1 LSB. Repeating a
coarser ramp does not count, because repeats only average the comparator noise and do
not find the edges. With 1/16 LSB steps and 0.1 LSB rms of comparator noise, one
reading scatters by about 0.085 LSB rms.

A SAR cannot show a negative width, so a heavy segment (error below -1 LSB) reads as
a missing code 512, which comparator noise props up by about 0.05 LSB on average.
Readings below -0.75 LSB are therefore taken as negative only. They are never chosen
and never used to predict another pair.

The search
----------

The trim bank's steps are uneven (0.16 to 0.73 LSB a code on one side at tt, see
``doc/layout.rst``), so a straight line through a few settings can put the zero
several codes off. The search brackets the zero first and measures around it:

#. The diagonal's ends, (0, 0) and (15, 15). The first of them is swept from -64 to
   +64 LSB in 1 LSB steps to find code 512 whatever the comparator offset (up to
   40 LSB). Every later ramp is centred on code 512 at the nearest setting measured.
#. Bisection along the diagonal to two neighbouring codes k and k + 1 where the error
   changes sign. A censored reading has a known sign, so it serves here. We never
   assume which way the error runs with the code.
#. The square (k, k), (k + 1, k), (k, k + 1), (k + 1, k + 1), which moves each side
   alone.
#. Only when no pair of the square comes within 0.12 LSB (``CLOSE_ENOUGH``): each side
   alone up to 3 codes either side of the square's corner with the larger error. The
   two sides add in the differential error, so e(P, N) = e(P, k) + e(k, N) - e(k, k)
   predicts every pair around it, with uneven steps as well.
#. The chosen pair's four neighbours.

The result is the measured setting that ``best_trim``'s rule picks: the least
measured magnitude, and among settings within 0.12 LSB of zero the closest codes.

.. list-table::
   :header-rows: 1

   * - Step
     - Conversions
   * - Locate sweep (once)
     - 129
   * - Ramp of one setting (1/16 LSB of 2.34 mV, codes 497 to 528 and 8 LSB either side)
     - 769
   * - Typical search (10 to 12 settings)
     - 7,800 to 9,400
   * - Longest search (23 settings)
     - 17,816

``convert`` is called once a setting, plus once for the sweep and once more for any
setting whose ramp misses the window and is swept again. ``step_lsb`` can be passed
for a finer ramp.

Tester tables
-------------

A tester that runs the search itself can use ``trim.trim_plan(readings)``, which gives
the settings still to convert with their ramps (an empty list when the table is
complete), and ``trim.trim_readings(records)``. Without a located code 512 the ramp
must cover the offset too, which ``margin_lsb=trim.OFFSET_MARGIN_LSB`` does.

The table is a CSV with the header ``trim_p,trim_n,input_v,code`` and one conversion
a row. Lines starting with ``#`` are comments. ``tests/cases/trim_example.csv`` is
written by ``tests/cases/make_trim_example.py`` from a synthetic converter
(``tests/synthetic_sar.py``) whose sides cross zero at codes 5.6 and 9.3, with a
23.4 LSB offset and 0.1 LSB rms of comparator noise::

   $ eiscap-trim tests/cases/trim_example.csv
   trim_p = 8
   trim_n = 7
   segment_error_lsb = 0.099
   lsb_mv = 2.5314
   settings = 10
   conversions = 7819
   segment_error_lsb.p0_n0 = -1.000
   ...

The step weights of that converter give 0.020 LSB at (8, 7), the pair ``best_trim``
picks from them. A table the script cannot use gives one line on stderr and exit
status 1: a missing or unreadable file, a wrong header, a row with the wrong number of
fields or a field that is not a number, a code outside 0 to 1023, a trim code outside
0 to 15, a setting whose ramp does not cover codes 497 to 528 or is too coarse, and a
setting the search needs but the table lacks (which is named).

Code-density INL and DNL
------------------------

``linearity.density_linearity(codes)`` takes the codes of a slow uniform ramp (or
triangle) that runs past both ends, and ``histogram_linearity(counts)`` a hit count
for each of the 1024 codes. The mean width is taken over codes 1 to 1022, because
codes 0 and 1023 are open-ended. DNL(c) is the width over the mean, less one, and a
missing code has -1. Transition k, the lower edge of code k, is the sum of the widths
below it, and INL(k) is its distance from the line through transitions 1 and 1023.
Both give the largest magnitudes and where they occur.

At least 16 hits a code on average are needed (DNL to 1/16 LSB), which is 16,352
conversions between the first and last transitions, and codes 0 and 1023 must each
hold at least as many hits as a mean code. Note that the full scale is 1.24 to 1.33 V
over the corners (``doc/layout.rst``), beyond the ±1.2 V that the input pins allow,
so a ramp that reaches both end codes runs past the pins' range. From -1.40 to
+1.40 V in 0.12 mV steps (23,334 conversions) gives at least 20 hits a code at every
corner.

What has been run
-----------------

The procedure, the script and the INL/DNL functions are checked by the unit tests in
``tests/test_trim_search.py``, ``tests/test_trim_cli.py`` and ``tests/test_linearity.py``,
on synthetic converters only. None of it has run on the model or on transistors yet.
