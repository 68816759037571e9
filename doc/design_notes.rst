Design notes
============

Failures met while building the design, each with its cause and the fix that went
into it, or the plain statement that it is still open. Figures come from schematic simulations at tt unless a corner
is named. They were one-off runs, not part of CI.

Cx never left VIN
-----------------

The first AC step weights of the DAC showed bit 9 at 29.8 units and bit 8 at 13.9,
so the Cx units did not follow their bits. The delay chain that times Cx used nodes
named ``d1`` to ``d3``. SPICE names are case-insensitive, so these were the DAC's own
bit inputs ``D1`` to ``D3``. The chain nodes are now ``delay1`` to ``delay3``.

Bridge capacitor too large
--------------------------

With the bridge at 3.1 um x 3.1 um (the plain bridge equation with the expected LTOP
parasitic), the per-side segment error was -2.1 LSB at trim code 8 and crossed zero
near code 13. The equation leaves out the 0.1 fF couplings from each bottom plate to
TOP, which shrink the mid-scale MSB step by about 0.5 LSB. The schematic bridge
became 2.98 um x 2.98 um, and the error crossed zero near code 8. For the same reason
the nominal trim code is found from the CDAC's AC step weights (the bridge network
solved with its parasitics) rather than from the bridge equation alone. Once the array
was drawn and extracted, the bridge grew to 5.22 um x 2 um (``doc/layout.rst``).

Full scale lost to the sampler
------------------------------

The first sampler met the 1 kohm budget at ss, 1.62 V, -40 C with 22 um NMOS and
30 um PMOS switches and half-size dummies. They put about 110 fF on each top plate,
and with only 4 units of Cx the converter's LSB was 2.02 mV instead of 2.34 mV, so
±1.195 V read 1023 and 0. The sampler is now half that size (see below), which leaves
about 57 fF, and Cx is 12 units, enough for the extra load at cap low.

Sampler charge injection bowed the transfer curve
-------------------------------------------------

With the 22/30 um sampler the DC set was 5.9 LSB from the end-point line at ±0.6 V.
Runs with an ideal switch (1.2 LSB) and with the real devices held off (0.65 LSB)
showed that the bow came from the switches turning off, not from their junctions.
The channel charge of both devices rises with VIN and the PMOS (30/0.35 um, about
90 fF of gate) dominates. Three changes together brought the held top-plate voltage
within 0.9 mV of its end-point line at tt and 2.3 mV at slow_hot:

* switches of 11/0.15 um (NMOS) and 15/0.35 um (PMOS), about 1.5 kohm at mid-rail at
  ss, 1.62 V, -40 C, which still settles the 250 ns of tracking to well past 10 bits;
* minimum-width final gate drivers, so the gates turn off in about a nanosecond and
  most of the channel charge drains back to the input;
* half-size dummies, which absorb what still reaches the top plate.

This trades the 1 kohm budget for linearity, so the tracking distortion near
Nyquist has to be checked when the model takes the sampler's dynamic transfer.

Latch decision memory
---------------------

The first latch drove a NAND SR latch straight from the StrongARM outputs. The input
capacitance of a NAND depends on the state it holds, so the two outputs were loaded
unequally and a 1 mV input repeated the previous decision at tt. An inverter on each
output now isolates the SR latch, which is NOR-based as a result.

Logic through d_cosim
---------------------

* A falling-edge enable ANDed with the inverted clock gave a clock-to-output-wide
  LATCH pulse in cycle 14, seen as 11 pulses a frame. The enable is now registered on
  the rising edge, while the inverted clock is low.
* An ``adc_bridge`` with a band between ``in_low`` and ``in_high`` gives X on each
  clock edge, and both 0 to X and X to 1 are rising edges in Verilog. Codes came out
  wrong (768 for 640). The bridges now use one threshold at vdd/2.
* A single 33-bit output vector hung ngspice, because the Icarus bridge carries at
  most 32 bits a port. The wrapper has two output vectors.

Sampler second cut
------------------

These came up in the sampler's second cut. The runs and figures behind them are in
``doc/sampler.rst``.

The held charge leaked away at ff, 125 C and 1.62 V
   Cause: the off low-Vt PMOS had its gate at 1.62 V and its source at a 1.5 V input,
   and leaked 237 nA (one operating point at that corner). A standard-Vt PMOS at 0.15
   um alone (attempt A1) still left 8.8 LSB of droop, because its higher terminal was
   still the input. Fix: a T switch whose middle node is clamped to VREF during the
   hold, so the off top gate's higher terminal is 1.2 V. Droop is now 0.0008 LSB there.

The preamplifier's gate charge followed the input
   Cause: with its tail on while tracking, the input pair carried the whole tail
   current on the side of the higher input, so the gate charge on TOP depended on the
   input, and the preamplifier's balanced state at the end of a conversion did not
   give it back. Fix: a switch in the tail's drain path, off while SAMPLE is high. The
   bow fell from 0.90 to 0.49 LSB and tracking rose from 59.7 to 69.2 dB at tt.

The standard-Vt PMOS leaves a conduction gap at slow_cold (open)
   Cause: at ss, 1.62 V and -40 C neither the low-Vt NMOS nor the standard-Vt PMOS
   conducts well near mid-rail, and one side of the sampler peaks at 54.6 kohm near 0.95 V.
   DC inputs still settle, because the top plates return to the common mode after each
   conversion, but a sine near Nyquist crosses mid-rail at its steepest and the held
   value lags it: tracking is 33.8 dB at slow_cold. Not fixed: the low-Vt PMOS that
   closes the gap either bows the transfer (0.5 um, attempt A5) or leaks (0.35 um, A6,
   next note). Listed in ``signoff/pending``.

A low-Vt top gate leaks above the clamp in the first bit cycle
   Cause: in the first bit cycle the top plate still holds the input, up to 1.5 V,
   above the 1.2 V clamp, so an off low-Vt 15/0.35 um PMOS leaks from TOP into the
   middle node until the first decision moves the plate. At fast_hot_low_supply the
   transfer bent by 2.27 LSB near the top of the range (attempt A6). Fix: the top gate
   keeps the standard-Vt PMOS.

Model and its block simulations
-------------------------------

These came up while building the real-number model (``doc/model.rst``).

The held deck put the DAC 70 codes off the final code
   Cause: the code each frame's input ends on was worked out from the step weights per
   volt of VREF without multiplying by VREF, so the DAC moved 1.2 times too far and the
   residues read 0.17 V at the end points. Fix: the reference enters the code estimate,
   and the deck now fails when a residue is more than 24 codes, which would mean a wrong
   code again. Residues are a few millivolts at tt.

The first frame of every model run was not tracked
   Cause: the model tracked on the rising edge of SAMPLE, but SAMPLE is already high
   from reset, so the first frame held the initial 0.9 V on both plates and read code
   512 whatever its input. A near-Nyquist record read 35 dB at tt, and the first input
   of every trim sweep and DC set was wrong. Fix: the tracking loop waits on the level
   of SAMPLE, and the sine of the harness does the same. The record reads 57.7 dB and
   the first DC conversion agrees with the transistors.

The model ran at 150 conversions a second
   Cause: the plates were stepped every 0.5 ns with a piecewise-constant input, and
   Icarus spends about 25 us on each step of real arithmetic. Fix: the plates are
   updated every 25 ns with the exact solution of the RC for an input that runs in a
   straight line between looks, which also takes out the half-step delay. A frame now
   costs about 0.7 ms.

Icarus crashed on the model
   Cause: Icarus 13 does not take unpacked arrays as task or function arguments, and
   its automatic tasks with locals crashed vvp (a segmentation fault in the signal
   code). Fix: static tasks and functions, and the tables kept as flat arrays indexed by
   row.

The held deck took 4 minutes at tt
   Cause: ``tran 0.2n`` caps ngspice's step at 0.2 ns over 16 us in which almost nothing
   moves. Fix: a 2 ns step ceiling (the edges are breakpoints of the PWL sources, so they
   are still resolved), which kept the held values within 41 uV of the 0.2 ns run at
   tt, and frames of 0.5 us, read 150 ns after the final code goes on. The deck takes
   about 30 s at tt.

The trim search could not measure a converter with missing codes
   Cause: with a unit of bit 9 missing (the planted fault), 15 codes around 512 are
   missing at every trim code, so no ramp resolves the reference window and the search
   raised an error, which left the model bench with no figures. Fix: the model bench
   reads its linearity at trim 8, 8 when the search fails, and prints trim_failed, held
   at zero by a row of its own, so a search that fails never passes unseen.

The full scale is wider than the plan's aim
   Cause: Cx was sized at 12 units when the extracted array put full scale at 1.258 V
   at fast_hot (``doc/layout.rst``). The model's ramps now read a gain error of +104 to
   +144 LSB before trim, a full scale of ±1.32 V at fast_hot_low_supply to ±1.37 V at
   slow_cold, and the DC set on transistors agrees (+1.195 V reads 965 at tt, for ±1.35
   V), so more of TOP's capacitance samples the input than when Cx was sized. Which
   change since then moved it (the sampler's second cut came after) was not isolated. Inputs inside the pins reach only codes 57 to
   967 at tt. Tried and not kept: 8 units of Cx (4 from each bit, the map kept
   point-symmetric, the Cx drivers scaled to their lighter plates) passed the array's
   DRC, LVS and rows (0.082 fF to TOP beyond the binary share) and ``cdac_step`` at every
   corner, and the model read a gain error of +53 LSB at tt and +33 LSB at
   fast_hot_low_supply (full scale ±1.26 and ±1.24 V). SNDR rose only from 57.5 to 57.9
   dB at tt and stayed at 57.6 dB at fast_hot_low_supply, while the DNL there read 0.65
   LSB at code 960, over the 0.6 LSB row. The ramp then gives about 20 hits a code, and
   whether that figure is the converter's or the count's was not separated (a longer
   ramp would tell). The array stayed at 12 units then. Fix: 4 + 4 units of Cx with
   a fixed unit from TOP to VSS, in the note "Full scale between the steps of Cx" below.

The ideal model's noise flipped codes in the logic bench
   Cause: the ideal parameter file kept a temperature, so the model added kT/C noise
   (about 0.04 LSB rms) and inputs 10 uV from a code edge landed on either side. The
   logic bench counted 743 failures. Fix: the ideal file sets the temperature to zero,
   which leaves the ideal converter silent.

The spectrum counted DC and Nyquist at half their power
   Cause: ``bin_powers`` halved the two edge bins twice over, which a Parseval test on
   a known record showed. Fix: each edge bin is taken once, and a tone exactly at
   Nyquist is refused. A test that had encoded the wrong 60.0 dB now expects 56.99 dB.

Full scale between the steps of Cx
   Cause: Cx is split equally between bits 9 and 8 so that it adds no offset, which
   makes it move in steps of two units. With the undriven TOP capacitance at 4 to 6
   units across the corners, the arithmetic of R18 in the design review puts slow_cold
   near ±1.28 V with 8 units and the fast corners near ±1.20 V with 6 units. Fix: 4 + 4
   units of Cx and one fixed unit from TOP to VSS a side, which samples the input like
   the TOP parasitic and so counts as one unit less of Cx without touching the trial
   states. The model reads a full scale of ±1.217 to ±1.257 V before trim (CDAC array
   layout, Full scale), which closes the open note on the full scale above.

Every multiple of 32 came out a quarter of an LSB wide
   Cause: on the first 4 + 4 map the extraction put bit 9 (B9 with X9) 0.062 fF under
   its binary share and bit 8 (B8 with X8) 0.040 fF over, so bit 9 was 0.14 fF, about
   0.24 LSB a side, short of twice bit 8. The trim zeroes the width of code 512, so the
   other carries of the LSB segment into bit 5 were left 0.2 to 0.36 LSB wide on the
   model (DNL 0.49 LSB at slow_hot, every worst code a multiple of 32). The 12-unit map
   had the same pattern, with bit 9 about 0.19 LSB short, and the 0.65 LSB that the
   8-unit trial read at code 960 was at one of these carries. Fix: point-symmetric pairs of the MSB map
   were swapped and each map scored on the extracted array, until every bit was within
   0.03 fF of twice the next one. At tt the model's DNL fell from 0.40 to 0.27 LSB and
   SNDR rose from 58.1 to 59.0 dB. At tt, slow_cold and slow_hot the multiples of 32 no
   longer stand out, while the fast corners keep about 0.17 LSB there, which the array
   does not explain.

Bits 9 and 8 lagged with two more units each
   Cause: bits 9 and 8 keep 28 and 12 units of their own with Cx at 4 + 4 units, on
   output devices sized for 26 and 10. On the N side B8 fell about 2 ns after B9
   rose at the first decision, and ``skew_ns`` rose from 1.16 to 1.72 ns at slow_cold
   (CDAC drivers, Results). Fix: the four output devices scaled to the new counts
   (pull-ups 2.8 and 1.8 um, pull-downs 0.81 and 0.66 um). ``cdac_step`` then reads a
   skew of 1.01 ns at slow_cold and 1.87 ns at slow_hot (2.16 before), the same rail
   margins (0.124 and 0.122 V) and an excursion of 0.096 V at slow_cold against 0.083 V
   (``signoff sim signoff/eiscap.toml cdac_step --corner slow_cold,slow_hot``, with the
   second-cut sampler).

The power testbench lost its reset
   Cause: once the reset release went through two synchroniser flops, the power
   testbench never finished. It set ``RST_N = 1'b0`` in a declaration and released
   reset before the first clock edge. An initialiser makes no event in Icarus, so the
   synchroniser was never cleared and clocked itself from unknown to ``11``. The
   logic's own reset line then rose from unknown to 1 without ever being 0, the counter
   stayed unknown, and SAMPLE never rose. Fix: a real reset always has a falling edge,
   so the testbench now holds RST_N low over a clock edge and releases it in a low
   phase, as the logic bench, the reset test and the model's harness already did.

The model's held transfer bowed half as much again as the macro's
   Cause: the held deck drove SAMPLE through 50 ohm with 1 ns edges, while the logic's
   output bridges give 100 ps. On a slow edge the sampler's NMOS and PMOS phases, which
   start from inverters with different thresholds, part by a different time, and the
   channel charge left on TOP changes with the input. At tt the model's table bowed
   0.52 LSB against its end-point line, while the macro's own final codes and residues
   from the ``sampler`` bench, read through the same subtraction of the DAC, bowed 0.37
   LSB. With those 17 final codes put on the held deck, its residues missed the macro's
   by up to 0.17 LSB at the end points and 0.07 LSB between them. With 100 ps edges
   they agree within 0.024 LSB. The macro's own trial sequence in place of the jump to
   the final code changed nothing (0.001 LSB), and neither did the deck's first frame
   (0.017 LSB). Fix: the deck drives SAMPLE and the code pins with 100 ps edges, and the
   table bows 0.37 LSB at tt.

The held deck's final codes assumed 12 units of Cx
   Cause: the code each frame ends on came from the held gain 1 - 12/32 of the bit-9
   weight, so a redrawn Cx would put every frame several codes off. Fix: the step
   weights deck also reads the share of each top plate that Cx holds, with both DAC
   sides in their sample phase and the inputs driven, and the code comes from the SAR's
   own search on the step weights at that gain. The residues stay within 2.2 codes at
   tt, and moving the end frames' codes onto zero residue changed the table by at most
   0.027 LSB.

DNL read the ramp's counting noise
   Cause: the model's DNL and INL came from a code-density ramp of about 22 hits a code
   with noise and kT/C on, so every width carried an error of about 0.2 LSB. Fix: the
   static figures come from a silent model. A ramp of 4 conversions an LSB brackets
   every transition, five rounds of bisection narrow each bracket to under 0.01 LSB, and
   the bench prints the widest bracket as ``dnl_estimate_error_lsb``. At tt the DNL fell
   from 0.29 to 0.11 LSB, and the INL from 0.78 to 0.55 LSB in the same run as the held
   deck's repair above. SNDR keeps noise and kT/C on.

The model's front end ran ahead of the transistors near Nyquist
   Cause: the model tracked through R_on C_top alone, while the T switch's middle node
   and the switches' own capacitance add lag. On the ``tracking`` deck at tt with the
   logic's 100 ps SAMPLE edges the held values lagged the model's by 0.29 ns, 0.24 LSB
   rms. Fix: the held deck's two last frames slew the input through zero at the hold at
   ±3 V/us, their difference gives the whole lag (0.33 ns more than the model's R C at
   tt), and the model takes each plate back along its slope by that much when SAMPLE
   falls. The same record then agrees within 0.047 LSB rms. The 100 ohm source of every
   bench input is now part of the model's R C as well.

The tracking bench's SAMPLE edge was not the logic's
   Cause: ``benches/tracking.py`` drove SAMPLE with 1 ns edges through 50 ohm, while
   the macro's logic gives 100 ps. On that edge the held values moved by up to 0.07 LSB
   against the held deck's and the sampling instant by 0.13 ns, so the bench read 0.150
   LSB rms against the model at tt, over the 0.1 LSB row. Fix: the bench drives SAMPLE
   with 100 ps edges, as the held deck does; the input's own steps keep 1 ns. With the
   second cut this gave 0.047 LSB rms in a one-off run; the bootstrapped sampler misses
   the row for another reason (the boost remembers the previous sample, below).

The boosted switch and its unboosted dummy bowed the transfer
   Cause: the first bootstrapped cuts kept the second cut's half-size NMOS dummy on
   TOP, whose gate swings only 0 to VDD. The boosted switch keeps its channel over the
   whole input range, while the dummy loses its channel for top plates above about 0.9
   V at slow_cold, so the two cancelled at low inputs and not at high ones. A sine of 1
   cycle in 32 samples, which sees only static errors, tracked at 67.3 dB at slow_cold.
   Fix: no NMOS dummy (69.6 dB). Still open at the fast corners: at
   fast_hot_low_supply the slow sine tracked at 64.1 dB. Halving the top gate (4.5 um
   NMOS) raised it to 68.8 dB but lost more at tt and slow_hot than it gained
   (``doc/sampler.rst``, attempts B6 to B9).

A charger fed from a charge pump left the bootstrap empty after reset
   Cause: an NMOS charger with its gate on a pump node charged the bootstrap capacitor
   to VDD only after the pump had seen an edge of SAMPLE. From the operating point (the
   conversion decks start there, with SAMPLE high) and after a long reset the capacitor
   sat near VDD - 2 Vt, the boosted gates near 0.4 V, and inputs near either end were
   not sampled: the ``sampler`` bench read 194 LSB at slow_cold. Fix: a PMOS charger
   whose gate is the switch gate, so it conducts whenever the switch is off, with its
   well on a selector that follows the higher of BT and G.

Phase edges overshot the supply
   Cause: inverters that drive little load couple their input edge to their output
   through their own gate to drain capacitance. The clamp phase GC reached 1.77 V at
   slow_cold (1.62 V supply), more than VDD + 0.1 V from drain to source, and the
   second cut's GC did the same (1.76 V). Fix: a 2 um x 2 um MIM on each such node and
   MIM-loaded delay stages in place of chains of minimum inverters.

The release stressed the cascode of the gate pull-down
   Cause: at the release the pull-down drags the cascode's source toward VSS while the
   gate is still at VIN plus the boost, so for a 1.5 V input the cascode sees the boost
   plus VIN - VDD + Vt. With a boost near 0.8 VDD that was 2.13 V at slow_cold. Fix: a
   boost near 0.7 VDD (two 4 um x 4 um MIM units), the cascode's source held at VDD
   while tracking, and a cascode twelve times the width of the pull-down so that its
   source stays near VDD - Vt while the gate falls.

The wide Cx switches leaked at ff, 125 C and 1.62 V
   Cause: the Cx switch PMOS was widened to 40/0.35 um low-Vt so that X follows the
   input at slow_cold. In the hold its gate is at VDD and its source up to 0.12 V
   below, and at fast_hot_low_supply ``sampler_inl`` read 0.93 LSB against 0.21 LSB
   with the second cut's 0.84 um PMOS on the same sampler. Fix: 16/0.35 um, 0.46 LSB
   there, with tracking at slow_cold still as good as with ideal switches (68.96
   against 68.99 dB).

The held deck's first frame tracked on an empty bootstrap
   Cause: the held deck starts with SAMPLE high, so the operating point leaves the
   bootstrap capacitors uncharged, and its first frame (-1.195 V) tracked on a
   half-boosted switch. Its held value sat 8 mV low at tt, the model's transfer bent by
   2.6 to 4.5 LSB over the corners in its lowest hundred codes, and the model missed the
   transistors by 2 to 4 codes on the DC set (first full sign-off run with the
   bootstrapped sampler). Fix: frames of the first input come first and are not read,
   as in the on-resistance deck. With three, ``signoff sim ... model --corner tt`` read
   an INL of 0.19 LSB and SNDR 60.0 dB; one turned out to be enough (the held table
   within 3.6 uV of three at tt) and is what the deck keeps.

The boost remembers the previous sample
   Cause: the boosted gate's voltage at the release depends on where TOP started the
   frame. On the ``tracking`` bench's step record at tt (``.ci/run`` of commit c272453)
   the top gate's boosted gate stood at 1.598 V just before the release when the
   previous sample was the same input (0.3 V on TOPP) and at 1.561 V when it was the
   other end of the range, and the held difference moved 0.84 mV (about 0.4 LSB) toward
   the previous sample. The well selector node W stood at 1.759 and 1.727 V; we take the
   charge that the bootstrap node shares with the gate, W and their junctions at the
   start of tracking to be the path, which no run has isolated. On the Nyquist sine,
   where successive samples alternate in sign, the same memory read as a gain 0.075% low
   and a lag of about 0.1 ns against a model without memory: ``tracking_agreement_lsb``
   read 0.25 LSB rms at tt against 0.1. Fix: the circuit keeps it, since it is nearly
   linear in the previous sample and costs no SNDR; the held deck reads each side's
   memory and the model carries it (``doc/model.rst``), after which the agreement at tt
   is 0.080 LSB rms. The datasheet states it, and the ``reset_frame`` bench, whose frame
   follows a reset with both plates near VDD, reads at most 0.38 LSB.

Full scale widened with the bootstrapped sampler
   Cause: Cx at 4 + 4 units with one fixed unit from TOP to VSS was set on the second
   cut's sampler, which loaded TOP with more junction capacitance than the bootstrapped
   one. With the new sampler the model's full scale read 1.227 to 1.2725 V over the
   corners, over 1.27 V at slow_cold. Fix: a 1.5 um x 1.5 um MIM from TOP to VSS in each
   ``cdac`` side, about 4.5 fF, which lowers full scale by about 9 mV. It is outside the
   drawn array.

Sign-off ran 36 minutes (open)
   Cause: the model's block decks (step weights, top-plate capacitance, on-resistance,
   held transfer, comparator) ran five times at each corner, once in each bench that
   needs the model (model, dc_set, midscale, sampler, tracking), one after another in
   each, and every transistor transient stepped at most its 0.2 ns or 1 ns print step.
   The spec stage took 30 minutes and the ``sampler`` bench ran past its 10 minutes at
   slow_cold. A first fix keyed the shared decks on the included files whole, and
   sign-off heads each bench's copy of the netlist with a comment naming the bench, so
   nothing was shared and the spec stage took 38.5 minutes. Fix: a block deck keeps its
   figures under a hash of its text and of the non-comment lines of the files it
   includes (``eiscap.bench.run_deck`` with ``shared=True``), so the same deck at the
   same corner runs once in a sign-off run; the independent decks run side by side; and
   the conversion and tracking decks step at most 2 ns, which left their readings
   unchanged to the printed digit on the decks tried (``doc/timing.rst``). The
   ``sampler`` bench has 20 minutes. With these, ``.ci/run`` on a clean clone still took
   39 min 12 s (commit 5a13c90), most of it in the model's 40 mismatch samples, and the
   ``sampler`` and ``tracking`` benches were queued last. Further fix: a mismatch sample
   builds a static model (``doc/model.rst``), the held deck keeps one warm-up frame, the
   project's rows name ``tracking`` and ``sampler`` before the shorter benches so that
   sign-off queues them first, and the ``sampler`` bench runs four conversions at a
   time. ``.ci/run`` then took 34 min 2 s (commit c272453) and 38 min 50 s on the same
   simulations (commit fb8f681), still over the 30 minutes aimed at; the machine was busy throughout, so only less simulation will bring it under
   (``doc/timing.rst``).

