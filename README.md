# Orcite

Orcite is a metastable true random bit source for the IHP SG13G2 process. A precharged cross-coupled
pair of sg13_lv inverters is released once per 50 MHz clock cycle and resolves to one rail from its own
thermal noise. Device mismatch would bias that decision, so a start-up calibration in SystemVerilog trims
a binary-weighted NMOS pull-down bank on the weaker side until the pair is balanced to a fraction of its
noise, then holds the code. A latch holds each resolved bit, and `rnd` delivers it to the controller.

```
 clk ──► orcite_clkbuf ──pre_n, foot───────► orcite_core ──out_a, out_b──► orcite_latch ──bit──┐
                                             │ pair, precharge, footer                        │
                        vbias, vcasc ──────► │ orcite_trim (side A), orcite_trim (side B)     │
 orcite_bias ─────────────────┘              ▲ trim_a[7:0], trim_b[7:0]                       ▼
                                             └──────────── orcite_cal (SystemVerilog) ◄───────┘
                                                           rnd, cal_done, cal_fail, cal_code
```

## Blocks

| Block | Source | Function |
|---|---|---|
| orcite_core | spice/orcite_core.spice | Cross-coupled pair, precharge PMOS, NMOS footer, both trim banks |
| orcite_trim | spice/orcite_trim.spice | One side's static bank: per bit one source of 2^k fingers on vbias under a cascode at the core node, whose gate a driver from vcasc switches between vcasc and VSS |
| orcite_bias | spice/orcite_bias.spice | vbias (triode and poly-resistor branches, 53 pF hold) and vcasc for the bank, precharged through a replica while rst_n is low |
| orcite_clkbuf | spice/orcite_clkbuf.spice | `pre_n` and `foot` from `clk`, the footer about two gate delays behind |
| orcite_latch | spice/orcite_latch.spice | Matched inverters on both core nodes, then a NOR latch |
| orcite_analog | spice/orcite_analog.spice | The analog top that connects the blocks |
| orcite_cal | rtl/orcite_cal.sv | Start-up calibration, override, `rnd` and status |

A positive signed code enables bank A, which pulls `out_a` down harder, and `bit` = 1 means that `out_a`
resolved high. `cal_code` and `ovr_code` are {side, magnitude}, where side 1 selects bank B.

## Results

Every figure below comes from the schematic netlists of the blocks (no block is drawn yet) with the
calibration logic in ngspice through d_cosim. Noise in transient is injected from a `.noise` analysis
at the balanced point, so every noise, entropy and ones-fraction figure is an estimate.

The run behind the table is one sign-off run of the benches `top` and `trim` (`signoff run
signoff/orcite.toml -j 8`, schematic, the nominal corner and 20 mismatch samples at tt, ss_cold and
ff_hot, with the static bank and the replica-precharged bias of commit "Settle the trim bias before
release"). Of its 126 runs, four gave no value (ss_cold samples 1, 10 and 13 of the top bench and
ss_cold sample 1 of the trim bench). The benches have since gained a check for false DC points of
the bias, which showed them to be common at ss_cold with mismatch, so the figures of that run for
some ss_cold samples may rest on a nearly-off bank (design notes: False DC solutions with vbias far
below its level; `signoff/pending`). Worst is over all runs that gave a value.

| Row | Limit | Worst | Status | Source |
|---|---|---|---|---|
| main_typ: ones fraction at tt | 0.3 to 0.7 | 0.60 | met | schematic, top at tt |
| main_corners: ones fraction at every corner | 0.3 to 0.7 | 0.56 to 0.63 | met | schematic, top at each corner |
| resolve: worst release to 10% of the rails, ss_cold | at most 8 ns | 2.95 ns (sample 7) | met | schematic, top at ss_cold, 19 samples |
| cal_cycles: last change of the code | at most 150 | 118 (tt sample 11) | met | schematic, top, 60 runs |
| residual: flip current at the held code, in sigma_n | at most 0.4 | 3.20 (ss_cold sample 16) | missed | schematic, top, 60 runs |
| power at tt, analog blocks only | at most 60 uW | 9.2 uW | met | schematic, top at tt |
| trim_lsb: larger of nominal and decision LSB over sigma_n | at most 0.2 | 0.193 (ss_cold sample 15) | met | schematic, trim, 62 runs |
| trim_range: sigma of the flip code over 255 | at most 0.2 | 0.155 (ss_cold) | met | schematic, trim, 20 samples per corner |
| memory (own row): flip shift after a 1 and a 0 | at most 0.2 sigma_n | 0.27 (ss_cold sample 12) | missed | schematic, trim, 62 runs |
| trim_monotonic (own row): smallest equilibrium step | at least 0 | 0.877 LSB (tt) | met | schematic, trim, nominal corners |
| entropy, model_flip, entropy_drift | | | not built | model |
| logic_bench, logic_reset, flow rows | | | not built | logic |

The residual misses in mismatch because vbias, precharged to a replica's level a few millivolts from
the reference's own, drifts through the averaging window; doc/design_notes.md (Calibration against a
drifting vbias) gives the cause and three attempts. The ones fraction and imbalance_sigma are printed
as information; doc/design_review.rst (R12) says why they gate nothing.

Other figures of the same run (ranges over the nominal run and the samples that gave a value):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| LSB / sigma_n, nominal | 0.172 to 0.189 | 0.151 to 0.193 | 0.175 to 0.186 |
| decision LSB / nominal LSB | 0.84 to 0.88 | 0.80 to 0.93 | 0.84 to 0.88 |
| current_check (0.8 to 1.25) | 0.88 to 0.93 | 0.91 to 0.98 | 0.88 to 0.91 |
| carry_step_lsb | -2.2 to 1.4 | -4.1 to 0.7 | -2.7 to 3.0 |
| recovery_memory_over_noise | below 1e-6 | 0.003 to 0.014 | below 1e-7 |
| CPU time of one top run (s), 8 runs side by side | 131 to 163 | 133 to 198 | 144 to 184 |
| CPU time of one trim run (s), 8 runs side by side | 106 to 217 | 122 to 299 | 106 to 178 |

## Sign-off

The project needs the `signoff` command, which judges the benches, corners and limits of
`signoff/orcite.toml` against the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, each row with its reason.

## Use

You need ngspice 45 with XSPICE and the Icarus co-simulation library, Icarus Verilog, Verilator,
Python 3 with NumPy and pytest, the `signoff` command, and the IHP SG13G2 PDK under `$PDK_ROOT`.
`.ci/run` installs NumPy and pytest into a virtual environment under build/venv and runs everything
that CI runs.

Build the logic for the benches and run the tests:

```
make
make test
```

Run the whole sign-off, which takes about half an hour to 45 minutes on 8 cores:

```
make signoff
```

Run the trim bench and one top run at each crossing of the supply and the passives (outside CI):

```
make crossings
```

While designing, run one bench at one corner with `signoff sim signoff/orcite.toml top --corner tt --samples 0`.
