CDAC drivers
============

Each bottom plate of the CDAC is driven by an inverter between VREF and VSS in
``spice/cdac_drive.spice``. The pull-up is a low-Vt PMOS whose gate swings from 0 to
VDD, so it is off with at least 0.42 V of margin at every supply. The pull-down is a
regular NMOS whose gate swings from 0 to VREF through a predriver on VREF, so it sees
the same 1.2 V of gate drive at every supply. The two Cx groups (X9 and X8) follow
their bits through three-state drivers that share the bit's predrivers and are enabled
once the top plate has been released.

Matching the edges
------------------

At each decision the dropped bit falls and the next trial bit rises on the P side, and
the opposite happens on the N side. The two plates pull on each other through the
floating top plate, so a driver does not see its own capacitor alone. The larger plate
wins, and in the first cut the smaller plate was dragged backwards until its own driver
caught up. When the pull-up lagged, the plate that should rise was left floating and
followed TOP down, and TOP dipped by a large part of an MSB step (R12 in the design
review).

The sizes are therefore set from simulation rather than by scaling with the unit
count. The rules we kept are:

* the dropped plate should lead the trial plate slightly, never lag it, because that
  moves each top plate inward from the rail it started near at the end points;
* the NMOS of the small plates (bits 6, 5, 1 and 0) is long, so that its fall keeps
  pace with the low-Vt pull-up at slow_cold;
* the bit 9 pull-up stays wide (2.6/0.35 um) and only its pull-down is narrow, because
  B9 must hold VREF on its own in the restore cycle while the rest of the array falls;
* bit 4, the MSB of the LSB segment, is slowed to the pace of bit 3, and bit 8 is wider
  than its share because it always pulls against bit 9;
* the pull-ups of bits 7, 6, 2 and 1 are wider than their share, and those of X9 and
  X8 wider still because an enable device sits in series, since with the extracted
  routing the low-Vt rise trails the NMOS fall at slow_cold.

The ``cdac_step`` bench (``benches/cdac_step.py``) drives both DAC sides, the sampler and
the preamplifier load from bench sources with the logic's timing. It converts the two
end points (±1.195 V) with every bit dropped and every bit kept, then makes one MSB step
at mid-scale. It prints the least distance of either top plate from a rail during the
hold (``rail_margin_v``), the largest excursion of a top plate beyond its levels before
and after an edge, and the settling error 25 ns after the step. For the falling and
rising plates of each decision of the top end point it reads the time from the edge
to the plate's half swing, and ``skew_ns`` is the largest difference between the
falling and the rising plate of one side at one decision.

Results
-------

Figures from the ``cdac_step`` bench of the sign-off run in ``.ci/run`` on a clean clone
of commit c272453, with the bootstrapped sampler, the schematic drivers (bits 9 and 8 at
28 and 12 units) and preamp, and ``cdac_array`` extracted from its layout (Cx at 4 + 4
units with one fixed unit on TOP). Delays are in ns from the code edge to half swing, for
the first decision (bit 9 dropped, bit 8 tried), each taken on the side where the plate
moves that way. ``excursion_v`` includes the restore cycle.

.. list-table::
   :header-rows: 1

   * - Corner
     - B9 fall
     - B9 rise
     - B8 rise
     - B8 fall
     - Largest rise
     - Largest fall
     - skew_ns
     - excursion_v
     - rail_margin_v
     - settle_lsb
   * - tt
     - 2.10
     - 1.16
     - 1.30
     - 1.92
     - 1.86
     - 2.46
     - 1.12
     - 0.075
     - 0.251
     - 0.0004
   * - slow_cold
     - 2.75
     - 1.70
     - 2.03
     - 2.65
     - 3.69
     - 3.39
     - 1.01
     - 0.088
     - 0.104
     - 0.0004
   * - slow_hot
     - 3.08
     - 1.41
     - 1.61
     - 2.85
     - 2.35
     - 3.66
     - 2.04
     - 0.067
     - 0.100
     - 0.0004
   * - fast_hot
     - 1.61
     - 0.93
     - 0.98
     - 1.39
     - 1.41
     - 2.08
     - 1.10
     - 0.069
     - 0.249
     - 0.0007
   * - fast_hot_low_supply
     - 1.60
     - 0.94
     - 0.99
     - 1.39
     - 1.42
     - 2.16
     - 1.16
     - 0.067
     - 0.110
     - 0.0030

With Cx at 4 + 4 units bits 9 and 8 keep 28 and 12 units of their own instead of 26 and
10, and their output devices are now scaled to those counts (bit 9 pull-up 2.8 um and
pull-down 0.81 um, bit 8 pull-up 1.8 um and pull-down 0.66 um). With the drivers sized
for the old counts the skew had been 1.72 ns at slow_cold and 2.16 ns at slow_hot (the
second-cut sampler); it is now 1.01 and 2.04 ns. No row reads the skew. The rail margin
at the two low-supply slow corners, 0.100 and 0.104 V, is set by the highest sampled
input (VINP = 1.498 V for +1.195 V), as the next paragraph but one explains.

The first cut of this table (commit c2d5844, first-cut sampler, 12 units of Cx) gave
a skew of 0.91, 1.14, 1.99, 1.00 and 1.00 ns and ``excursion_v`` of 0.075, 0.097, 0.068,
0.065 and 0.099 V at the five corners in the order above.

At the low supply the highest top plate is the sampled input itself (VINP = 1.498 V for
+1.195 V), so ``rail_margin_v`` cannot exceed about 0.12 V at 1.62 V, and the 0.100 to
0.110 V of the three low-supply corners is that limit less the 12 to 22 mV by which the
highest plate rose above the input during the conversion (``top_highest_v`` 1.510 to
1.520 V). With the first-cut sampler it
failed at fast_hot_low_supply, because TOPP climbed by about 0.43 mV/ns through the hold
as the off PMOS switch leaked (R9) and the top plates stood up to 1.70 V after the
restore cycle. The sampler's second cut (``doc/sampler.rst``) removed the leak.

The largest excursion is not at a decision but in the restore cycle after the kept end
point, where every plate but B9 falls at once on the P side and drags B9 and TOPP down
for a few ns. At the decisions alone (read from the waveforms of an earlier run, with the
second-cut sampler and the drivers before their rescale) TOP moved by at most 44, 54, 50,
39 and 30 mV beyond its levels at the five corners, always inward, against 40 to 51 mV
with 12 units of Cx; that reading was not repeated on the present design. ``dc_set`` with the first-cut drivers is given
in the attempts below.

Attempts
--------

Every attempt was run with ``cdac_step`` at slow_cold and fast_hot. Attempts 0 to 5 ran
on the schematic array with its estimated wire loads, before the extracted array
replaced it, and attempt 5 was then run again on the extracted array. Up to attempt 5
``excursion_v`` was mostly set at the first decision, and from then on in the restore
cycle.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Array
     - Change
     - slow_cold rail_margin_v
     - slow_cold excursion_v
     - slow_cold skew_ns
     - fast_hot excursion_v
   * - 0
     - schematic
     - widths scaled with units (0.1 um PMOS, 0.042 um NMOS a unit), as found
     - 0.117
     - 0.199
     - 2.39
     - 0.091
   * - 1
     - schematic
     - bit 9 and bit 4 at half width, long NMOS on the small bits, weaker X9
     - 0.091 (fail)
     - 0.267
     - 2.45
     - 0.183
   * - 2
     - schematic
     - bit 9 at 1.9/0.75 um, bit 4 at 2.2/0.9 um
     - 0.114
     - 0.175
     - 2.10
     - 0.128
   * - 3
     - schematic
     - bit 8 and X8 wider, X9 matched to B9, bit 4 at 2.0/0.7 um
     - 0.116
     - 0.218
     - 1.34
     - 0.129
   * - 4a
     - schematic
     - bit 9 back at 2.6/1.1 um with weak turn-on predrivers
     - -0.089 (fail)
     - 0.356
     - 1.84
     - not run
   * - 4b
     - schematic
     - bit 9 at 2.6/1.1 um with all four predrivers weak and long
     - -0.168 (fail)
     - 0.435
     - 3.01
     - 0.331
   * - 5
     - schematic
     - attempt 3 with the bit 9 pull-up back at 2.6 um
     - 0.117
     - 0.137
     - 1.34
     - 0.082
   * - 5
     - extracted
     - the same drivers on the extracted array
     - 0.117
     - 0.089
     - 2.33
     - 0.062
   * - 6
     - extracted
     - pull-ups of bits 7, 6, 5, 2, 1 and 0 wider or shorter, bits 7 and 2 pull-down 0.5/0.15 um
     - 0.117
     - 0.105
     - 1.39
     - 0.071
   * - 7
     - extracted
     - X9 and X8 pull-ups at 1.0 and 1.6 um, kept while Cx was 12 units
     - 0.118
     - 0.097
     - 1.14
     - 0.065
   * - 7
     - extracted
     - attempt 7 again with the sampler's second cut
     - 0.124
     - 0.101
     - 1.16
     - not run
   * - 8
     - extracted, Cx 4 + 4 and a fixed unit
     - Cx drivers at two thirds of their width (X9 pull-up 0.68 um, X8 1.1 um),
       bits 9 and 8 now 28 and 12 units on unchanged drivers, second-cut sampler
     - 0.124
     - 0.082
     - 1.62
     - not run
   * - 9
     - the same
     - X8 pull-up at 1.3 um, as X8 rose last (3.51 ns, now 3.29 ns)
     - 0.124
     - 0.082
     - 1.62
     - not run
   * - 9t
     - the same
     - trial copy: bit 9 and bit 8 output devices scaled to 28 and 12 units
     - 0.124
     - 0.094
     - 1.01
     - not run
   * - 10
     - extracted, MSB map re-dealt
     - attempt 9 on the present map (kept)
     - 0.124
     - 0.083
     - 1.72
     - 0.064
   * - 10t
     - extracted, MSB map re-dealt
     - trial copy: attempt 9t on the present map (slow_hot skew 1.87 ns)
     - 0.124
     - 0.096
     - 1.01
     - not run

``dc_set`` stays met. With attempt 5 on the schematic array it gave 0.94 LSB at tt
and 1.20 LSB at slow_cold, and the tt run with the drivers as found gave the same codes
(0.94 LSB), so the drivers do not move the DC set. With attempt 7 on the extracted array
(``signoff sim CONFIG dc_set``, CONFIG as above) it gives 0.86 LSB at tt and 0.70 LSB at
slow_cold, against 2 and 3 LSB.

Failures met
------------

Bit 9 too slow after halving its driver
   Halving the bit 9 devices (attempt 1) tripled its delay at slow_cold, from 1.0 to
   3.1 ns, because B9 then fought bits 8 and X8 through TOP instead of leading them.
   B8 rose first and the margin fell to 91 mV. The pull-down alone was narrowed in the
   end.

Restore cycle pulled B9 down
   With a narrow bit 9 pull-up (attempt 3), B9 fell from 1.2 to 0.45 V in the restore
   cycle, when every other plate on the P side falls at once, and TOPP reached 0.14 V.
   The pull-up went back to 2.6 um.

Slow predrivers let TOP leave the rails
   Slowing bit 9 through its predrivers (attempts 4a and 4b) kept the output devices
   strong, but the pull-up turned off before the pull-down turned on. B9 floated at
   VREF while B8 rose, and TOPP went to 1.71 and 1.79 V, above VDD. Edge timing is set
   by the output devices, and each predriver stays fast in both directions.

Extracted routing slowed the rises
   Moving from the estimated wire loads to the extracted array (attempt 5 on both)
   raised the skew at slow_cold from 1.34 to 2.33 ns. The routing loads every plate,
   and the low-Vt pull-ups lost more than the pull-downs, so the trial plates of bits 7
   and 2 and the Cx plates rose up to 2 ns after their partners fell. Wider pull-ups
   on those plates (attempts 6 and 7) brought the skew back to 1.14 ns.
