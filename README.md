# Eiscap

Eiscap is a 10-bit, 1 MS/s fully differential SAR ADC hard macro for SKY130 at 1.8 V
(1.62 to 1.98 V, -40 to 125 C). Its capacitor DAC is a 5+5 split array of
`cap_mim_m3_1` units joined by a bridge capacitor, and the attenuation of the LSB
segment is trimmed in production through two 4-bit pins. The input is sampled on the
DAC top plates by a T switch of two CMOS transmission gates a side, with no
bootstrapping, a resistively loaded preamplifier, its tail off while the input is
tracked, drives a StrongARM latch, and a synchronous SystemVerilog SAR runs each conversion in 16 cycles
of a 16 MHz clock. Full scale is 2.4 V peak-to-peak differential about a 0.9 V common
mode, with a 1.2 V reference.

```
 VINP ─┬─[sampler]─ TOPP ──┬─[cdac P: MSB 16..1 Cu │ Cb │ LSB 16..1 Cu │ trim]── TRIMP[3:0]
       │                   └──────────────┐
 VINN ─┴─[sampler]─ TOPN ──┬─[cdac N]─────┼──────────────────────────────────── TRIMN[3:0]
                           │              │
                           └─[preamp]─────┴─[StrongARM + SR]── COMP ─┐
 CLK, RST_N ─────────────────────────────────────────────[sar_logic (d_cosim)]── DOUT[9:0], DRDY
                       SAMPLE, LATCH, DP[9:0], DN[9:0] ◄──────────────┘
```

The whole converter runs on transistors. The capacitor array of each DAC side
(`cdac_array`) is drawn in Magic from the kit's generators and extracted, and every
converter bench simulates that extraction with the schematic sampler, drivers,
preamplifier and latch. The production trim procedure (`doc/trim.rst`) is written and
tested on a synthetic converter only. The real-number model it is to run on, the
logic's flow and the datasheet are still to come.

## Results

Every figure below is from `.ci/run` on a clean clone of commit 6993b66 with an empty
HOME (`signoff run signoff/eiscap.toml`, whose table is left in
`build/signoff/eiscap/spec/table.md`), unless the row names another run. All are
simulations of the schematic sampler, drivers, preamplifier and latch with the
extracted `cdac_array` ("schematic + extracted array"); the array's own rows come
from its extracted netlist alone. No figure comes from the model yet.

| Row | Limit | Result | Worst corner | Netlist |
|---|---|---|---|---|
| DC set against the end-point line, tt | at most 2 LSB | 0.62 LSB | tt | schematic + extracted array |
| DC set against the end-point line, every corner | at most 3 LSB | 1.06 LSB | slow_hot | schematic + extracted array |
| Segment gain error at mid-scale, nominal trim | at most 0.5 LSB | 0.10 LSB | tt | schematic + extracted array |
| Comparator input-referred noise (`.noise` estimate) | at most 450 uV | 257 uV | slow_hot | schematic |
| Comparator resolving 1 mV | at most 12 ns | 7.47 ns | slow_hot | schematic |
| Logic outputs unknown after reset (Icarus) | 0 | 0 | | RTL |
| Sampler bow through the macro, 17 inputs (project row) | at most 0.5 LSB | 0.44 LSB | fast_hot | schematic + extracted array |
| Hold droop at the end points (project row) | at most 0.1 LSB | 0.0008 LSB | fast_hot_low_supply | schematic + extracted array |
| Top plates' distance from the rails (project row) | at least 0.1 V | 0.122 V | slow_hot | schematic + extracted array |
| Tracking SNDR near Nyquist, static DAC (project row) | at least 68 dB | **33.8 dB, missed** (71.2 at tt) | slow_cold | schematic + extracted array |
| DAC settling 25 ns after a mid-scale MSB step (project row) | at most 0.25 LSB | 0.0031 LSB | fast_hot_low_supply | schematic + extracted array |
| Comparator offset at the input, 40 samples (project row) | at most 100 mV | 36.6 mV (sigma 18.3 mV) | tt | schematic + extracted array |
| Segment error after the best trim, 40 samples (project row) | at most 0.5 LSB | 0.093 LSB | tt | schematic + extracted array |
| TOP to LTOP beyond the bridge (`signoff/cdac_array.toml`) | at most 0.5 fF | 0.415 fF | | extracted array |
| Each bottom plate to TOP beyond its share (`signoff/cdac_array.toml`) | at most 0.1 fF | 0.068 fF | | extracted array |
| Analog power at 1 MS/s (logic not yet included) | | 72.8 uW | tt | schematic + extracted array |

`signoff run signoff/cdac_array.toml` ends in SIGNOFF PASS: DRC and LVS of the drawn
array pass, its rows are met and its planted layout fault is caught. The converter's
sign-off ends in SIGNOFF OPEN, and `signoff/pending` lists what is open with its
reason.

The trim codes in these runs are the nominal ones, found by solving the CDAC's AC step
weights at each corner for zero segment error; the production trim procedure runs on
the model, which is not built yet. INL, DNL, SNDR, model agreement, total power and
the logic's timing are not measured yet.

The tracking row misses at slow_cold (33.8 dB) and slow_hot (60.0 dB). At ss and
1.62 V the sampler's standard-Vt PMOS and low-Vt NMOS both conduct poorly near
mid-rail, and the low-Vt PMOS that would close the gap bows the transfer or leaks
(`doc/sampler.rst`, eight recorded attempts). DC inputs are not affected, but the
specification's SNDR row of 55 dB at the worst corner cannot be met at slow_cold with
this sampler, which stays a transmission gate with no bootstrapping as the plan
requires.

## Pins

| Pin | Direction | Meaning |
|---|---|---|
| VINP, VINN | in | differential input, 0.3 to 1.5 V each about 0.9 V |
| VREF | in | 1.2 V reference for the DAC bottom plates |
| CLK | in | 16 MHz conversion clock, 16 cycles a conversion |
| RST_N | in | active-low reset, the first frame after release is a full frame |
| TRIMP[3:0], TRIMN[3:0] | in | static trim codes of the two LSB segments |
| DOUT[9:0] | out | conversion result, rising with VINP - VINN |
| DRDY | out | high for one cycle when DOUT is loaded |
| VDD, VSS | supply | 1.8 V nominal |

## Using it

The project needs ngspice 45 with XSPICE `d_cosim` and its Icarus bridge, Icarus
Verilog, Python 3 with pip, the sky130A kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off tool. Only a last line of SIGNOFF PASS from `signoff run` is
signed off. While rows stand in `signoff/pending` it ends with SIGNOFF OPEN.

```
make convert   # converts the DC set at tt on transistors and prints the codes
make test      # unit tests, the logic's reset test and a logic-only co-simulation
```

Both commands install the Python packages they need and build the logic first.
`make layout` draws the array under `build/layout`, `make sampler` runs the sampler bench
at the five corners in one call, and `make crossings` runs each block's shortest bench
at four crossings of the range (`doc/crossings.rst`); CI runs neither of the last two.
CI runs `.ci/run`, which builds everything, runs `make test` and then the whole
sign-off, and prints `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | the blocks (`sampler`, `cdac_array`, `cdac_drive`, `preamp`, `latch`), the parent `cdac`, the logic's bridges and the top level `eiscap` |
| `scripts/gen_cdac.py` | types out `spice/cdac_array.spice`, which is generated and committed beside it |
| `scripts/layout/` | the Magic script that draws `cdac_array` (`make layout` writes it under `build/layout`) and the script of its picture |
| `rtl/` | `sar_logic.sv` and its `d_cosim` wrapper |
| `benches/` | ngspice decks and the command benches that `signoff` runs |
| `python/eiscap/` | measurement, trim and conversion code used by the benches |
| `signoff/` | the sign-off configurations (`eiscap.toml` for the converter, `cdac_array.toml` for the drawn array), the locked limits and the pending list |
| `tests/` | unit tests, the logic tests, DC inputs and the trim example table in `tests/cases` and the planted faults (circuit, logic and layout) in `tests/faults` |
| `doc/` | design notes, the review of the plan, block notes and run times |
