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

RESULTS_TABLE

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
