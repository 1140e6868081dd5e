# Orcite

Orcite is a metastable true random bit source for the IHP SG13G2 process. A precharged cross-coupled
pair of sg13_lv inverters is released once per 50 MHz clock cycle and resolves to one rail from its own
thermal noise. Device mismatch would bias that decision, so a start-up calibration in SystemVerilog trims
a binary-weighted NMOS pull-down bank on the weaker side until the pair is balanced to a fraction of its
noise, then holds the code. A latch holds each resolved bit, and `rnd` delivers it to the controller.

```
 clk ──► orcite_clkbuf ──pre_n, pre, foot──► orcite_core ──out_a, out_b──► orcite_latch ──bit──┐
                                             │ pair, precharge, footer                        │
                               vbias ──────► │ orcite_trim (side A), orcite_trim (side B)     │
 orcite_bias ─────────────────┘              ▲ trim_a[7:0], trim_b[7:0]                       ▼
                                             └──────────── orcite_cal (SystemVerilog) ◄───────┘
                                                           rnd, cal_done, cal_fail, cal_code
```

## Blocks

| Block | Source | Function |
|---|---|---|
| orcite_core | spice/orcite_core.spice | Cross-coupled pair, precharge PMOS, NMOS footer, both trim banks |
| orcite_trim | spice/orcite_trim.spice | One side's bank: per bit a cascode clocked by the footer, a switch and one source of 2^k fingers; each cascode source is reset during precharge |
| orcite_bias | spice/orcite_bias.spice | vbias for the bank sources, with a reset boost |
| orcite_clkbuf | spice/orcite_clkbuf.spice | Non-overlapping `pre_n`, `pre` and `foot` from `clk` |
| orcite_latch | spice/orcite_latch.spice | Matched inverters on both core nodes, then a NOR latch |
| orcite_analog | spice/orcite_analog.spice | The analog top that connects the blocks |
| orcite_cal | rtl/orcite_cal.sv | Start-up calibration, override, `rnd` and status |

A positive signed code enables bank A, which pulls `out_a` down harder, and `bit` = 1 means that `out_a`
resolved high. `cal_code` and `ovr_code` are {side, magnitude}, where side 1 selects bank B.

## Results

Every figure below comes from the schematic netlists of the blocks (no block is drawn yet) with the
calibration logic in ngspice through d_cosim. Noise in transient is injected from a `.noise` analysis
at the balanced point, so every noise, entropy and ones-fraction figure is an estimate. The run that
made each figure is named in its row. Rows not met stand in `signoff/pending`.

The figures come from one sign-off run of the benches `top` and `trim` (`signoff run
signoff/orcite.toml`, 63 runs of each on 8 cores, schematic netlists with estimated wire loads). The 19
runs of each bench that failed their operating point there (18 samples at ss_cold and one at tt)
were repeated with the same command benches after the balanced-point analysis gained its 1 TOhm node
ties (design notes). Worst means
the worst of the typical, ss_cold and ff_hot corners and the 20 mismatch samples at each, where the
row has samples.

| Row | Limit | Worst | Status | Source |
|---|---|---|---|---|
| main_typ: ones fraction at tt | 0.3 to 0.7 | 0.49 | met | schematic, top at tt |
| main_corners: ones fraction at every corner | 0.3 to 0.7 | 0.62 (ss_cold) | met | schematic, top at each corner |
| resolve: worst release to 10% of the rails, ss_cold | at most 8 ns | 3.46 ns (ss_cold) | met | schematic, top at ss_cold, 20 samples |
| cal_cycles: last change of the code | at most 150 | 115 (ss_cold) | met | schematic, top, 60 samples |
| residual: by the balanced-point LSB | at most 0.4 sigma | 0.137 (ff_hot) | met, see imbalance | schematic, top, 60 samples |
| power at tt, analog blocks only | at most 60 uW | 8.6 uW | met | schematic, top at tt |
| trim_lsb: nominal LSB over sigma_n | at most 0.2 | 0.210 (ss_cold sample 2) | missed | schematic, trim, 60 samples |
| trim_range: sigma of the flip code over 255 | at most 0.2 | 0.0048 (ss_cold) | met, see flip gap | schematic, trim, 60 samples |
| memory (own row): flip split over sigma_n | at most 0.2 | 0.0074 (ss_cold) | met | schematic, trim, 60 samples |
| imbalance (own row): from the ones fraction | at most 0.4 sigma | 2.58 | missed | schematic, top, 60 samples |
| entropy, model_flip, entropy_drift | | | not built | model |
| logic_bench, logic_reset, flow rows | | | not built | logic |

The residual and trim_range rows are met by their definitions at the balanced point, but the bits
after calibration are not balanced. The bank trims mostly by switched charge, so one code step in the
decision is worth tens of balanced-point LSBs (the trim bench's `flip_gap_lsb` reaches 140 codes), and
the imbalance row, taken from the ones fraction of the calibrated bits, is missed in most samples. The
design notes give the cause and the planned bank.

Other figures of the same run:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sigma_n, balanced point (mV, estimate) | 0.997 | 1.046 | 1.061 |
| sigma_os / sigma_n, sigma over 20 samples | 7.35 | 6.61 | 7.33 |
| LSB / sigma_n, nominal | 0.139 | 0.180 | 0.172 |
| tau, resolve-time slope in the trim search (ns), worst sample | 0.087 | 0.227 | 0.107 |
| vbias within 1% of its calibrated value (ns from power-up) | 560 to 651 | 258 to 551 | 650 to 710 |
| CPU time of one top run (s), 8 runs side by side | 351 to 423 | 452 to 537 | 339 to 402 |


## Sign-off

The project needs the `signoff` command, which judges the benches, corners and limits of
`signoff/orcite.toml` against the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, each row with its reason.

## Use

You need ngspice 45 with XSPICE and the Icarus co-simulation library, Icarus Verilog, Verilator,
Python 3 with NumPy and pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`. `.ci/run` installs the
Python packages and runs everything that CI runs.

Build the logic for the benches and run the tests:

```
make
make test
```

Run the whole sign-off, which takes most of an hour on 8 cores:

```
make signoff
```

While designing, run one bench at one corner with `signoff sim signoff/orcite.toml top --corner tt --samples 0`.
