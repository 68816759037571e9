Comparator
==========

The comparator is a resistively loaded preamplifier (``spice/preamp.spice``) followed by a StrongARM latch with an SR output stage (``spice/latch.spice``). The preamplifier stays biased all the time. The latch evaluates while LATCH is high and resets while it is low, and the SR stage holds COMP through the reset. COMP is high when INP is above INN.

Preamplifier
------------

The input pair is ``nfet_01v8_lvt`` at 2.4/0.15 um, the smallest length the model allows, because its channel charge lands on the floating top plates. The loads are 26 um of ``res_high_po_0p35`` (about 30 kohm) and each output carries a 6 x 6 um ``cap_mim_m3_1`` to VSS. The tail is four copies of a 1/1 um ``nfet_01v8`` mirrored from a reference device fed through 80 um of ``res_high_po_0p35``, so the reference and the loads track across the resistor corners. The whole cell draws 47 to 50 uA at 1.8 V (tt models, -40 to 125 C, direct ngspice operating point).

Latch
-----

LATCH goes through two inverters to the internal clock CK, because the logic's bridge must only drive an inverter input. The input pair is ``nfet_01v8`` at 2/0.15 um with a 1/0.15 um tail. XN and XP each drive an inverter before the NOR SR latch, and COMP is an inverter on QB with a matching dummy on Q.

The first version drove a NAND SR latch from XN and XP directly. The input capacitance of a NAND depends on the state it holds, so XN and XP were loaded unequally and a 1 mV input repeated the previous decision at tt. The inverters make the load the same on both sides whatever the SR latch holds.

Benches
-------

``benches/comparator_speed.sp`` drives each top plate from 100 ohm with 600 fF to ground, and clocks LATCH with 1 ns edges through 50 ohm. The input alternates between -1 mV and +1 mV, so each small decision follows one of the other sign. The latch fires 25 ns after each step. ``resolve_ns`` is the time from the input step until the preamplifier output reaches 90% of its final value, plus the time from the LATCH mid-point to COMP crossing mid-rail, taken at the worse sign. A wrong decision leaves the COMP measure empty, so the run fails. ``overload_ns`` is the same sum after a 0.3 V residue of the other sign. It is printed for information and is not a row, because a conversion gives the comparator 31 ns.

``benches/comparator_noise.sp`` runs ``.noise`` on the preamplifier loaded by the latch in reset, integrates the output noise from 1 Hz to 100 GHz and divides it by the gain at 1 kHz. The source resistors are made silent, because the top plates hold their charge during a decision and their sampled noise is budgeted with the sampler.

The kit's poly resistors are behavioural subcircuits, and ngspice gives them no thermal noise in ``.noise``. We add it from outside the preamplifier. A plain resistor sits across a 0 V source, so it carries no DC current, and an F source of gain 1 copies its noise current from VDD into each output. Its value is the load's resistance at the operating point, read from a copy of the kit resistor held at the load's own voltage by a voltage-controlled source, and set with ``alter`` after an ``op``. The model's comparator deck (``python/eiscap/blocks.py``) adds the same sources after every block instance, so the blocks' mismatch draws stay those of the other model decks. A pair of plus and minus resistors must not be used for this, because their noise adds while their values cancel.

At slow_hot the loads sit at 31.3 kohm. With their noise the comparator reads 265.2 uV (preamplifier 243.1 uV), and the same deck with both F gains set to 0 reads 256.9 uV (preamplifier 234.0 uV). Both are ``signoff sim signoff/eiscap.toml comparator_noise --corner slow_hot`` on the schematic, the second rerun by hand on the deck that run left in its folder.

ngspice devices are silent in a transient, so the latch noise is an estimate. A transient with about 1 mV at the latch input measures the integration time T from the CK mid-point until the XN and XP common mode has fallen by 0.4 V, the differential gain G over that time, and the tail current from the latch's ground. The node capacitance is then C = (Itail/2) T / 0.4 V, and the input-referred latch variance is 4kT gamma/(G C) + 2kT/(C G^2) with gamma = 1, after "Noise Analysis of Regenerative Comparators for Reconfigurable ADC Architectures" (Nuzzo et al.). ``noise_uv`` adds the latch variance divided by the squared preamplifier gain to the preamplifier's own. The result is an estimate for a clocked circuit and is reported as such.

Results
-------

All figures are from the schematic, from ``signoff sim signoff/eiscap.toml comparator_speed`` and ``comparator_noise`` with ``--corner tt,slow_cold,slow_hot,fast_hot,fast_hot_low_supply``. Passives follow the corner (high at the slow corners, low at the fast ones). Noise includes the loads' thermal noise.

.. list-table::
   :header-rows: 1

   * - Corner
     - resolve_ns
     - latch_ns
     - noise_uv
     - preamp noise (uV)
     - latch noise (uV)
     - gain
     - bandwidth (MHz)
     - load (kohm)
   * - tt
     - 4.66
     - 0.55
     - 221
     - 203
     - 478
     - 5.44
     - 119
     - 26.8
   * - slow_cold
     - 6.50
     - 0.86
     - 163
     - 152
     - 343
     - 5.78
     - 86
     - 28.7
   * - slow_hot
     - 7.47
     - 0.85
     - 265
     - 243
     - 488
     - 4.61
     - 73
     - 31.3
   * - fast_hot
     - 3.35
     - 0.42
     - 330
     - 300
     - 608
     - 4.48
     - 169
     - 25.1
   * - fast_hot_low_supply
     - 3.78
     - 0.58
     - 346
     - 320
     - 516
     - 3.91
     - 154
     - 25.1

The specification holds ``noise_uv`` to 450 uV at slow_hot and ``resolve_ns`` to 12 ns at slow_cold and slow_hot. The overload case takes 14.4 ns at slow_cold and 17.3 ns at slow_hot.

Crossings run once outside CI (schematic, ``signoff sim`` with extra corners): ff at 1.62 V and 125 C with low passives gave 3.77 ns and 336 uV, with a preamplifier gain of 3.92, just under the design target of 4. ss at -40 C and ss at 125 C with low passives, and ff at 1.98 V and -40 C with high passives, stayed within 4.8 ns and 310 uV.

Not yet done
------------

* The cells carry junction areas but no estimated wire loads.
* The preamplifier's inversion charge per device (budget at most 0.4 fC) has not been extracted. The model's total gate charge is 1.5 to 1.7 fC, which includes overlap and depletion charge.

The comparator offset over 40 mismatch samples is in ``doc/mismatch.rst``.
