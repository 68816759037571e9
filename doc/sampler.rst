Sampler
=======

The sampler (``spice/sampler.spice``) is a T switch a side. An input gate joins VINP
(VINN) to a middle node MIDP (MIDN), a top gate joins the middle node to TOPP (TOPN),
and a small clamp holds the middle node at VREF during the hold, so an off top gate sees
1.2 V on its far side instead of an input of up to 1.5 V. Each gate is a CMOS
transmission gate whose NMOS gate is bootstrapped: while SAMPLE is high it sits about
0.6 to 0.75 VDD above the input, whatever the input, so the conduction gap that the
second cut had near mid-rail at ss, -40 C and 1.62 V is gone. The PMOS of each gate
keeps its ordinary 0 to VDD drive. The top gate turns off first and sets the sampling
instant, and the input gates follow three inverter delays later.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - VINP, VINN
     - in
     - the inputs, 0.3 to 1.5 V each
   * - TOPP, TOPN
     - inout
     - the DAC top plates
   * - SAMPLE
     - in
     - high while tracking, from the logic
   * - VREF
     - in
     - clamp level of the middle nodes in the hold
   * - VDD, VSS
     - supply
     -

Bootstraps
----------

There are four bootstraps, one for each switch NMOS (XSNP, XSNN on the top gates, XINP,
XINN on the input gates). They are the same circuit on two sets of phases: TT and HT for
the top gates, and TI and HI, three inverters later, for the input gates. In the node
names below the suffix is dropped, so BT is for example BTTP for the P side's top gate.

- In the hold, the capacitor (two 4 um x 4 um MIM units, about 70 fF) has its bottom
  plate BB at VSS through XMB and its top plate BT at VDD through the PMOS XMC, whose
  gate is the switch gate G, held at VSS by the pull-down XMD and its cascode XMK. P,
  the gate of XMT, sits at VDD, so XMT is off.
- When tracking starts, XMS pulls P to BB, XMT turns on, and G charges from BT to about
  0.7 VDD within a few hundred picoseconds, so the switch first conducts like an
  ordinary transmission gate. XMB holds BB at VSS meanwhile, and releases it only after
  the delayed phase E2. Then the long XMI lets BB follow the input, which lifts BT and G
  with it over several nanoseconds, and XMF keeps P at BB so that XMT stays on.
- While tracking, G sits at VIN plus the capacitor voltage. At slow_cold this is 1.0 to
  1.15 V above the input (the capacitor shares its charge with the gate), against
  0.67 V of gate drive at mid-rail in the second cut.
- At the release, TT falls and P returns to VDD, then HT turns on XMD and G falls
  through the cascode in about 0.1 ns. XMC turns on as G falls and holds BT near VDD
  while XMB takes BB back to VSS.

The slow rise is deliberate. At the start of tracking TOP still holds the previous
sample, up to 1.07 V from the new input on one side (up to 1.2 V for a full-scale step),
and a gate that reached VIN + 0.7 VDD before TOP had followed would put more than VDD
across the switch. For a full-scale step at slow_cold, TOP comes within 0.25 V of the
input 2 ns after tracking starts, while G is still about 1 V below its final level.

The capacitor is small on purpose. A larger one would boost G by nearly VDD, and then
the cascode of the pull-down would see more than VDD + 0.1 V from drain to source at the
release for a 1.5 V input at slow_cold (B1 below). With the boost near 0.7 VDD the
cascode, whose source XMP holds at VDD while tracking, sees at most 1.69 V there at
slow_cold.

.. list-table::
   :header-rows: 1

   * - Phase
     - High
     - Drives
   * - TT
     - while tracking
     - P nodes of the top bootstraps (XMS, XMU)
   * - HT
     - in the hold
     - top gate pull-downs (XMD, XMP)
   * - HB
     - in the hold and for about 0.5 ns after tracking starts
     - top bootstrap bottom plates (XMB)
   * - GP, DT
     - GP in the hold, DT while tracking
     - top gate PMOS and its dummy
   * - TI, HI, HC, GP2
     - as TT, HT, HB and GP, three inverters later
     - the input gates
   * - GC
     - while tracking, two inverters after TI
     - the clamps, which turn on in the hold once the input gates are off

The top gate keeps the second cut's sizes (NMOS 9 um, PMOS 10 um). The NMOS has no
dummy. The boosted NMOS keeps its channel over the whole input range, while a dummy
whose gate swings only 0 to VDD loses its channel for top plates above about 0.9 V at
slow_cold, so the pair cancelled at low inputs and not at high ones (B2). Without a
dummy the NMOS leaves a charge that depends on the input only through its body effect,
which mostly cancels between the two sides. The PMOS keeps its half-size dummy, because
both have the same unboosted drive and lose their channels together.

Device voltages
---------------

Every sampler device is held to VDD + 0.1 V from gate to source, gate to drain and drain
to source at all times, and from gate to body while it has no channel. The bootstrap
devices see more than VDD between some of their terminals and ground, so each is placed
where its own terminals stay within that bound:

- G is pulled down through a low-Vt cascode whose source is held at VDD while tracking,
  so the cascode sees G - VDD, and at the release its source stays near VDD - Vt while
  G falls, because the cascode is eight times the width of the pull-down.
- The PMOS XMT and XMC share a well W that a selector (XMW, XMV) and a small MIM to BT
  keep at the higher of BT and G, so neither junction of XMT is forward biased when G
  moves past BT.
- Phase nodes that drive little load get a 2 um x 2 um MIM. Without it their edges
  overshoot VDD by up to 0.15 V at slow_cold through the gate to drain capacitance of
  their own driver.

The ``tracking`` bench reads the worst of these voltages on every sampler device over
its Nyquist record and over a record of full-scale steps (the inputs jump between 0.3
and 1.5 V in the middle of a hold, so tracking starts with each top plate 1.2 V away
from its input), and prints the excess over VDD as ``overstress_v``. Both records start
from the operating point, so the first frame also checks the start-up.

Junctions are not yet all reverse biased. The PMOS XMC has its source at VDD in the well
W, which follows BT, and BT falls below VDD for a few hundred picoseconds twice a frame:
when G first charges from it, and after the release, when BB returns to VSS before XMC
has refilled the capacitor. The bench prints the largest forward bias of any source or
drain junction as ``sine_junction_v`` and ``step_junction_v``: 0.26 to 0.41 V over the
corners (Results below). That passes little current for the few hundred picoseconds it
lasts, but it is not the reverse bias that the rule asks for. An NMOS charger fed from a
charge pump avoided this (B4), but it needs an edge of SAMPLE to lift its pump, so after
a long reset or from the operating point it leaves the capacitor at about VDD - 2 Vt and
the first frame is not sampled.

Cx switches
-----------

The Cx plates X9 and X8 of each DAC side sit on the input while the top plates track,
through the switches XSx9n/p and XSx8n/p in ``cdac_drive``, and TOP's held charge
includes Cx (TOP - X) at the sampling instant, so X must follow the input as closely as
TOP does. The second cut's 0.42/0.15 um low-Vt NMOS and 0.84/0.35 um low-Vt PMOS have 47
kohm at mid-rail at slow_cold (a DC sweep of the pair, which is valid here because
neither gate is boosted). They are now 6/0.15 um and 16/0.35 um, 1.7 kohm at mid-rail,
and the xs and xsb inverters that drive them are wider. Their channel charge lands on X,
which the bit drivers set afterwards, so it costs nothing in the transfer. Their leakage
does: in the hold the low-Vt PMOS has its gate at VDD and its source up to 0.12 V below
it, and at ff, 125 C and 1.62 V a 40/0.35 um PMOS bowed the held transfer to 0.93 LSB
(Results below), which is why the PMOS is 16 um. Boosting the NMOS instead would put
more bootstraps, and their device voltages, into ``cdac_drive``.

Benches
-------

``tracking`` (``benches/tracking.py``) drives the sampler, both DAC sides with a static
trial code, the preamplifier and the latch. Its first deck tracks a -1 dBFS sine of 15
cycles in 32 samples at 1 MS/s through 100 ohm a side and reads TOPP - TOPN 20 ns after
each sampling edge; ``tracking_sndr_db`` is the SNDR of those 32 values. SAMPLE has the
100 ps edges of the logic's output bridges, and the input's own steps take 1 ns. Its
second deck makes full-scale steps in the middle of each hold. Both save every sampler
node, and ``overstress_v`` and ``junction_reverse_v`` are read on both, as above. The
bench then runs the model's front end on the same sine and sampling instants, with
parameters from the block decks at that corner, and ``tracking_agreement_lsb`` is the rms
difference of the held values in LSB.

``sampler`` (``benches/sampler_inl.py``) converts 17 inputs through the whole macro and
reads the held transfer (``sampler_inl_lsb``), the droop over the hold (``droop_lsb``)
and the distance of the top plates from the rails (``top_margin_v``). It also writes the
on-resistance table ``ron.csv`` that the model reads, and runs the model on the same 17
inputs and trim codes; both are read to a fraction of an LSB from the final code and
residue through the DAC's own weights, and ``model_sweep_lsb`` is the largest
difference.

The on-resistance comes from one transient of the sampler alone
(``eiscap.sampler.on_resistance``): both inputs step through 0.3 to 1.5 V in 50 mV
steps, each input is held for 200 ns and then tracked for 250 ns, and 5 ns before SAMPLE
falls the current through a 1 mV source from each top plate back to the input gives the
resistance of that side's two gates in series. Three frames of the first input come
first, because the bootstrap capacitors start empty. A ``.dc`` sweep cannot be used: the
bootstrap capacitors are open in DC, so a boosted gate would float wherever leakage puts
it. The run takes about 12 s.

Results
-------

Each row comes from the ``sampler`` and ``tracking`` benches of the sign-off run in
``.ci/run`` on a clean clone of commit c272453, on the schematic sampler, drivers,
preamplifier and latch with the extracted ``cdac_array``, with the committed 6/16 um Cx
switches and the 100 ps SAMPLE edges of the logic. The on-resistance is the largest of
either side over 0.3 to 1.5 V from the ``sampler`` bench's ``ron.csv``. Limits are
those of the project rows; ``junction_reverse`` is the negative of the largest forward
bias.

.. list-table::
   :header-rows: 1

   * - Corner
     - Held INL (LSB)
     - sampler_inl (LSB), at most 0.5
     - droop (LSB), at most 0.1
     - top_margin (V), at least 0.1
     - tracking (dB), at least 68
     - overstress_v (V), at most 0.1
     - junction_reverse (V), at least 0
     - tracking_agreement (LSB), at most 0.1
     - On-resistance, max (ohm)
   * - tt
     - 0.29
     - 0.02
     - 0.0000
     - 0.279
     - 67.6
     - 0.066
     - -0.32
     - 0.080
     - 213
   * - slow_cold
     - 0.22
     - 0.19
     - 0.0000
     - 0.109
     - 69.6
     - 0.097
     - -0.32
     - 0.046
     - 282
   * - slow_hot
     - 0.19
     - 0.08
     - 0.0008
     - 0.105
     - 72.5
     - 0.089
     - -0.26
     - 0.059
     - 359
   * - fast_hot
     - 0.51
     - 0.03
     - 0.0008
     - 0.266
     - 65.7
     - 0.091
     - -0.41
     - 0.26
     - 200
   * - fast_hot_low_supply
     - 0.73
     - 0.45
     - 0.0000
     - 0.113
     - 65.8
     - 0.059
     - -0.36
     - 0.22
     - 320

Tracking is met at slow_cold, where the second cut read 33.8 dB, and at slow_hot, and the
on-resistance of one side stays between 181 and 282 ohm over 0.3 to 1.5 V at slow_cold,
where the second cut peaked at 54.6 kohm. ``sampler_inl``, droop, top margin and
``overstress_v`` are met at every corner, the last by 0.003 V at slow_cold. Three
figures miss. Tracking reads 65.7 and 65.8 dB at the fast corners and 67.6 dB at tt,
where it read 68.0 dB with 1 ns SAMPLE edges before the bench took the logic's 100 ps.
``tracking_agreement`` misses at the fast corners (next paragraph but one). And every
corner forward-biases a junction (Device voltages, above). The three stand in
``signoff/pending``.

At fast_hot_low_supply the tracking deck with a sine of 1 cycle in 32 samples read 64.1
dB with attempt B5, so that miss is a bow of the held transfer, not bandwidth. Two causes
have been seen. The top gate's NMOS releases in about 0.1 ns and leaves about half of its
channel charge on TOP; a 4.5 um NMOS raised that slow sine to 68.8 dB but cost more at tt
and slow_hot (B6 to B9). And wider Cx switches: a 40 um low-Vt PMOS sits in the hold with
its gate at VDD and its source up to 0.12 V below it, where such a device leaks strongly
at ff, 125 C and 1.62 V, and we take that leakage from the input into X, which then
moves TOP through Cx, to be the mechanism. With the second cut's Cx switches in a working
copy (``signoff sim ... sampler --corner fast_hot_low_supply`` on a scratch
configuration), the same sampler read ``sampler_inl`` 0.21 LSB there against 0.93 LSB
with 40 um, so the 16 um PMOS was chosen (0.45 LSB above). A standard-Vt PMOS does not
leak there but has 14 to 23 kohm at mid-rail at slow_cold (a DC sweep), which would bring
the X lag back.

The sampler remembers the previous sample. On the ``tracking`` bench's step record at tt
a held value after a full-scale step sits 0.84 mV (about 0.4 LSB) toward the previous sample,
because the boost left on the top gate at the release depends on where TOP started
(design note "The boost remembers the previous sample"). The model carries this as a
memory of each side, read on the held deck's three last frames (``doc/model.rst``); at
tt it is 3.4e-4 and 3.3e-4 of the step on the P and N sides. With it the model's front
end agrees with the Nyquist record within 0.046 to 0.080 LSB rms at slow_cold, slow_hot
and tt. At the fast corners the difference is still 0.22 to 0.26 LSB: a fit of it to the
sine and its harmonics at fast_hot (one ``signoff sim ... tracking --corner fast_hot``
run of commit 5a13c90's bench) leaves 0.03 LSB after a lag of the transistors of about
0.23 ns, a gain 0.03% low and 0.12 LSB of third harmonic, which is the same dynamic
error that keeps tracking below 68 dB there and which the model's on-resistance table
and static held transfer do not reproduce.

Decomposition at slow_cold
--------------------------

With the Cx switches of both sides replaced by ideal switches (a ``sw`` element of 10
ohm on xs, in a working copy of ``cdac_drive.spice`` named by a scratch configuration,
not committed), the committed sampler tracks at 68.99 dB at slow_cold, against 69.11 dB
with 6/40 um switches and 68.96 dB with the committed 6/16 um ones (one ``signoff sim``
run of the ``tracking`` bench each). The real switches now cost nothing measurable. The
same comparison on B1, with the second cut's 0.42/0.84 um switches (47 kohm at
mid-rail), gave 66.4 against 65.1 dB, so those had cost 0.15 mV rms.

X was read on the sampler's tracking record at slow_cold (one run of the ``tracking``
deck with X9 and X8 saved, from a scratch bench; the lag is the difference from the
input over its slope wherever the slope exceeded 0.5 V/us late in tracking). With 6/40
um switches X9 lagged the input by 10.7 to 81.3 ps and X8 by 9.7 to 69.8 ps. With the
committed 6/16 um switches X9 lags by 9.1 to 118.2 ps and X8 by 8.0 to 96.2 ps, the most
between 0.73 and 1.07 V, so X9 misses the 0.1 ns aim by 18 ps near mid-rail while
costing nothing measurable in tracking. With Cx at 4 + 4 units, the review's proposal
for full scale, the load on X falls by a third.

The release instant was read on the slow_cold tracking record of the table above as the
time the top gate's NMOS gate falls through 0.5 V above its top plate. Over the 32
samples the crossing came 521.5 to 534.6 ps after the middle of the SAMPLE edge on both
sides, a spread of 12.8 ps for top plates from 0.35 to 1.43 V (11.4 ps for a crossing at
0.7 V above TOP), against 0.3 to 0.6 ns for the second cut's slow edges. We take the
spread to be the body effect, which moves the NMOS threshold by about 0.2 V over the
range, on a gate that falls at about 15 V/ns; the PMOS, whose edge stays slow, is still
counted in the tracking figure.

Longest tracking time at 125 C
------------------------------

With SAMPLE held high the boosted gates sag as their nodes leak. One run at each hot
corner (a scratch bench around the ``tracking`` deck: inputs at 0.95 and 0.85 V, so each
side sits near mid-rail, SAMPLE high for 0.25, 0.25, 1, 2, 4, 8, 16 and 32 us with 0.75
us of hold after each, TOPP - TOPN read 20 ns after each release) gives the shift of the
held value against the second 0.25 us frame:

.. list-table::
   :header-rows: 1

   * - SAMPLE high for (us)
     - fast_hot: shift (LSB)
     - fast_hot: GT at release (V)
     - slow_hot: shift (LSB)
     - slow_hot: GT at release (V)
   * - 0.25
     - 0
     - 2.24
     - 0
     - 2.05
   * - 1
     - 0.14
     - 2.10
     - 0.003
     - 2.04
   * - 2
     - 0.36
     - 1.99
     - 0.009
     - 2.03
   * - 4
     - 0.41
     - 1.98
     - 0.021
     - 2.01
   * - 8
     - 0.41
     - 1.98
     - 0.041
     - 1.96
   * - 32
     - 0.41
     - 1.98
     - 0.079
     - 1.71

At fast_hot the boosted gate leaks down to VDD (1.98 V) within about 3 us, after which
the switch works as an ordinary transmission gate and the held value sits 0.41 LSB off
its boosted value. At slow_hot the gate loses about 11 mV/us and is still boosted after
32 us. The held value therefore never moved by 0.5 LSB in these runs, and the figure for
the datasheet is the time for which the boost itself holds: 1 us at 125 C (fast_hot,
where the gate has lost 0.15 V of its 1.29 V boost and the held value has moved 0.14
LSB).

CPU time
--------

One conversion deck of the ``sampler`` run at slow_cold (input 0 V), rerun alone under
``/usr/bin/time``, took 29.9 s of CPU (29.4 s user), below the 40 s line of the budget
and the 55 s the second cut took there. The 17 conversions of that run took 26 to 37 s
each by their file times, two running at a time. Those runs stepped at most 0.2 ns; the
conversion decks now step at most 2 ns (``doc/timing.rst``), and one tt conversion of the
``sampler`` bench took 14.5 s of CPU alone on the machine.

Attempts
--------

Each attempt was run with ``signoff sim`` at the corners named, one run a corner, and
has its record in ``doc/attempts/`` (``sampler_b1.rst`` to ``sampler_b10.rst``).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figures
     - Outcome
   * - B1
     - a bootstrap for each switch NMOS, boost about 0.8 VDD, NMOS chargers fed from a
       charge pump, half-size NMOS and PMOS dummies, input gate NMOS 20 um
     - tracking 65.1 dB (slow_cold), 66.4 dB with ideal Cx switches; on-resistance
       187 to 241 ohm; overstress 0.51 V (cascode at the release)
     - the gap is closed; the cascode is overstressed
   * - B2
     - boost about 0.7 VDD, bottom plate held while the gate charges
     - tracking 66.0 dB, slow sine 67.3 dB (slow_cold)
     - the unboosted NMOS dummy no longer matches the boosted switch
   * - B3
     - no NMOS dummy; Cx switches 6/40 um
     - tracking 69.4 dB, slow sine 69.6 dB (slow_cold); overstress 0.15 V (phase edges)
     - tracking met at slow_cold
   * - B4
     - MIM loads on the phase nodes, well selector, loaded P nodes
     - tracking 69.3 dB, overstress 0.099 V (slow_cold); sampler_inl 194 LSB
     - the pump-fed chargers leave the bootstrap empty at the operating point
   * - B5 (kept)
     - PMOS chargers on the switch gate, no pump
     - see the table above (Cx switch PMOS 40 um)
     - met at slow_cold, tt and slow_hot; misses at the fast corners
   * - B6
     - top gate NMOS 4.5 um
     - tracking 68.6 dB and overstress 0.111 V (slow_cold); slow sine 68.8 dB
       (fast_hot_low_supply)
     - the cascode over the bound
   * - B7
     - B6 with a 2.5 um PMOS dummy
     - slow sine 72.5 dB (fast_hot_low_supply); tracking 67.8 dB (tt), 65.3 dB
       (slow_cold)
     - suits the fast corners only
   * - B8
     - B6 with fast GP and DT edges
     - tracking 68.2 dB (slow_cold), 63.4 dB (fast_hot_low_supply)
     - worse at the fast corner
   * - B9
     - the top gate halved: NMOS 4.5 um, PMOS 5 um, dummy 2.5 um, cascode 24 um
     - tracking 68.5 (slow_cold), 66.8 (tt), 69.7 (slow_hot), 65.6 dB
       (fast_hot_low_supply); sampler_inl 0.85 LSB (fast_hot_low_supply)
     - worse at tt and slow_hot, still short at the fast corner
   * - B10 (kept)
     - B5 with the Cx switch PMOS at 16 um
     - sampler_inl 0.46 LSB (fast_hot_low_supply); tracking 68.96 dB (slow_cold)
     - the Cx switch leakage was most of the bow at fast_hot_low_supply

The second cut
--------------

The second cut had the same T switch with unboosted gates: a 9/0.15 um low-Vt NMOS and
10/0.15 um standard-Vt PMOS in the top gate with half-size dummies, and a 40/45 um input
gate. Its record is kept here, because the third cut's sizes and its dummies come from
it.

Decomposition of the second cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each line is one ``signoff sim signoff/eiscap.toml BENCH --corner C`` run on the
schematic blocks with the extracted array, run once and recorded, not kept as a bench.
The lines marked "earlier" were run in the first session of this issue on the same
benches and are quoted from its record, not rerun. "First cut" is one low-Vt
transmission gate a side (NMOS 11/0.15, PMOS 15/0.35 um, half-size dummies), the
landed design of the first issue. The held figure is read before the first decision,
the converter figure after the last, so their difference is what the voltage-dependent
capacitance on TOP adds while the DAC swings TOP back to the common mode.

.. list-table::
   :header-rows: 1

   * - Run
     - Variant
     - Corner
     - Held INL (LSB)
     - sampler_inl (LSB)
     - Other
   * - base
     - first cut
     - tt
     - 0.81
     - 0.90
     - tracking 60.8 dB
   * - base
     - first cut
     - slow_cold
     - 1.10
     - 1.04
     - droop 0.001 LSB
   * - base
     - first cut
     - slow_hot
     - 1.29
     - 2.11
     - droop 2.11 LSB
   * - base
     - first cut
     - fast_hot
     - 0.70
     - 1.72
     - droop 0.031 LSB
   * - base
     - first cut
     - fast_hot_low_supply
     - (failed)
     - (failed)
     - a residue of 134 steps: the held charge leaks away
   * - earlier
     - first cut, ideal switches
     - tt
     -
     - 0.35
     - 0.23 at slow_hot
   * - earlier
     - first cut without dummies
     - tt
     -
     - 3.13
     -
   * - earlier
     - first cut at half width
     - tt
     - 0.23
     - 0.80
     -
   * - earlier
     - first cut, preamplifier tail off while tracking
     - tt
     -
     - 0.60
     - 2.12 at slow_hot (droop)
   * - D1
     - first cut, Cx input switches ideal
     - tt
     -
     -
     - tracking 60.7 dB
   * - D2
     - A1 with ideal 450 ohm switches
     - tt
     -
     -
     - tracking 80.3 dB
   * - D3
     - A1, sine of 1 cycle in 32 samples
     - tt
     -
     -
     - tracking 59.8 dB
   * - D4
     - A3 with the Cx input switches ideal
     - tt
     - 0.15
     - 0.48
     - A3 itself: 0.49
   * - D5
     - A3 with ideal 450 ohm switches
     - tt
     - 0.29
     - 0.027
     - 0.028 at slow_cold
   * - D6
     - A4 with no junction area on the top gates and dummies
     - tt
     - 0.12
     - 0.48
     - 0.59 at fast_hot (A4: 0.55)
   * - D7
     - A4 without dummies
     - tt
     - 0.31
     - 0.53
     - A4 itself: 0.10 and 0.44

What these show:

- Channel charge of the switches. With ideal switches the bow falls from 0.90 to 0.35
  LSB (first cut) and, once the preamplifier tail is off, from 0.49 to 0.03 LSB (D5
  against A3). Almost all of what is left in the landed design is the switches'.
- Dummies. Without them the first cut bows by 3.13 LSB, so they cancel most of the
  first cut's channel charge. In the kept design they take the held bow from 0.31 to
  0.10 LSB but the converter's only from 0.53 to 0.44 LSB (D7): they stay on during the
  hold, their channel is then part of TOP, and its charge at the end of the conversion
  no longer depends on the input.
- Voltage-dependent capacitance on TOP. The held and converter figures differ by 0.1
  to 0.5 LSB in every run with real switches. The junctions of the top gates and
  dummies are not the cause: without any junction area on them the bow is 0.48 LSB at
  tt against 0.44 with it (D6, which also drops the middle-node side of the top gates).
  What is left is the channel charge of the top gates and dummies while TOP moves.
- Preamplifier gate charge. With its tail on while tracking, the input pair carries
  the whole tail current on the side of the higher input, and its gate charge follows
  the input. Switching the tail off took the bow from 0.90 to 0.49 LSB at tt (A1 to
  A3) and the tracking SNDR from 59.7 to 69.2 dB.
- Cx switches. Making them ideal changes nothing measurable (D1, D4).
- Tracking. With ideal switches tracking reaches 80.3 dB (D2), and a slow sine gives
  the same 59.8 dB as the Nyquist one (D3): at tt the tracking SNDR is set by the static
  bow of the held value, not by the bandwidth.
- Droop. The first cut drifts by 2.11 LSB at slow_hot and cannot convert at
  fast_hot_low_supply: its low-Vt PMOS, gate at 1.62 V and source at a 1.5 V input,
  leaks 237 nA at ff and 125 C (one DC operating point, ``pfet_01v8_lvt`` 15/0.35 um,
  1.5 V to 1.2 V). A standard-Vt 12/0.15 um PMOS leaks 5.7 nA there, and 0.1 nA or less
  once its higher terminal is the clamp at 1.2 V.

Attempts A1 to A8
~~~~~~~~~~~~~~~~~

Each attempt was run with ``signoff sim`` at the corners named, one run a corner.
Each has its record in ``doc/attempts/`` (``sampler_a1.rst`` to ``sampler_a8.rst``).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figures
     - Outcome
   * - A1
     - first cut with the PMOS standard-Vt 12/0.15 um and its dummies 6/0.15 um
     - sampler_inl 0.90 (tt), 0.59 (slow_hot), 5.35 (fast_hot_low_supply); droop 0.059
       (slow_hot), 8.78 (fast_hot_low_supply); tracking 59.7 dB (tt)
     - the held bow falls (0.81 to 0.52 LSB at tt) but not the converter's, and the
       input still leaks onto TOP at fast_hot_low_supply
   * - A2
     - T switch: top gate 15/17 um, input gate 28/30 um, clamp to VREF
     - sampler_inl 1.00 (tt), 0.63 (slow_hot), 0.64 (fast_hot_low_supply); droop 0.0008
       LSB at slow_hot and fast_hot_low_supply
     - droop solved; the larger top gate bows more
   * - A3
     - A1 with the preamplifier tail off while SAMPLE is high
     - sampler_inl 0.49 (tt), 0.36 (slow_hot); droop 0.059 (slow_hot); tracking 69.2 dB
       (tt)
     - the bow and tracking met at tt, droop not solved
   * - A4
     - A2's T switch with A1's top gate (11/12 um), and A3's preamplifier
     - sampler_inl 0.44 (tt), 0.08 (slow_cold), 0.31 (slow_hot), 0.55 (fast_hot), 0.30
       (fast_hot_low_supply); droop at most 0.0008 everywhere; tracking 69.0 dB (tt),
       34.1 (slow_cold), 60.1 (slow_hot), 70.5 (fast_hot), 70.1 (fast_hot_low_supply);
       on-resistance 51.8 kohm at slow_cold
     - met everywhere but sampler_inl at fast_hot and tracking at the slow corners
   * - A5
     - A4 with low-Vt PMOS: top gate 15/0.5 um, dummies 7.5/0.5 um, input gate
       30/0.35 um
     - sampler_inl 1.47 (tt), 3.43 (slow_cold), 1.22 (fast_hot), 2.92
       (fast_hot_low_supply); tracking 56.7 dB (tt), 49.4 (slow_cold), 55.1
       (slow_hot); on-resistance 3.96 kohm at slow_cold
     - the conduction gap at slow_cold closes, but the long channel's charge bows the
       transfer three to eight times as much; rejected
   * - A6
     - A4 with the first cut's low-Vt PMOS in the top gate (15/0.35 um, dummies 7.5/0.35
       um) and a 30/0.35 um low-Vt PMOS in the input gate
     - sampler_inl 0.60 (tt), 2.27 (fast_hot_low_supply); droop 0.0066
       (fast_hot_low_supply); tracking 60.3 dB (tt), 54.1 (slow_cold), 62.5 (slow_hot);
       on-resistance 2.18 kohm at slow_cold; the same at slow_cold with a sine of 1 cycle
       in 32 samples: 58.0 dB
     - tracking improves at the slow corners and falls at tt; during the first bit cycle
       a top plate above the 1.2 V clamp leaks into the middle node (237 nA at 1.5 V), so
       the transfer bends near the top of the range at fast_hot_low_supply; rejected
   * - A7 (kept)
     - A4 with a smaller top gate (9/10 um, dummies 4.5/5 um) and a larger input gate
       (40/45 um, drivers 3/6 um), for about the same series resistance
     - see the table below
     - the bow met at every corner; tracking better at tt and fast_hot, the same at
       slow_hot and slow_cold
   * - A8
     - A7 with a 7/8 um top gate and a 50/55 um input gate
     - sampler_inl 0.31 (fast_hot); tracking 68.9 dB (tt), 58.9 (slow_hot)
     - less bow, but tracking falls; not kept

The second cut, A7, per corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim`` at each corner, one run a corner, on the committed sampler, with the
extracted array. ``.ci/run`` on a clean clone of commit 6993b66 gave the same sampler_inl,
droop, top_margin and tracking figures:

.. list-table::
   :header-rows: 1

   * - Corner
     - Held INL (LSB)
     - sampler_inl (LSB), at most 0.5
     - droop (LSB), at most 0.1
     - top_margin (V), at least 0.1
     - tracking (dB), at least 68
     - On-resistance, max (ohm)
   * - tt
     - 0.12
     - 0.33
     - 0
     - 0.285
     - 71.2
     - 1261
   * - slow_cold
     - 0.16
     - 0.06
     - 0
     - 0.123
     - 33.8
     - 54561
   * - slow_hot
     - 0.12
     - 0.23
     - 0.0000
     - 0.122
     - 60.0
     - 1786
   * - fast_hot
     - 0.08
     - 0.44
     - 0.0008
     - 0.290
     - 77.9
     - 501
   * - fast_hot_low_supply
     - 0.26
     - 0.24
     - 0.0008
     - 0.122
     - 69.8
     - 850

The droop is met at every corner, by a thousandfold at fast_hot_low_supply, where the
first cut could not convert, and the bow at every corner. The end points' TOP waveforms
at fast_hot_low_supply (the leakiest corner) and at fast_hot (the worst bow), read from
the runs' ``top_waveform.txt`` and plotted once, stay between 0.29 and 1.50 V after
tracking, settle in each cycle and show no drift or dip. At slow_hot a slow sine (1
cycle in 32 samples) gives 79.9 dB of tracking SNDR against 60.0 dB near Nyquist, so
the miss there is the on-resistance's, not the bow's.

Tracking missed at slow_cold and slow_hot. At ss and 1.62 V neither device of a gate
conducts well near mid-rail: the low-Vt NMOS has 0.72 V of gate drive against a
threshold raised by the body effect, and the standard-Vt PMOS has 0.9 V against a
threshold near 0.9 V at -40 C. The on-resistance of one side peaked at 54.6 kohm near
0.95 V at slow_cold and at 1.8 kohm at slow_hot (from the ``.dc`` sweep, which was valid
for unboosted gates). In one extra transient of the A4 tracking deck at slow_cold the
top plate lagged the input by about 28 ns near mid-rail, and the held values near zero
missed by up to 33 mV. This is what the third cut's bootstraps remove.
