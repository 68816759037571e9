# Eiscap

Eiscap is a 10-bit, 1 MS/s fully differential SAR ADC hard macro for SKY130 at 1.8 V
(1.62 to 1.98 V, -40 to 125 C). Its capacitor DAC is a 5+5 split array of
`cap_mim_m3_1` units joined by a bridge capacitor, and the attenuation of the LSB
segment is trimmed in production through two 4-bit pins. The input is sampled on the
DAC top plates by a CMOS transmission gate, a resistively loaded preamplifier drives a
StrongARM latch, and a synchronous SystemVerilog SAR runs each conversion in 16 cycles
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

This is a first cut of the whole converter on transistors. The CDAC is not drawn yet,
so every converter figure below comes from the schematic with estimated wire loads,
and the real-number model, the logic's flow and the layout are still to come.

## Results

Figures from `signoff run signoff/eiscap.toml` on this commit (the table it leaves in
`build/signoff/eiscap/spec/table.md`), all on the schematic.

| Row | Limit | Result | Worst corner |
|---|---|---|---|
| DC set against the end-point line, tt | at most 2 LSB | 0.71 LSB | tt |
| DC set against the end-point line, every corner | at most 3 LSB | 2.86 LSB | slow_cold |
| Segment gain error at mid-scale (nominal trim, see below) | at most 0.5 LSB | 0.12 LSB | tt |
| Comparator input-referred noise (estimate from `.noise`) | at most 450 uV | 255 uV | slow_hot |
| Comparator resolving 1 mV | at most 12 ns | 7.44 ns | slow_hot |
| Logic outputs unknown after reset (Icarus) | 0 | 0 | |
| Analog power at 1 MS/s (logic not yet included) | | 91 uW | tt |

The trim codes in these runs are the nominal ones, found by solving the CDAC's AC
step weights at each corner for zero segment error. The production trim procedure
runs on the model, which is not built yet. INL, DNL, SNDR, model agreement, total
power and the logic's timing are not measured yet and stand in `signoff/pending`.

Note that the DC rows have little margin at the slow corners, and that the sampler's
own transfer bows by 1.4 to 4.3 LSB near ±0.9 V (`make sampler`, `doc/sampler.rst`),
which the DC set does not probe. The model's INL and SNDR rows will see it.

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
CI runs `.ci/run`, which builds everything, runs `make test` and then the whole
sign-off, and prints `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | the blocks (`sampler`, `cdac`, `preamp`, `latch`), the logic's bridges and the top level `eiscap` |
| `scripts/gen_cdac.py` | types out `spice/cdac.spice`, which is generated |
| `rtl/` | `sar_logic.sv` and its `d_cosim` wrapper |
| `benches/` | ngspice decks and the command benches that `signoff` runs |
| `python/eiscap/` | measurement, trim and conversion code used by the benches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, the logic tests, DC inputs in `tests/cases` and planted faults in `tests/faults` |
| `doc/` | design notes, the review of the plan, block notes and run times |
