CDAC array layout
=================

``cdac_array`` is one side of the capacitor DAC as drawn: every MIM unit of the side
with its dummies, the fixed unit on TOP, the bridge, the trim bank with its four switch
pairs, the LTOP reset switch and all the routing between them. Both sides use the same cell. The bottom-plate
drivers, the Cx input switches and the sample phases stay in the schematic
``cdac_drive``, and ``spice/cdac.spice`` joins the two.

The layout is written by ``scripts/layout/cdac_array.tcl``, which places the kit's own
``sky130_fd_pr__cap_mim_m3_1`` units (2 um x 2 um) and ``nfet_01v8``/``pfet_01v8``
switches through Magic's device generators and draws every wire with plain rectangles
and vias. ``make layout`` writes ``build/layout/cdac_array.gds``, and nothing under
``build/`` is committed. ``scripts/gen_cdac.py`` types out the matching schematic,
``spice/cdac_array.spice``, so the bridge width lives in both files and LVS catches a
difference. ``scripts/layout/picture.py`` makes the picture below from the GDS.

.. image:: layout.png
   :width: 100%

Floorplan
---------

From left to right the cell holds a dummy column, the MSB sub-array (8 x 8 sites), a
second dummy column with the bridge above it, and the LSB sub-array (8 x 10 sites, the
last two columns being the trim bank). The switches sit in one row under the LSB
sub-array, and the rails run along the bottom edge.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Part
     - Contents
     - Why it is there
   * - MSB sub-array
     - bits 9 to 5 with the 8 Cx units (4 of bit 9, 4 of bit 8), and the fixed unit,
       63 units on 64 sites
     - point-symmetric map, so every bit has its centroid at the centre. The fixed unit
       and the empty site are the one pair left over, at the centre.
   * - Dummy columns
     - 8 units each, both plates on VSS
     - the edge columns of the MSB sub-array see the same neighbours as the rest, and
       the MSB and LSB plates never sit side by side
   * - LSB sub-array
     - bits 4 to 0 (62 units) and the trim bank (8, 4, 2 and 1 units)
     - its own common-centroid map (bits 3 and 4 within 0.06 of a column pitch of
       the centre), and the trim units in columns of their own
   * - Bridge
     - one 5.22 um x 2 um MIM above the second dummy column
     - bottom plate joined to the TOP bar by the kit's via3, top plate reached from
       the LTOP bar
   * - TOP and LTOP
     - one 0.4 um metal4 strip a column over the capm contacts, and a 1 um bar
       along the top of each sub-array
     - TOP runs only over the MSB sub-array, LTOP only over the LSB one
   * - Bottom plates
     - a metal3 tab from each plate to a metal2 track in the channel beside its
       column, and a metal3 bus a net under the arrays
     - no bottom-plate wire passes under a TOP or LTOP wire
   * - Switches
     - four trim pairs and the LTOP reset pair, NMOS and PMOS 0.42/0.15 um
     - under LSB columns where no track runs, close to the trim units

The fixed unit sits in the MSB sub-array like any other unit. Its top plate is on TOP
through the column's strip, and its bottom plate goes to the first VSS track of its
channel. The other way round, the metal3 bottom plate would be on TOP. That plate has
the larger parasitic to substrate, which would add undriven capacitance beyond the one
unit that full scale was set with, and it lies beside the plates and tabs of the
neighbouring units, so it would couple TOP to their bottom-plate nets outside the
plate_top budget. On VSS its parasitic costs nothing.

Every channel starts and ends with a VSS track, and the gaps between the MSB rows are
covered by VSS metal3, so the bottom-plate tracks are shielded from the TOP strips.
The extraction still adds about 7.5% to the capacitance of every MSB unit at tt,
between its own top-plate metal4 and its bottom plate (6.2% at cap high and 9.2% at
cap low, because the MIM value moves and the wiring does not). That share is the same
for every MSB unit, so it scales each bit without changing the ratios. What is left
depends on the site and on the order of the tracks in the unit's channel, which the
map decides. The point-symmetric pairs of the MSB map were therefore swapped, each map
scored on the extracted array, until every bit came within 0.03 fF of twice the next
one (bit 9 counts B9 and X9, bit 8 counts B8 and X8). The first 4 + 4 map left bit 9
0.14 fF short of twice bit 8, about 0.24 LSB a side, which the model showed as an
extra 0.2 to 0.36 LSB at every multiple of 32 codes once the trim had zeroed code 512.

Extracted figures
-----------------

The ``array`` bench drives TOP and then LTOP of the extracted netlist with 1 V of AC
at 1 MHz and reads the current into every other port. It runs the schematic the same
way and subtracts it, so the MIM model's own capacitance drops out. The trim and LTOP
reset switches are held off.

Run: ``signoff run signoff/cdac_array.toml`` on this commit, extracted layout. DRC and
LVS pass (151 devices), the planted fault below is caught, and the area is 8,405 um² a
side (171.5 um x 49.0 um).

.. list-table::
   :header-rows: 1

   * - Figure (fF)
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - TOP to ground beyond the MIM models (top_ground_ff)
     - 17.60
     - 17.60
     - 17.60
     -
   * - LTOP to ground (ltop_ground_ff)
     - 48.60
     - 49.47
     - 47.54
     -
   * - TOP to LTOP beyond Cb (top_ltop_ff)
     - 0.415
     - 0.415
     - 0.415
     - at most 0.5
   * - Worst bottom plate to TOP beyond its share (plate_top_excess_ff)
     - 0.042 (B9)
     - 0.042 (B9)
     - 0.043 (B9)
     - at most 0.1
   * - Wiring share of the MSB plates to TOP (plate_top_share_pct, %)
     - 7.50
     - 6.17
     - 9.22
     -

Bit by bit at tt, the wiring leaves bit 9 0.003 fF over twice bit 8, bit 8 within
0.001 fF of twice bit 7, bit 7 0.025 fF under twice bit 6 and bit 6 0.002 fF under
twice bit 5. One LSB is about 0.58 fF of MSB capacitance, so the largest of these is
0.04 LSB.

LTOP carries far more than the 6 fF that the schematic's wire loads assumed. The
extraction puts 23.8 fF directly between LTOP and ground, and the rest reaches ground
through the trim units that are switched off. Their bottom plates float, and their
plates, tracks and buses have capacitance of their own (``t3`` alone has 14.4 fF to
ground and 10.6 fF to ``t2``). The LSB bit B0 also gets 16% more than its MIM value
from its edge sites, against 7.7% for the other LSB bits, which is about 0.08 LSB of
DNL and is left as it is.

The planted fault ``tests/faults/cdac_array_b5_under_top.patch`` runs a second B5 pin
strap along the top edge, under the TOP bar. The plate_top row then reads 1.42 fF
and fails.

The converter on the extracted array
------------------------------------

The cell entry in ``signoff/eiscap.toml`` names the GDS with ``parasitics = "c"``, so
every converter bench simulates the extracted array, and ``spice/cdac.spice`` no
longer carries estimated wire loads.

The bridge is sized so that the nominal trim codes sit near the middle of 0 to 15.
The two tables below were made with 12 units of Cx, before Cx went to 4 + 4 units with
a fixed unit (see the sections on sizing and on full scale further down). The table
gives, at each corner, the trim code where the segment error of one side
crosses zero (from the AC step weights of ``python/eiscap/trim.py``) and the nominal
pair that the converter benches use, with the drivers of commit 01719ee. Full scale
is 512 times the LSB found from the codes of the two end points of the DC set
(±1.1953 V), from ``dc_set`` or the same two conversions on their own, with the drivers
as they stood just before that commit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Zero crossing (P, N)
     - Nominal trim (P, N)
     - Full scale (V)
   * - tt
     - 7.24, 7.24
     - 7, 7
     - 1.295
   * - slow_cold
     - 6.57, 6.57
     - 7, 6
     - 1.326
   * - slow_hot
     - 6.65, 6.65
     - 7, 6
     - 1.306
   * - fast_hot
     - 7.58, 7.59
     - 8, 7
     - 1.258
   * - fast_hot_low_supply
     - 9.84, 9.85
     - 10, 10
     - about 1.238, see below

At fast_hot_low_supply both end points convert to 0 and 1023 with about 274 mV left
on the top plates. This is the hold droop of the sampler at that corner, which the
schematic showed too (268 mV), so full scale cannot be read from the end points until
the sampler holds its charge. Two conversions at ±0.6 V give an LSB 1.6% larger there
than at fast_hot (1.231 V against 1.251 V of full scale), so the end points would give
about 1.258 V x 0.984, or 1.238 V. This is an estimate from those runs, not a
measurement at the end points.

With these codes the DC set and the mid-scale segment error on the extracted array
are as follows (``signoff sim signoff/eiscap.toml dc_set --corner CORNER`` and
``midscale``, this commit, transistors with the extracted array, with the sampler and
drivers as they stood in the working tree at the time of the runs):

.. list-table::
   :header-rows: 1

   * - Corner
     - dc_set error_lsb (limit 2 at tt, 3 elsewhere)
     - midscale segment_error_lsb (limit 0.5)
   * - tt
     - 0.86
     - 0.10
   * - slow_cold
     - 0.70
     - 0.01
   * - slow_hot
     - 0.88
     - not run
   * - fast_hot
     - 1.82
     - not run
   * - fast_hot_low_supply
     - 7.75, missed
     - not run

At fast_hot_low_supply the two end points read 1023 and 0 because of the sampler's
droop, so the end-point line itself is wrong there and the ±0.6 V points land 6.8 and
7.8 LSB off it. At fast_hot the ±0.6 V points are 1.8 LSB off the line. The AC step
weights of the extracted array put bit 9 within 0.23 LSB of twice bit 8 at that
corner, and the mid-scale points are within 0.12 LSB, so the static DAC does not
explain it. The sampler's held transfer is the first suspect, but it has not been
separated yet.

The LSB top plates were read in one +1.1953 V conversion at slow_cold and at
fast_hot_low_supply (TOPP, TOPN and both LTOP nodes written with ``wrdata``). The P
side's LTOP starts at 0 V and dips to -24 mV (slow_cold) while the MSB trials pull
TOPP down through the bridge, then moves up to at most 0.76 V. The N side's LTOP
starts at 1.2 V and stays between 0.43 and 1.23 V. Neither drifts during the last
cycle at slow_cold. At fast_hot_low_supply LTOP on the P side rises by 12 uV/ns in
the last cycle, which is TOPP's own droop (410 uV/ns on TOPP - TOPN) coupled through
the bridge, while the N side's LTOP moves by 0.02 uV/ns.

Sizing the bridge and Cx
------------------------

Each line is one set of runs on the extracted array, made before the cell entry was
switched, through a private copy of ``signoff/eiscap.toml`` that left the wire loads
out. The zero crossings are at tt, slow_cold, slow_hot, fast_hot and
fast_hot_low_supply, in that order, and full scale is from the end points.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Cb, Cx
     - Result
   * - 4.44 um, 12 units
     - The first drawn bridge. The segment error of each side is +1.62 LSB at trim
       code 0 and +6.06 at code 15 (tt), so no code reaches zero. Full scale is
       1.302 V at tt and 1.267 V at fast_hot.
   * - 5.16 um, 10 units
     - Zero crossings at 6.4, 5.5, (slow_hot not run), 7.0 and 8.7. top_ltop rose
       to 0.492 fF.
   * - 5.20 um, 10 units
     - Zero crossings at 7.1, 6.3, 6.4, 7.5 and 9.3. Full scale 1.254, 1.282, 1.263
       and 1.218 V at the first four corners. At ±0.6 V, fast_hot_low_supply
       gives a full scale 13 mV under fast_hot (1.197 against 1.209 V), so that
       corner would end near 1.205 V, under the 1.21 V aim.
   * - 5.20 um, 12 units
     - Zero crossings at 7.0, 6.2, 6.3, 7.3 and 9.5.
   * - 5.22 um, 12 units
     - Zero crossings at 7.24, 6.56, 6.63, 7.58 and 9.84, and full scale 1.295,
       1.326, 1.306 and 1.258 V at the first four corners. Kept until the model's
       ramps read a full scale of ±1.32 to ±1.37 V with the sampler's second cut.
   * - 5.22 um, 8 units
     - A trial on the model, not kept. Full scale ±1.26 V at tt and ±1.24 V at
       fast_hot_low_supply, and about ±1.28 V at slow_cold by the arithmetic of R18
       in the design review, over the ±1.27 V aim.
   * - 5.22 um, 8 units and a fixed unit
     - The present design. Full scale ±1.217 to ±1.257 V on the model (next section).

Full scale
----------

Full scale is set by the part of TOP's capacitance that samples the input and is not
driven afterwards: the TOP wiring to ground, the fixed unit, and the sampler and
preamplifier on TOP. The Cx units take that part back, because their bottom plates sit
on VIN while SAMPLE is high, so they hold no input charge, and then move with their
bits. Roughly, full scale is VREF x Cd / (Cd - Cx + Cp), where Cd is the capacitance
the DAC drives and Cp the undriven part. Cx must be split equally between bits 9 and 8,
whose trial states are opposite on each side, so that it adds no differential offset,
and it therefore moves in steps of two units. The fixed unit adds one unit to Cp, so
8 units of Cx with the fixed unit work like 7 units of Cx alone, while the trial states
stay balanced.

The table gives the model's figures before trim at trim 8, 8 and after the production
trim, from ``EISCAP_WORKERS=2 signoff sim signoff/eiscap.toml model --corner CORNER -j 1
--samples 0`` on this commit (the model, with its parameters from the schematic blocks
and the extracted array). Full scale is 1.2 V x (1022 + gain error) / 1022, because the
gain error is the span from transition 1 to transition 1023 less 1022 LSB of 2.34 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim (P, N)
     - Offset before trim (LSB)
     - Gain error before trim (LSB)
     - Full scale (V)
     - INL (LSB)
     - DNL (LSB)
     - SNDR (dB)
   * - tt
     - 7, 7
     - 0.25
     - +35.0
     - ±1.241
     - 0.67
     - 0.27
     - 59.0
   * - slow_cold
     - 6, 6
     - 0.38
     - +48.3
     - ±1.257
     - 0.26
     - 0.24
     - 33.9
   * - slow_hot
     - 6, 6
     - 0.25
     - +43.5
     - ±1.251
     - 0.46
     - 0.33
     - 56.5
   * - fast_hot
     - 8, 7
     - 0.25
     - +18.0
     - ±1.221
     - 0.77
     - 0.38
     - 57.9
   * - fast_hot_low_supply
     - 7, 8
     - 0.25
     - +14.5
     - ±1.217
     - 0.51
     - 0.43
     - 58.7

With 12 units of Cx the same bench read a gain error of +104 to +144 LSB, a full scale
of ±1.32 to ±1.37 V. The offset ramp has 4 hits a code, so its offset is read in steps
of 0.125 LSB. Most of what it shows is half the untrimmed width error of code 512 at
trim 8, 8. With the tt parameter file, the comparator noise and kT/C set to zero and a
16-hit ramp, the offset is 0.22 LSB at trim 8, 8 and -0.06 LSB at trim 7, 7.

The transistors agree. ``EISCAP_WORKERS=2 signoff sim signoff/eiscap.toml dc_set
--corner CORNER -j 1 --samples 0`` on this commit (schematic blocks, extracted array)
converts ±1.1953 V to codes 1005 and 18 at tt and to 1015 and 8 at
fast_hot_low_supply, a full scale of ±1.240 and ±1.216 V, and the DC set is within 0.30
and 0.27 LSB of its end-point line.

The window of ±1.21 to ±1.27 V leaves about 7 mV at fast_hot_low_supply and 13 mV at
slow_cold. That is about 3 fF more undriven capacitance on TOP at fast_hot_low_supply,
or about 7 fF less at slow_cold, so full scale must be read again whenever the sampler
or the preamplifier input changes.

The trim range holds with mismatch. The ``weights`` bench over 40 samples at tt
(``EISCAP_WORKERS=2 signoff sim signoff/eiscap.toml weights --corner tt -j 2 --samples
40``, this commit, extracted array) picks trim codes 6 to 8 on both sides and leaves at
most 0.099 LSB of segment error after the best trim, against 0.5 LSB in its row. The
sigma of the untrimmed mid-scale DNL is 0.16 LSB and that of bit 9 against twice bit 8
is 544 ppm on the P side.

The planted fault ``tests/faults/cdac_array_bit9_unit_dummy.patch`` types one bit 9
site as a dummy. On the model the trim search then fails, codes 512 to 526 are
missing, and DNL reads 1 LSB with INL 8.0 LSB at tt and at fast_hot_low_supply (the
same model command on a patched copy).

At fast_hot and fast_hot_low_supply the codes at multiples of 32 read about 0.17 LSB
wider than the average on the model, although the AC step weights of the MSB array are
binary within 0.05 LSB there. The array does not explain it, and it was the same on the
first 4 + 4 map.

Failures met
------------

Segment error out of trim range
  With the extraction in place of the estimated wire loads, the 4.44 um bridge left
  the LSB segment too weak at every trim code. The extracted LTOP parasitic is about
  48 fF instead of 6 fF, and the extraction adds about 7.7% to every LSB unit but
  only 2.4% to the bridge. The bridge is now 5.22 um wide (1.25 Cu).

Wider bridge, more TOP-LTOP
  At 5.16 um the bridge's TOP plate came closer to the first LTOP strip, and top_ltop
  rose from 0.481 to 0.492 fF against its 0.5 fF limit. Moving the bridge 1 um towards
  the MSB side gave 0.479 fF, and raising the LTOP bar from 0.6 um to 1.6 um above the
  bridge plate gave 0.415 fF. At 2.6 um it gave 0.398 fF, which was not worth the
  extra height.

Coupling bench read the wrong schematic
  The ``array`` bench always took ``spice/cdac_array.spice`` as its reference, so a
  layout with a new Cx map read about 10 fF of false excess on bits 9 and 8. It now
  takes ``--schematic``, and the configuration uses the default.

Trim bank steps
  A trim unit that is switched off floats, and its bottom plate, track and bus then
  load LTOP through the unit. The trim step of one side falls from about 0.41 LSB a
  code in the schematic to about 0.34 LSB extracted, and the steps are no longer
  binary (0.16 to 0.73 LSB between neighbouring codes at tt). The trim still covers
  5.1 LSB a side at tt, which leaves the zero crossing inside 0 to 15 at every corner.
  Turning the trim units over, so that their top plates float instead, should remove
  most of this, but it has not been tried.

Trim zero at fast_hot_low_supply
  The zero crossing at fast_hot_low_supply sat about 2.3 codes above fast_hot,
  although both corners have the same capacitor corner, and ``midscale`` there read
  0.849 LSB with the nominal codes 10 and 10. Conversions with forced codes put the
  real zero near code 7.3 (0.198 LSB at 8 and 8, 1.31 LSB at 12 and 12), close to
  fast_hot. The AC deck was wrong, not the DAC. With every bit low, VREF still
  reaches TOP through the drivers' off pull-ups (about 9e-5 V/V at ff, 125 C and
  1.62 V, where their gates sit only 0.42 V above VREF), and the deck read each bit
  with that common part added, about 0.08 LSB too much on every bit. A transient step
  never sees it, because it is there before and after the step. The deck now reads
  TOP with every bit low as well, and each step weight is the change of TOP from that
  state. ``midscale`` at fast_hot_low_supply then picks 8 and 7 and reads 0.031 LSB,
  while tt and fast_hot keep their codes (``signoff sim signoff/eiscap.toml midscale
  --corner fast_hot_low_supply,fast_hot,tt``, transistors with the extracted array).
  The zero crossings in the table above were read with the old deck.
