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

The run behind the table is `.ci/run` on a clean clone of the present tree (empty HOME, system
PATH; it ended with SIGNOFF OPEN and exit 0 after 3485 s), whose `signoff run signoff/orcite.toml` covers the benches `top` and `trim` at the nominal
corner and 20 mismatch samples at tt, ss_cold and ff_hot (126 runs, schematic, with the static bank
and the replica-precharged bias). Every run gave a value. Worst is over all 63 runs of a bench.

| Row | Limit | Worst | Status | Source |
|---|---|---|---|---|
| main_typ: ones fraction at tt | 0.3 to 0.7 | 0.59 | met | schematic, top at tt |
| main_corners: ones fraction at every corner | 0.3 to 0.7 | 0.56 to 0.59 | met | schematic, top at each corner |
| resolve: worst release to 10% of the rails, ss_cold | at most 8 ns | 3.13 ns (sample 10) | met | schematic, top at ss_cold, 20 samples |
| cal_cycles: last change of the code | at most 150 | 125 (ss_cold sample 8) | met | schematic, top, 60 runs |
| residual: flip current at the held code, in sigma_n | at most 0.4 | 1.85 (ss_cold sample 5); tt 0.68, ff_hot 0.38 | missed | schematic, top, 60 runs |
| power at tt, analog blocks only | at most 60 uW | 9.2 uW | met | schematic, top at tt |
| trim_lsb: larger of nominal and decision LSB over sigma_n | at most 0.2 | 0.193 (ss_cold sample 15) | met | schematic, trim, 60 runs |
| trim_range: sigma of the flip code over 255 | at most 0.2 | 0.151 (ss_cold) | met | schematic, trim, 20 samples per corner |
| memory (own row): flip shift after a 1 and a 0 | at most 0.2 sigma_n | 0.211 (ss_cold sample 12) | missed | schematic, trim, 60 runs |
| trim_monotonic (own row): smallest equilibrium step | at least 0 | 0.877 LSB (tt) | met | schematic, trim, nominal corners |
| entropy, model_flip, entropy_drift | | | not built | model |
| logic_bench, logic_reset, flow rows | | | not built | logic |

The residual misses in mismatch because vbias, precharged to a replica's level a few millivolts from
the reference's own, drifts through the averaging window, and at ss_cold a second cause that is not
found yet adds to it; doc/design_notes.md (Calibration against a drifting vbias) gives the causes and
five attempts. The memory row is missed in one run of 60, at ss_cold sample 12 across the major carry
(next highest 0.194); its cause is not found yet. The ones fraction and imbalance_sigma are printed
as information; doc/design_review.rst (R12) says why they gate nothing. The planted fault
bit6_fingers is caught in the same run.

Other figures of the same run (ranges over the nominal run and the 20 samples):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| LSB / sigma_n, nominal | 0.172 to 0.189 | 0.151 to 0.193 | 0.175 to 0.186 |
| decision LSB / nominal LSB | 0.83 to 0.86 | 0.80 to 0.92 | 0.83 to 0.86 |
| current_check (0.8 to 1.25) | 0.88 to 0.92 | 0.90 to 0.98 | 0.87 to 0.90 |
| carry_step_lsb | -1.2 to 1.1 | -4.1 to -0.9 | -0.1 to 1.7 |
| recovery_memory_over_noise | below 1e-6 | 0.003 to 0.014 | below 1e-7 |
| CPU time of one top run (s), 8 runs side by side | 157 to 195 | 176 to 252, and 640 for sample 1 | 155 to 200 |
| CPU time of one trim run (s), 8 runs side by side | 127 to 233 | 176 to 304, and 660 for sample 1 | 113 to 213 |

The crossings of supply and passives (`make crossings`, nominal) are in doc/design_notes.md
(Crossings); every row that they touch is met there.

## Sign-off

The project needs the `signoff` command, which judges the benches, corners and limits of
`signoff/orcite.toml` against the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, each row with its reason.

`signoff/orcite_core.toml` is the configuration of the drawn core, of kind analog. Its one row,
`core_lsb`, holds the trim LSB over the core noise sigma of the extracted `orcite_core` at every corner.
The core bench (`benches/core.py`) measures it as the trim bench does, on the core alone: bench sources
replace `orcite_clkbuf` and `orcite_bias` with their edges, levels and output resistance at each corner,
and `orcite_latch` loads the core nodes. The core is not drawn yet, so the configuration has no layout
and the bench runs on the schematic, where it gives 0.179 at tt, 0.168 at ss_cold and 0.180 at ff_hot
(`signoff sim signoff/orcite_core.toml core --corner CORNER --samples 0`). doc/design_notes.md (Core
bench) compares it with the trim bench.

## Use

You need ngspice 45 with XSPICE and the Icarus co-simulation library, Icarus Verilog, Verilator,
Magic, Python 3 with NumPy, pytest, psutil and the KLayout module, the `signoff` command, and the IHP
SG13G2 PDK under `$PDK_ROOT`. `.ci/run` installs the Python packages into a virtual environment under
build/venv and runs everything that CI runs.

`make` also draws the core (`make layout`): layout/orcite_core.py writes build/gds/orcite_core.gds from
the kit's PCells, measures LU.b and the wide-metal spacing on it (layout/rules.py) and draws
doc/orcite_core_layout.png; `signoff extract layout/extract.toml orcite_core` extracts it with Magic;
layout/merge_units.py merges its parallel units into build/extracted/orcite_core_merged.spice, which
every bench simulates in place of the schematic core.

Build the logic and the core for the benches and run the tests:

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
