Eiscap datasheet
================

Eiscap is a 10-bit, 1 MS/s fully differential successive-approximation ADC hard macro
for SKY130 at 1.8 V. It converts a differential input of up to 2.4 V peak-to-peak about
a 0.9 V common mode against a 1.2 V reference, one conversion every 16 cycles of a
16 MHz clock, and its capacitor DAC is a 5+5 split array whose LSB segment is trimmed in
production through two 4-bit pins. It is meant for telemetry next to switching
regulators: rail voltages and sense-resistor currents.

.. code-block:: text

    VINP ─┬─[sampler]─ TOPP ──┬─[cdac P: MSB 16..1 Cu │ Cb │ LSB 16..1 Cu │ trim]── TRIMP[3:0]
          │                   └──────────────┐
    VINN ─┴─[sampler]─ TOPN ──┬─[cdac N]─────┼──────────────────────────────── TRIMN[3:0]
                              │              │
                              └─[preamp]─────┴─[StrongARM + SR]── COMP ─┐
    CLK, RST_N ──────────────────────────────────────────[sar_logic]── DOUT[9:0], DRDY
                          SAMPLE, LATCH, DP[9:0], DN[9:0] ◄────────────┘

The input is sampled on the DAC top plates by a T switch of two CMOS transmission gates
a side, whose NMOS gates are bootstrapped to about the input plus 0.7 VDD while the input
is tracked. A resistively loaded preamplifier drives a StrongARM latch,
and synchronous logic keeps a trial bit when TOPP is below TOPN. The output code
DOUT = 1023 - D rises with VINP - VINN.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VINP, VINN
     - in
     - Differential input, each 0.3 to 1.5 V about 0.9 V. The sampler loads each pin with
       about 0.7 pF while SAMPLE is high.
   * - VREF
     - in
     - 1.2 V reference for the DAC bottom plates. It supplies about 3 uA on average at
       1 MS/s in pulses at each decision.
   * - CLK
     - in
     - 16 MHz conversion clock, 16 cycles a conversion
   * - RST_N
     - in
     - Active-low reset, asserted asynchronously and released through two flip-flops on
       CLK. While it is low SAMPLE is low and the top plates hold whatever they last held.
       The first frame starts on the third rising edge of CLK after RST_N rises and tracks
       the input for the full four cycles. CLK must run while RST_N is released.
   * - TRIMP[3:0], TRIMN[3:0]
     - in
     - Static trim codes of the P and N LSB segments, 0 to 15, found by the trim procedure
       below. They must not change during a conversion.
   * - DOUT[9:0]
     - out
     - Conversion result, rising with VINP - VINN: 0 below about -1.25 V and 1023 above
       about +1.25 V at tt (full scale ±1.22 to ±1.26 V over the corners, below)
   * - DRDY
     - out
     - High for one clock cycle when DOUT is loaded
   * - VDD, VSS
     - supply
     - 1.8 V nominal

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - VDD
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 125 C
   * - VREF
     -
     - 1.2 V
     -
   * - CLK frequency
     -
     - 16 MHz
     -
   * - Input common mode
     -
     - 0.9 V
     -

Every figure below was simulated at five corners: tt (1.8 V, 27 C), slow_cold (ss,
1.62 V, -40 C), slow_hot (ss, 1.62 V, 125 C), fast_hot (ff, 1.98 V, 125 C) and
fast_hot_low_supply (ff, 1.62 V, 125 C), with passives high at the slow corners and low at
the fast ones. The benches feed the inputs through 100 ohm a side, VREF through 20 ohm and
the clock through 50 ohm with 1 ns edges.

Timing
------

A frame is 16 clock cycles. SAMPLE is high for cycles 0 to 3, and the input is held at
the rising edge that ends cycle 3. The bootstrapped gates hold their boost for a limited
time: with SAMPLE held high at 125 C the boost of the top gate had lost 0.15 V of its
1.29 V after 1 us at fast_hot and was gone after about 3 us, when the held value sat 0.41
LSB off (one run of a scratch bench around the ``tracking`` deck with the bootstrapped sampler
at each hot corner, ``doc/sampler.rst``, Longest tracking time at 125 C). SAMPLE is
therefore never high for more than 1 us: at 16 MHz it is high for 250 ns, and the clock
must not stop while SAMPLE is high. Cycles 4 to 13 decide one bit each, MSB first, with the
latch fired on the falling edge. DOUT is loaded at the rising edge that ends cycle 13 and
DRDY is high through cycle 14, so DOUT is best read on the falling edge of CLK while DRDY
is high. It holds until the next load. The latency from the sampling edge to DRDY is 10
cycles (625 ns).

Performance
-----------

Every figure in this section comes from ``.ci/run`` on a clean clone of commit c272453
with an empty HOME, in its ``signoff run signoff/eiscap.toml`` (the table is left in
``build/signoff/eiscap/spec/table.md``). The netlist column says what was simulated:
"model" is the real-number model with parameters from block simulations of the
schematic blocks with the extracted CDAC array, "schematic + extracted array" is the
whole converter on transistors with the extracted array, and "schematic" is a block
alone. The macro as a whole is not drawn yet, so no figure comes from an extracted layout
of it.

.. list-table:: Results per corner
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - fast_hot_low_supply
     - Limit
     - Netlist
   * - Offset error before trim (LSB)
     - 0.25
     - 0.38
     - 0.38
     - 0.13
     - 0.13
     -
     - model
   * - Gain error before trim (LSB)
     - +41
     - +51
     - +47
     - +24
     - +20
     -
     - model
   * - Full scale before trim, smaller and larger end (V)
     - 1.247, 1.248
     - 1.259, 1.261
     - 1.255, 1.257
     - 1.228, 1.228
     - 1.224, 1.224
     - 1.21 to 1.27 (own row)
     - model
   * - INL after trim, end-point (LSB)
     - 0.32
     - 0.34
     - 0.27
     - 0.36
     - 0.60
     - ±1.0
     - model
   * - DNL after trim (LSB)
     - 0.26
     - 0.15
     - 0.14
     - 0.24
     - 0.18
     - ±0.6
     - model
   * - SNDR, -1 dBFS at 498.5 kHz (dB)
     - 60.0
     - 59.8
     - 59.9
     - 59.5
     - 59.4
     - at least 55
     - model
   * - Trim codes found (TRIMP, TRIMN)
     - 7, 7
     - 6, 6
     - 6, 6
     - 7, 7
     - 7, 7
     -
     - model
   * - Eight DC inputs against the end-point line (LSB)
     - 0.43
     - 0.73
     - 1.02
     - 0.24
     - 0.28
     - 2 (tt), 3
     - schematic + extracted array
   * - Segment gain error with the model's trim (LSB)
     - 0.03
     - 0.05
     - 0.05
     - 0.10
     - 0.10
     - ±0.5
     - schematic + extracted array
   * - Model codes against transistors, DC set (LSB)
     - 1
     - 0
     - 1
     - 1
     - 0
     - 1
     - model and schematic + extracted array
   * - Model against the macro, 17 inputs (LSB)
     - 0.19
     - 0.10
     - 0.10
     - 0.12
     - 0.15
     - 0.25 (own row)
     - model and schematic + extracted array
   * - Frame after a 10 us reset against an ordinary one (LSB)
     - 0.21
     - 0.13
     - 0.14
     - 0.38
     - 0.28
     - 0.5 (own row)
     - schematic + extracted array
   * - Sampler tracking SNDR, static DAC (dB)
     - 67.6
     - 69.6
     - 72.5
     - 65.7
     - 65.8
     - at least 68 (own row)
     - schematic + extracted array

.. list-table:: Other figures
   :header-rows: 1

   * - Figure
     - Value
     - Condition
     - Netlist
   * - Power, total
     - 136.4 uW (limit 350 uW)
     - tt, 1 MS/s
     - analog from schematic + extracted array, logic from OpenSTA
   * - Power, analog (VDD 71.3 uW, VREF 4.1 uW)
     - 75.5 uW
     - tt, one frame of a 0.3 V input
     - schematic + extracted array
   * - Power, logic
     - 61.0 uW
     - tt Liberty, activity of the logic bench at 1 MS/s
     - routed logic with extracted parasitics and clock tree, in OpenSTA
   * - Comparator input-referred noise (``.noise`` estimate, loads' noise added)
     - 265 uV rms (limit 450)
     - slow_hot
     - schematic
   * - Comparator time to resolve 1 mV
     - 7.47 ns (limit 12)
     - slow_hot, 6.50 ns at slow_cold
     - schematic
   * - Comparator offset at the input, sigma
     - 16.9 mV (largest of 40 samples 33.9 mV)
     - tt, 40 fixed-seed mismatch samples
     - schematic + extracted array
   * - INL after trim in the mismatch samples
     - 0.15 to 0.51 LSB
     - tt, 40 samples
     - static model (``doc/model.rst``)
   * - Hold droop over a conversion, end points
     - 0.0008 LSB at most
     - fast_hot
     - schematic + extracted array
   * - Memory of the previous sample
     - about 0.4 LSB (0.84 mV at the top plates) after a full-scale step, toward the
       previous input
     - tt, ``tracking`` bench's step record (design notes)
     - schematic + extracted array
   * - Longest time SAMPLE may stay high
     - 1 us
     - 125 C, fast_hot (boost down by 0.15 V of 1.29 V)
     - schematic sampler, scratch bench (``doc/sampler.rst``)
   * - Area of one CDAC array (drawn)
     - 8,405 um²
     - two are placed
     - extracted layout
   * - Area of the logic (placed and routed)
     - 76 um x 76 um die
     - stock flow, sky130hd
     - routed layout
   * - Logic timing, worst slack
     - setup 4.42 ns, hold 0.10 ns, no routing violations
     - slow and fast Liberty corners, 5% derate
     - routed layout

Full scale lies just outside the ±1.2 V of the input pins: before trim the ends are
±1.224 to ±1.261 V over the corners (gain error +20 to +51 LSB), so an input within the
pins. 0.3 to 1.5 V reaches codes within about 10 to 25 codes of 0 and 1023. The INL, DNL
and spectrum figures above are read over every code. The offset is near zero without
mismatch, and with mismatch it is the comparator's (sigma 16.9 mV at the input).

The sampler's own tracking of a Nyquist sine on a static DAC, a project row that asks for
68 dB so that the sampler leaves room for the rest of the converter, reads 65.7 and 65.8
dB at the fast corners and 67.6 dB at tt. The converter's SNDR is met with room at every
corner (59.4 to 60.0 dB); the tracking miss is a bow of the held transfer that the model
carries. A conversion that follows a full-scale step reads about 0.4 LSB toward the
previous input.

.. figure:: linearity.png

   DNL and INL after trim on the model at tt, from located transitions with noise and
   kT/C off, each within 0.0075 LSB (model bench of the ``.ci/run`` above).

.. figure:: spectrum.png

   Spectrum of a 2048-sample coherent record at -1 dBFS near Nyquist, model at tt (model
   bench of the ``.ci/run`` above).

.. figure:: spectrum_fast_hot_low_supply.png

   The same record at fast_hot_low_supply, the lowest SNDR of the five corners.

.. figure:: trim.png

   The production trim search on the model at tt: the segment error of every setting it
   converted, and the pair it chose (model bench of the ``.ci/run`` above).

.. figure:: layout.png

   The drawn CDAC array of one side (``scripts/layout/cdac_array.tcl``), 8,405 um².

Trim procedure
--------------

The two LSB segments are trimmed once, on the tester, through the TRIMP and TRIMN pins.
What is trimmed is the segment gain error: the width of code 512 less one LSB, where the
LSB segment carries into the MSB array. Each code of one side moves it by 0.16 to 0.73 LSB
(the trim bank's steps are not equal), and the usable range of the two together is about
6.5 LSB. The procedure sees only codes, as a tester does, and needs no access to the
top plates.

1. At trim 0, 0 convert a coarse sweep of ±64 LSB about zero input in 1 LSB steps, to find
   where code 512 lies whatever the comparator offset.
2. At each trim setting the search asks for, convert a fine ramp in 1/16 LSB steps across
   codes 497 to 528 with 8 LSB to spare each side (769 conversions). The segment error
   of that setting is the width of code 512 over the mean width of codes 497 to 528, less
   one. Those 32 codes hold exactly one carry, so the LSB segment's own gain drops out of
   the reference.
3. Measure (0, 0) and (15, 15), then bisect along the diagonal to where the error
   changes sign. A reading below -0.75 LSB means that code 512 is nearly missing, and it
   is never chosen.
4. Measure the 2 x 2 square of codes around that crossing. If no pair in it is within
   0.12 LSB, move each side alone 3 codes either way; because the sides add, these
   readings predict every pair nearby.
5. Measure the chosen pair's four neighbours and keep the best measured setting. Among
   settings within 0.12 LSB of the best, the one whose codes are closest together wins.

A search takes 10 to 12 settings and about 8,000 conversions, 8 ms at 1 MS/s. The
procedure is ``eiscap.trim.trim_search`` in the project's Python package, and the model
bench finds its trim codes with it. On a tester the conversions go into a CSV table with
the header ``trim_p,trim_n,input_v,code``, and ``eiscap-trim`` (installed with the
package) makes the same choice from it. ``eiscap-trim --help`` lists what the table must
hold.

Example, on ``tests/cases/trim_example.csv``, a table written by
``tests/cases/make_trim_example.py`` from a synthetic converter whose sides reach zero
error at codes 5.6 and 9.3, with 23.4 LSB of offset and 0.1 LSB of noise::

   $ eiscap-trim tests/cases/trim_example.csv
   trim_p = 8
   trim_n = 7
   segment_error_lsb = 0.099
   lsb_mv = 2.5314
   settings = 10
   conversions = 7819
   segment_error_lsb.p0_n0 = -1.000
   segment_error_lsb.p7_n7 = -0.366
   segment_error_lsb.p7_n8 = 0.101
   segment_error_lsb.p8_n6 = -0.187
   segment_error_lsb.p8_n7 = 0.099
   segment_error_lsb.p8_n8 = 0.447
   segment_error_lsb.p9_n7 = 0.159
   segment_error_lsb.p9_n9 = 0.678
   segment_error_lsb.p11_n11 = 1.497
   segment_error_lsb.p15_n15 = 3.007

The chosen pair, TRIMP = 8 and TRIMN = 7, is what is written to the pins. A missing file,
a garbled row, a code out of range or a table without enough conversions around code 512
stops the script with a one-line message and a non-zero exit.
