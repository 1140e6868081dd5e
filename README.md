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

## Layout

![orcite_core layout](doc/orcite_core_layout.png)

orcite_core is drawn (61.9 x 108.9 um): each bank is one compact column of two-finger unit rows
with shared drains, bits 4 to 7 in halves above and below 15 centre rows that hold bits 0 to 3, and
bank B is the mirror image of bank A about the pair. The cascodes sit beside the centre rows, below
the pair block, which holds the pair, precharge and footer in two mirrored halves. The core passes
the kit's KLayout DRC and LVS against spice/orcite_core.spice (signoff run signoff/orcite_core.toml),
and LU.b and the wide-metal spacing in the project's own script (largest distance to a substrate tie
17.56 um). The other blocks are still schematics.

## Results

Every figure below comes from the extracted core (Magic, capacitance only, with its parallel units
merged) inside the schematic netlists of the other blocks, with the calibration logic in ngspice
through d_cosim. Noise in transient is injected from a `.noise` analysis at the balanced point, so
every noise and ones-fraction figure is an estimate. The run is `signoff run signoff/orcite.toml` on
a clone of the tree with the compact banks and the balanced point's precharged start, the same
commands that `.ci/run` runs: the benches `top` and `trim` at the nominal corner and 20 mismatch
samples at tt, ss_cold and ff_hot (126 runs). In that run the trim bench's searches still started
from vbias and vcasc alone and fell back to a transient operating point at ss_cold sample 1, so that
sample's trim figures come from `signoff sim signoff/orcite.toml trim --corner ss_cold --samples 2`
with the present searches, which start from every bias node. A clean-clone `.ci/run` of the present
tree (59 minutes, SIGNOFF OPEN, exit 0) gave the same row figures, with the memory row's worst at
3.74 and every sample's trim figures. Worst is over all 63 runs of a bench.

The drawn core does not yet meet the specification. Its wiring adds 13.2 fF to each core node,
3 to 4 times the pair's gate capacitance that the plan allows, its source nodes still recover too
slowly at ss_cold, the bias settles microseconds after the release, and the two core nodes carry
unequal coupling from pre_n. doc/design_notes.md (Core node capacitance far above its budget,
Source nodes too slow to recover at ss_cold, A layout offset of tens of codes) gives the causes and
the attempts, and the figures of the earlier runs are kept there for comparison.

| Row | Limit | Worst | Status | Source |
|---|---|---|---|---|
| main_typ: ones fraction at tt | 0.3 to 0.7 | 0.40 | met | extracted core, top at tt |
| main_corners: ones fraction at every corner | 0.3 to 0.7 | 0.10 (ss_cold); tt 0.40, ff_hot 0.42 | missed | extracted core, top at each corner |
| resolve: worst release to 10% of the rails, ss_cold | at most 8 ns | 7.95 ns (sample 14) | met | extracted core, top at ss_cold, 20 samples |
| cal_cycles: last change of the code | at most 150 | 141 (ss_cold sample 9) | met | extracted core, top, 60 runs |
| residual: flip current at the held code, in sigma_n | at most 0.4 | 25.5 (ss_cold sample 9); tt 4.9, ff_hot 2.1 | missed | extracted core, top, 60 runs |
| power at tt, analog blocks only | at most 60 uW | 13.4 uW | met | extracted core, top at tt |
| trim_lsb: larger of nominal and decision LSB over sigma_n | at most 0.2 | 0.366 (ss_cold sample 19) | missed | extracted core, trim, 60 runs |
| trim_range: sigma of the flip code over 255 | at most 0.2 | 0.30 (ss_cold); tt 0.13, ff_hot 0.11 | missed | extracted core, trim, 20 samples per corner |
| memory (own row): flip shift after a 1 and a 0 | at most 0.2 sigma_n | 3.7 (ss_cold sample 12); tt 0.04, ff_hot 0.11 | missed | extracted core, trim, 60 runs |
| trim_monotonic (own row): smallest equilibrium step | at least 0 | 0.877 LSB (tt) | met | extracted core, trim, nominal corners |
| core_lsb (drawn core's row) | at most 0.2 | 0.327 (ss_cold) | missed | extracted core, core bench, nominal corners |
| entropy, model_flip, entropy_drift | | | not built | model |
| logic_bench, logic_reset, flow rows | | | not built | logic |

The planted layout fault (a missing Via2 between bank A's bit 5 cascode and its trunk) is caught by
LVS; the schematic fault bit6_fingers is not caught, because the benches simulate the extracted core
(signoff/pending).

Other figures of the same run (ranges over the nominal run and the 20 samples):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| LSB / sigma_n | 0.268 to 0.289 | 0.302 to 0.366 | 0.259 to 0.276 |
| sigma_n, nominal (mV, estimate) | 0.599 | 0.505 | 0.703 |
| out_a extracted (fF) against the pair's gate capacitance (fF) | 13.2 against 4.2 to 4.3 | 13.2 against 3.3 to 3.6 | 13.2 against 4.5 to 4.6 |
| recovery_memory_over_noise | 5e-5 to 9e-5 | 0.135 to 0.267 | 4e-6 to 1.5e-5 |
| tau_bit0_ns | 0.90 to 1.09 | 2.4 to 3.3 | 0.74 to 0.84 |
| Nominal flip code (no mismatch) | +50 | +89 | +47 |
| carry_step_lsb | -0.44 to 1.40 | -1.0 to 3.5 | 0.12 to 2.3 |
| CPU time of one top run (s), 8 runs side by side | 161 to 242 | 124 to 271 | 163 to 195 |
| CPU time of one trim run (s), 8 runs side by side | 134 to 242 | 177 to 301 | 103 to 192 |

## Sign-off

The project needs the `signoff` command, which judges the benches, corners and limits of
`signoff/orcite.toml` against the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, each row with its reason.

`signoff/orcite_core.toml` is the configuration of the drawn core, of kind analog. It runs the
kit's DRC, LVS and capacitance extraction on build/gds/orcite_core.gds, and its one row, `core_lsb`,
holds the trim LSB over the core noise sigma of the extracted `orcite_core` at every corner. The core
bench (`benches/core.py`) measures it as the trim bench does, on the core alone: bench sources
replace `orcite_clkbuf` and `orcite_bias` with their edges, levels and output resistance at each corner,
and `orcite_latch` loads the core nodes. Its planted fault leaves out one via on a bank source and is
caught by LVS.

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

Run the whole sign-off, which takes 50 to 60 minutes on 8 cores:

```
make signoff
```

Run the trim bench and one top run at each crossing of the supply and the passives (outside CI):

```
make crossings
```

While designing, run one bench at one corner with `signoff sim signoff/orcite.toml top --corner tt --samples 0`.
