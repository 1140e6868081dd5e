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
| orcite_trim | spice/orcite_trim.spice | One side's static bank: per bit one source of 2^k fingers on vbias under a cascode at the core node, whose gate a PMOS driver from vcasc, placed below the cascodes, switches between vcasc and VSS |
| orcite_bias | spice/orcite_bias.spice | vbias (triode and poly-resistor branches, 53 pF hold) and vcasc for the bank, precharged through a replica while rst_n is low |
| orcite_clkbuf | spice/orcite_clkbuf.spice | `pre_n` and `foot` from `clk`, the footer about two gate delays behind |
| orcite_latch | spice/orcite_latch.spice | Matched inverters on both core nodes, then a NOR latch |
| orcite_analog | spice/orcite_analog.spice | The analog top that connects the blocks |
| orcite_cal | rtl/orcite_cal.sv | Start-up calibration, override, `rnd` and status |

A positive signed code enables bank A, which pulls `out_a` down harder, and `bit` = 1 means that `out_a`
resolved high. `cal_code` and `ovr_code` are {side, magnitude}, where side 1 selects bank B.

## Layout

![orcite_core layout](doc/orcite_core_layout.png)

orcite_core is drawn (59.5 x 86.0 um): each bank is one compact column of two-finger unit rows
with shared drains, bits 4 to 7 in halves above and below 15 centre rows that hold bits 0 to 3, and
bank B is the mirror image of bank A about the pair. The cascodes sit beside the centre rows, below
the pair block, which holds the pair, precharge and footer in two mirrored halves. Each bank's trim
inverters and cascode gate drivers sit in eight slots below the cascodes, and each gate line rises
on a lane of its own to its cascode; the trim inputs come up on Metal4 from the bottom edge. The core
passes the kit's KLayout DRC and LVS against spice/orcite_core.spice (signoff run
signoff/orcite_core.toml), and LU.b and the wide-metal spacing in the project's own script (largest
distance to a substrate tie 17.56 um). The other blocks are still schematics.

## Results

Every figure below comes from the extracted core (Magic, capacitance only, with its parallel units
merged) inside the schematic netlists of the other blocks, with the calibration logic in ngspice
through d_cosim. Noise in transient is injected from a `.noise` analysis at the balanced point, so
every noise and ones-fraction figure is an estimate. The run is the clean-clone `.ci/run` of c8a7427,
which holds the present circuits (117 minutes on 8 cores of a 2.0 GHz host, SIGNOFF OPEN for orcite
and SIGNOFF PASS for orcite_core, exit 0): the benches `top` and `trim` at the nominal corner and 20
mismatch samples at tt, ss_cold and ff_hot (126 runs), the bench `held` at ss_cold and the bench
`sequences` at tt. Worst is over all 63 runs of a bench. The held and sequences benches have since
shared one flip search, and the held bench runs its calibration alongside; `signoff sim` of each at
its corner gave every figure of that run again, with the flip searched through other codes.

The drawn core does not yet meet the specification. Its wiring adds 12.9 fF to each core node, about
twice the gate capacitance of the pair, whose PMOS is now 1.4 um wide so that the balanced point's
time constant at ss_cold is 0.35 to 0.41 ns; its source nodes still recover slowly at ss_cold, vcasc
sags while the calibration changes the code and vbias settles late in some samples, the two core
nodes carry unequal coupling from pre_n, and the same mismatch now spans more codes.
doc/design_notes.md (Core node capacitance far above its budget, Source nodes too slow to recover at
ss_cold, vcasc under the calibration's code changes, A layout offset of tens of codes, Resolve time
at ss_cold) gives the causes and the attempts, and the figures of the earlier runs are kept there for
comparison.

| Row | Limit | Worst | Status | Source |
|---|---|---|---|---|
| main_typ: ones fraction at tt | 0.3 to 0.7 | 0.48 | met | extracted core, top at tt |
| main_corners: ones fraction at every corner | 0.3 to 0.7 | 0.25 (ss_cold); tt 0.48, ff_hot 0.52 | missed | extracted core, top at each corner |
| resolve: worst release to 10% of the rails, ss_cold | at most 8 ns | 5.68 ns (sample 5) | met | extracted core, top at ss_cold, 20 samples |
| resolve_balanced (own row): time that one bit in 10^4 exceeds, codes held about the flip, ss_cold | at most 8 ns | 5.47 ns (slowest of 500 held bits 4.11 ns) | met | extracted core, held at ss_cold |
| cal_cycles: last change of the code | at most 150 | 118 (ff_hot sample 3) | met | extracted core, top, 60 runs |
| residual: flip current at the held code, in sigma_n | at most 0.4 | 6.3 (ss_cold sample 19); tt 1.5, ff_hot 0.76 | missed | extracted core, top, 60 runs |
| power at tt, analog blocks only | at most 60 uW | 12.4 uW | met | extracted core, top at tt |
| trim_lsb: larger of nominal and decision LSB over sigma_n | at most 0.2 | 0.174 (ss_cold sample 1) | met | extracted core, trim, 60 runs |
| trim_range: sigma of the flip code over 255 | at most 0.2 | 0.359 (ss_cold); tt 0.157, ff_hot 0.124 | missed | extracted core, trim, 20 samples per corner |
| memory (own row): flip shift after a 1 and a 0 | at most 0.2 sigma_n | 0.152 (ss_cold sample 19); tt 0.029, ff_hot 0.077 | met | extracted core, trim, 60 runs |
| trim_monotonic (own row): smallest equilibrium step | at least 0 | 0.882 LSB (tt) | met | extracted core, trim, nominal corners |
| window_balance (own row): flip located by the averaging window's decisions less the held codes' flip, eight noise sequences | -0.15 to 0.15 sigma_n | 0.032 | met | extracted core, sequences at tt |
| code_change (own row): flip shift when the code changed in the decision's own precharge | -0.1 to 0.1 sigma_n | -0.29 (ss_cold sample 12); ff_hot 0.155 (sample 19), tt 0.038 | missed | extracted core, top, 60 runs |
| core_lsb (drawn core's row) | at most 0.2 | 0.167 (ff_hot) | met | extracted core, core bench, nominal corners |
| entropy, model_flip, entropy_drift | | | not built | model |
| logic_bench, logic_reset, flow rows | | | not built | logic |

At tt the eight noise sequences hold codes 16 to 19 about a noiseless flip of 17.33 between the held
codes, and their ones fractions lie between 0.33 and 0.62; the window's averages lie within 0.2
sigma_n of the flip. At ss_cold the held bench finds the noiseless flip at +30.5; the five codes held
about it give ones fractions of 0.39 to 0.63 and slowest bits of 3.91 to 4.11 ns, beside the
calibrated run's code +35 (0.63 sigma_n off the flip), ones fraction 0.25 and slowest bit 3.91 ns.
The tail of the 500 held bits has a time constant of 0.392 +- 0.025 ns against 0.381 ns at the
balanced point. The planted layout fault (a missing Via2 between bank A's bit 5 cascode and its
trunk) is caught by LVS; the schematic fault bit6_fingers is not caught, because the benches simulate
the extracted core (signoff/pending).

Other figures of the same run (ranges over the nominal run and the 20 samples):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| LSB / sigma_n | 0.155 to 0.171 | 0.139 to 0.174 | 0.160 to 0.174 |
| sigma_n, nominal (mV, estimate) | 0.614 | 0.547 | 0.707 |
| Balanced point's time constant (ns) | 0.118 to 0.127 | 0.351 to 0.413 | 0.091 to 0.097 |
| out_a extracted (fF) against the pair's gate capacitance (fF) | 12.9 against 7.0 to 7.1 | 12.9 against 5.8 to 6.1 | 12.9 against 7.4 to 7.5 |
| recovery_memory_over_noise | 3e-5 to 5e-5 | 0.092 to 0.119 | 2e-6 to 8e-6 |
| tau_bit0_ns | 0.92 to 1.10 | 2.5 to 3.4 | 0.75 to 0.85 |
| Nominal flip code (no mismatch) | +17 | +31 | +16 |
| code_change_sigma, nominal | 0.002 | 0.018 | 0.106 |
| carry_step_lsb | -1.73 to 1.88 | -3.71 to 2.42 | -0.98 to 1.43 |
| CPU time of one top run (s), 8 runs side by side | 433 to 656 | 451 to 673 | 323 to 497 |
| CPU time of one trim run (s), 8 runs side by side | 214 to 506 | 208 to 370 | 189 to 321 |

## Sign-off

The project needs the `signoff` command, which judges the benches, corners and limits of
`signoff/orcite.toml` against the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, each row with its reason.

The bench `sequences` (`benches/sequences.py`) runs the top bench's calibration at tt with eight
noise sequences side by side, the first the top bench's own, and prints each sequence's calibrated
code, ones fraction and window average against the noiseless flip between the two adjacent held codes
about it. Because one window's average scatters by about a quarter of sigma_n, its row
`window_balance` judges the flip that the windows' decisions locate, a probit fit pooled over the
sequences, whose sampling error is about 0.05 sigma_n. The top bench prints, beside the residual,
the shift of the flip at the calibrated code when the code changed in the decision's own precharge,
from one code below after a 1 and from one code above after a 0 (row `code_change`).

The bench `held` (`benches/held.py`) holds the pair at its balance at ss_cold: it finds the noiseless
flip between two adjacent held codes, searched from the balanced point's prediction, holds each of the
five codes nearest it through `ovr_en` and `ovr_code` for 100 bits with injected noise, and prints each
code's ones fraction and slowest bit beside those of the top bench's calibration with the same noise,
which it runs alongside. Its row `resolve_balanced`
judges the time that one bit in 10^4 exceeds, from the exponential tail of the 500 resolve times,
because the slowest of 500 bits scatters by nanoseconds where the tail's fit scatters by tenths.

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

Run the whole sign-off, which took 117 minutes on 8 cores of a 2.0 GHz host:

```
make signoff
```

Run the trim bench and one top run at each crossing of the supply and the passives (outside CI):

```
make crossings
```

While designing, run one bench at one corner with `signoff sim signoff/orcite.toml top --corner tt --samples 0`.
