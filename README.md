# Eiscap

Eiscap is a 10-bit, 1 MS/s fully differential SAR ADC hard macro for SKY130 at 1.8 V
(1.62 to 1.98 V, -40 to 125 C). Its capacitor DAC is a 5+5 split array of
`cap_mim_m3_1` units joined by a bridge capacitor, and the attenuation of the LSB
segment is trimmed in production through two 4-bit pins. The input is sampled on the
DAC top plates by a T switch of two CMOS transmission gates a side whose NMOS gates
are bootstrapped while the input is tracked, a resistively loaded preamplifier, its tail
off while the input is tracked, drives a StrongARM latch, and a synchronous SystemVerilog SAR runs each conversion in 16 cycles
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
preamplifier and latch. A real-number SystemVerilog model of the front end, driven by the
same SAR logic in Icarus, takes its parameters from block simulations at each corner and
carries the long records: linearity, spectra and the production trim search, whose
codes are then applied to transistors. The logic goes through the stock OpenROAD flow
on sky130hd. `doc/datasheet.rst` is the datasheet.

## Results

Every figure below is from `.ci/run` on a clean clone of commit c272453 with an empty
HOME (`signoff run signoff/eiscap.toml`, whose table is left in
`build/signoff/eiscap/spec/table.md`). "Model" is the real-number model with
parameters from block simulations of the schematic blocks with the extracted array,
"schematic + extracted array" the whole converter on transistors, "schematic" a block
alone. The array's own rows come from its extracted netlist alone. No figure comes from
an extracted layout of the whole macro, which is not drawn yet.

| Row | Limit | Result | Worst corner | Netlist |
|---|---|---|---|---|
| DC set against the end-point line, tt | at most 2 LSB | 0.43 LSB | tt | schematic + extracted array |
| DC set against the end-point line, every corner | at most 3 LSB | 1.02 LSB | slow_hot | schematic + extracted array |
| Segment gain error at mid-scale, trim found on the model | at most 0.5 LSB | 0.10 LSB | fast_hot_low_supply | schematic + extracted array |
| Model against transistors on the DC set | at most 1 LSB | 1 LSB | tt, slow_hot, fast_hot | model and schematic + extracted array |
| Comparator input-referred noise (`.noise` estimate, poly loads' noise added) | at most 450 uV | 265 uV | slow_hot | schematic |
| Comparator resolving 1 mV | at most 12 ns | 7.47 ns | slow_hot | schematic |
| INL after trim, end-point | at most 1.0 LSB | 0.60 LSB | fast_hot_low_supply | model |
| DNL after trim | at most 0.6 LSB | 0.26 LSB | tt | model |
| SNDR, -1 dBFS near Nyquist, after trim | at least 55 dB | 59.4 dB (59.4 to 60.0) | fast_hot_low_supply | model |
| SNDR, stretch | at least 58 dB | 59.4 dB | fast_hot_low_supply | model |
| INL after trim in 40 mismatch samples, stretch | at most 1.0 LSB | 0.51 LSB | tt | static model |
| Power at 1 MS/s | at most 350 uW | 136.4 uW (analog 75.5, logic 61.0) | tt | schematic + extracted array, routed logic in OpenSTA |
| Logic bench failures around the model (Icarus) | 0 | 0 | | RTL |
| Logic outputs unknown after reset (Icarus) | 0 | 0 | | RTL |
| Logic setup slack, slow and fast corners, 5% derate | at least 0 | 4.42 ns | slow | routed layout |
| Logic hold slack, slow and fast corners, 5% derate | at least 0 | 0.10 ns | fast | routed layout |
| Logic routing violations | 0 | 0 | | routed layout |
| Trim search found its codes on the model (project row) | 0 failures | 0 | | model |
| Reset test: frames after the release (project row) | 0 errors | 0 | | RTL |
| Frame right after a 10 us reset against an ordinary one (project row) | at most 0.5 LSB | 0.38 LSB | fast_hot | schematic + extracted array |
| Sampler bow through the macro, 17 inputs (project row) | at most 0.5 LSB | 0.45 LSB | fast_hot_low_supply | schematic + extracted array |
| Model against the macro on those 17 inputs (project row) | at most 0.25 LSB | 0.19 LSB | tt | model and schematic + extracted array |
| Hold droop at the end points (project row) | at most 0.1 LSB | 0.0008 LSB | fast_hot | schematic + extracted array |
| Top plates' distance from the rails (project row) | at least 0.1 V | 0.105 V | slow_hot | schematic + extracted array |
| Tracking SNDR near Nyquist, static DAC (project row) | at least 68 dB | **65.7 dB, missed** (69.6 at slow_cold, 72.6 at slow_hot) | fast_hot | schematic + extracted array |
| Model's front end against that record (project row) | at most 0.1 LSB rms | **0.26 LSB, missed** (0.046 to 0.080 at slow_cold, slow_hot and tt) | fast_hot | model and schematic + extracted array |
| Sampler device voltages over VDD (project row) | at most 0.1 V | 0.097 V | slow_cold | schematic + extracted array |
| Sampler junctions reverse biased (project row) | at least 0 V | **-0.41 V, missed** (forward bias) | fast_hot | schematic + extracted array |
| Full scale before trim, smaller and larger end (project rows) | ±1.21 to ±1.27 V | 1.224 to 1.261 V | fast_hot_low_supply, slow_cold | model |
| Error of the static INL and DNL estimates (project row) | at most 0.05 LSB | 0.0077 LSB | fast_hot_low_supply | model |
| DAC settling 25 ns after a mid-scale MSB step (project row) | at most 0.25 LSB | 0.0030 LSB | fast_hot_low_supply | schematic + extracted array |
| Comparator offset at the input, 40 samples (project row) | at most 100 mV | 33.9 mV (sigma 16.9 mV) | tt | schematic + extracted array |
| Segment error after the best trim, 40 samples (project row) | at most 0.5 LSB | 0.114 LSB | tt | schematic + extracted array |
| TOP to LTOP beyond the bridge (`signoff/cdac_array.toml`) | at most 0.5 fF | 0.415 fF | | extracted array |
| Each bottom plate to TOP beyond its share (`signoff/cdac_array.toml`) | at most 0.1 fF | 0.043 fF | | extracted array |

`signoff run signoff/cdac_array.toml` ends in SIGNOFF PASS: DRC and LVS of the drawn
array pass, its rows are met and its planted layout fault is caught. The converter's
sign-off catches its three planted faults (a missing preamplifier load capacitor, a bit-9
unit of the array drawn as a dummy, and a DRDY that reset does not clear) and ends in
SIGNOFF OPEN. `signoff/pending` lists the three rows that stay open with their reasons.

All fifteen rows of the specification are met at every corner, SNDR included (59.4 to
60.0 dB, model), since the sampler's NMOS gates are bootstrapped. Three of the project's
own rows on the sampler stay open: its tracking of a Nyquist sine on a static DAC reads
65.7 to 67.6 dB at the fast corners and tt against 68 dB, the model's front end misses
that record by 0.22 to 0.26 LSB rms at the fast corners, and the bootstrap charger's
source junction is forward biased for a few hundred picoseconds twice a frame
(`doc/sampler.rst`).

## Pins

| Pin | Direction | Meaning |
|---|---|---|
| VINP, VINN | in | differential input, 0.3 to 1.5 V each about 0.9 V |
| VREF | in | 1.2 V reference for the DAC bottom plates |
| CLK | in | 16 MHz conversion clock, 16 cycles a conversion; it must not stop while SAMPLE is high (the bootstrap holds about 1 us at 125 C) |
| RST_N | in | active-low reset: SAMPLE low while it is low; the release is synchronised to CLK and the first frame, a full one, starts on the third rising edge after it |
| TRIMP[3:0], TRIMN[3:0] | in | static trim codes of the two LSB segments |
| DOUT[9:0] | out | conversion result, rising with VINP - VINN |
| DRDY | out | high for one cycle when DOUT is loaded |
| VDD, VSS | supply | 1.8 V nominal |

## Using it

The project needs ngspice 45 with XSPICE `d_cosim` and its Icarus bridge, Icarus
Verilog, Python 3 with pip, Magic, Yosys, OpenROAD with OpenSTA and the
OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off tool. The set-up installs numpy, pytest and matplotlib
from PyPI. Only a last line of SIGNOFF PASS from `signoff run` is
signed off. While rows stand in `signoff/pending` it ends with SIGNOFF OPEN.

```
make convert   # converts the DC set at tt on transistors and prints the codes
make test      # unit tests, the logic's reset test and a logic-only co-simulation
```

Both commands install the Python packages they need and build the logic first.
The benches keep the figures of the model's block decks in `build/decks`, keyed by each
deck and the netlists it includes, so that the several benches that need them at one
corner run them once; a changed netlist, corner, seed or kit model file runs them again.
`make layout` draws the array under `build/layout`, `make flow` takes the logic through
the OpenROAD flow under `build/flow`, `make sampler` runs the sampler bench at the five
corners in one call, and `make crossings` runs each block's shortest bench at four
crossings of the range (`doc/crossings.rst`); CI runs neither of the last two.
`python3 scripts/plots.py RUN --source TEXT` draws the datasheet's plots from a model bench
run folder, such as `build/signoff/eiscap/spec/model/tt`.

The production trim procedure is in the package (`eiscap.trim.trim_search`), and the
set-up installs `eiscap-trim`, which picks TRIMP and TRIMN from a tester's CSV table of
conversions (`eiscap-trim --help`, and the datasheet's trim section).
CI runs `.ci/run`, which builds everything, runs `make test` and then the whole
sign-off, and prints `signoff/pending`. On a clean clone it took 34 min 2 s (commit
c272453) and 38 min 50 s (commit fb8f681, the same simulations) on this 8-core machine,
over the 30 minutes the project aims at (`doc/timing.rst`).

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | the blocks (`sampler`, `cdac_array`, `cdac_drive`, `preamp`, `latch`), the parent `cdac`, the logic's bridges and the top level `eiscap` |
| `scripts/gen_cdac.py` | types out `spice/cdac_array.spice`, which is generated and committed beside it |
| `scripts/layout/` | the Magic script that draws `cdac_array` (`make layout` writes it under `build/layout`) and the script of its picture |
| `rtl/` | `sar_logic.sv` and its `d_cosim` wrapper |
| `model/` | the real-number model of the front end (`eiscap_model.sv`) and its converter harness |
| `scripts/flow/` | the OpenROAD flow's configuration, constraints and timing scripts |
| `scripts/plots.py` | the datasheet's plots from a model bench run |
| `benches/` | ngspice decks and the command benches that `signoff` runs |
| `python/eiscap/` | measurement, trim and conversion code used by the benches |
| `signoff/` | the sign-off configurations (`eiscap.toml` for the converter, `cdac_array.toml` for the drawn array), the locked limits and the pending list |
| `tests/` | unit tests, the logic tests, DC inputs and the trim example table in `tests/cases` and the planted faults (circuit, logic and layout) in `tests/faults` |
| `doc/` | design notes, the review of the plan, block notes and run times |
