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

orcite_core is drawn (53 x 220 um): the bank's 510 unit sources fill four quadrants about a central
band, bank A in the upper left and lower right and bank B in the other two, each bit's units in a
group whose place mirrors its other half through the centre. The band holds the 16 cascodes, and the
pair, precharge and footer in two mirrored halves; each bank's bit inverters and cascode drivers sit
at one end. The core passes the kit's KLayout DRC and LVS against spice/orcite_core.spice (signoff
run signoff/orcite_core.toml), and LU.b and the wide-metal spacing in the project's own script
(largest distance to a substrate tie 19.0 um). The other blocks are still schematics.

## Results

Every figure below comes from the extracted core (Magic, capacitance only, with its parallel units
merged) inside the schematic netlists of the other blocks, with the calibration logic in ngspice
through d_cosim. Noise in transient is injected from a `.noise` analysis at the balanced point, so
every noise and ones-fraction figure is an estimate. The run is `signoff run signoff/orcite.toml` on a
clone of the present tree, the same commands that `.ci/run` runs: the benches `top` and `trim` at
the nominal corner and 20 mismatch samples at tt, ss_cold and ff_hot (126 runs). Worst is over all
63 runs of a bench.

The drawn core does not yet meet the specification. Its wiring adds 13.8 fF to each core node,
3.3 to 4 times the pair's gate capacitance that the plan allows, and its source nodes recover
too slowly at ss_cold. doc/design_notes.md (Core node capacitance far above its budget, Source nodes
too slow to recover at ss_cold) gives the causes and the attempts, and the schematic figures of the
earlier runs are kept there for comparison.

RESULTS_TABLE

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

Run the whole sign-off, which takes about 65 minutes on 8 cores:

```
make signoff
```

Run the trim bench and one top run at each crossing of the supply and the passives (outside CI):

```
make crossings
```

While designing, run one bench at one corner with `signoff sim signoff/orcite.toml top --corner tt --samples 0`.
