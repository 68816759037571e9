Mismatch
========

Two benches run once for each of 40 fixed-seed mismatch samples at tt (``samples = 40``
on their rows). In each sample the kit draws its own mismatch for every device as the
netlist is read: the threshold of each MOSFET from ``sw_mm_vth0`` and the capacitance
of each ``cap_mim_m3_1`` from ``sw_mm_cmim`` (0.47% um over the square root of the
area, about 0.22% for our 2 x 2 um unit). Every capacitor and every matched device is
its own instance with no ``m=``, so no two units share a draw. The extracted array
keeps each MIM unit as an instance of the kit's model, so it draws in the same way.

Comparator offset
-----------------

``benches/offset.sp`` is a plain deck. The preamplifier and latch sit on two 600 fF top
plates driven from 100 ohm sources, and a bisection of 13 steps over ±256 mV at the
top plates finds the differential input at which the decision flips, to 0.06 mV.
Before the search, the deck checks that the decision differs at the two ends of the
range and fails otherwise. The offset at the top plates is referred to the converter
input by dividing it by the held gain, the held differential top-plate voltage over
the differential input. The gain is measured in the same deck with the sampler, both
DAC sides in the MSB trial state and a second preamplifier as load, from two inputs of
±0.6 V. It was 0.829 to 0.836 over the 40 samples.

The row ``offset`` holds each sample's ``offset_mv`` (the magnitude) within 100 mV.
The deck also prints the signed ``offset_signed_mv``, and the row ``offset_sigma``
(``statistic = "sigma"``) has signoff print its sigma over the 40 samples for the
datasheet.

Step weights and trim
---------------------

``benches/weights.py`` builds one AC deck with both DAC sides as two ``cdac``
instances. Two decks with different netlists would draw unrelated values from the same
seed, so the P and N weights of one sample must come from one deck. VREF
carries 1 V of AC, RAIL of the N side gets its own quiet source, and each top plate
is held at the common mode through 1 Tohm. For each trim code the deck sets one bit at
a time and reads both top plates, which gives every bit's step weight on each side.

From the weights, ``trim.best_trim`` tries all 256 pairs of trim codes, because
mismatch can move one side alone and the corner trim's rule of neighbouring codes could
then miss the best pair. It keeps the
pair with the smallest differential segment error, the width of code 512 less one
LSB. Pairs within 0.12 LSB of the best count as equal, and of those the closest codes
win. The row ``weights`` holds the error that this pair leaves (``trim_residual_lsb``)
within 0.5 LSB in every sample.

The bench also prints the mid-scale DNL before trim, at code 7 on both sides, which is
the trim the extracted array needs at tt without mismatch, and three readings that only
mismatch moves. ``bit9_ratio_p_ppm`` and ``bit9_ratio_n_ppm`` are how far bit 9 is from
twice bit 8 on each side, and ``bit9_side_difference_ppm`` and
``bit5_side_difference_ppm`` compare the two sides. Without mismatch the ratio is
-2.8 ppm on the redrawn array with Cx at 4 + 4 units, and the side differences are within
0.02 ppm (``signoff sim signoff/eiscap.toml weights --corner tt --samples 0`` on commit
5a13c90).

Results
-------

The figures are from the ``offset`` and ``weights`` benches of the sign-off run in
``.ci/run`` on a clean clone of commit c272453, 40 fixed-seed samples each at tt, with
the extracted ``cdac_array`` (Cx at 4 + 4 units), the drivers with bits 9 and 8 at 28 and
12 units, and for ``offset`` the bootstrapped sampler and the preamplifier with its tail
switch. The weights bench holds only the array and drivers, so the sampler does not
enter it. The rows ``midscale_dnl_spread`` and ``mim_draws`` print the sigma of the
mid-scale DNL and of the bit 9 ratio. They are stretch rows, so they gate nothing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Over 40 samples
     - Limit
   * - Comparator offset at the input, largest magnitude
     - 33.9 mV (sample 26)
     - 100 mV
   * - Comparator offset at the input, sigma
     - 16.9 mV
     - printed
   * - Comparator offset at the input, mean
     - -2.3 mV
     -
   * - Segment error left by the best trim pair, largest
     - 0.114 LSB (sample 24)
     - 0.5 LSB
   * - Best trim codes
     - 5 to 8 on both sides
     -
   * - Mid-scale DNL at trim 7, range
     - -0.364 to 0.492 LSB
     -
   * - Mid-scale DNL at trim 7, sigma
     - 0.176 LSB
     -
   * - Bit 9 over twice bit 8, P side, range and sigma
     - -1369 to 907 ppm, sigma 544 ppm
     -
   * - Bit 9 between the sides, range and sigma
     - -804 to 587 ppm, sigma 278 ppm
     -

The sigma of the offset at the top plates, 15.1 mV, is close to the 12.9 mV that the
kit's coefficient gives for the 2.4/0.15 um low-Vt input pair alone, so the latch adds
little. The added and removed devices of each sampler cut change which draw each device
gets, so successive sets of 40 samples are different draws of the same spread (18.3 mV of
sigma with the second cut). The spread of the bit 9 ratio, 544 ppm, is near the 670 ppm
that the kit's MIM coefficient gives for 32 units against 16, which shows that the
units draw their own mismatch (the ``mim_draws`` row holds it above 300 ppm). The worst sample leaves the trim more than four times
inside its bound.

Failures met
------------

A layout change during a run
   One 40-sample run of ``weights`` gave trim codes from 3 to 9 and a mid-scale DNL up to
   2.0 LSB. The array's estimated wire loads had left ``spice/cdac.spice`` while the run
   was under way, so the later samples simulated another circuit. The run was
   discarded and repeated on the committed extracted array.
