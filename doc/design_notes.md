# Orcite design notes

These notes keep each design failure met while building Orcite, with its cause and its fix, and the
benchmark figures that size the verification runs. Every figure names the run that made it. All of
them come from the schematic netlists (no block is drawn yet), and every noise figure is an estimate
from `.noise` at the balanced point.

## Design failures

### vbias kicked by the footer node

The first bank tied every source to the footer node `tail`, as in the plan, and held the cascode gates
at VDD. `tail` rises to about VDD - Vth during precharge and falls at release, and the 1 pF of
source gate-to-source capacitance carried that swing onto vbias. A transient of `orcite_analog` at tt
showed vbias at 0.12 V at each release against 0.19 V at rest, so the unit current was several times
too small during the decision.

Fix: the cascode gates are driven by `foot`, so each bit conducts only while the footer is on, and the
sources sit on VSS, where vbias sees no swing. vbias then stayed at 0.190 V through the cycle.

### Bank nodes that remember the last bit

With the cascodes switched, each cascode source floats during precharge at a level set by the last
decision: near 0 V on the side that resolved low, near VDD - Vth on the other. At the next release
the cascodes draw different charge from the two core nodes, which favours a repeat of the last bit.

Fix: a minimum NMOS per bit resets every cascode source to VSS while `pre` is high, for switched-on and
switched-off bits alike, so the charge taken at release is the same for every code and never depends
on the last bit. `orcite_clkbuf` gained the `pre` output for it. The trim bench measures the remaining
difference between the flip codes after a 0 and after a 1 (`memory_over_noise`), and the project's
own row `memory` holds it below 0.2 sigma.

### Bank trims by switched charge, not by its current

A mismatch run of the trim bench at tt (`signoff sim signoff/orcite.toml trim --corner tt --samples 3`)
put the noiseless flip code within 0.3 codes of zero in every sample, while the balanced point of the
same samples predicted flip codes of -24 to +6 from offsets of -1.1 to 7.4 mV. One enabled unit of bank
B overcame a 4 mV offset, against the 0.18 mV that its current is worth at the balanced point. A
noiseless transient at tt without mismatch (a scratch deck around `orcite_analog_probe`, difference of
the core nodes 0.23 ns after release) confirmed it: code +1 gave -224 mV, while a bench current of 13 nA
into `out_a`, the unit's own current, gave -5 mV and 130 nA gave -50 mV. One unit acts like about 600 nA.

Cause: every cascode source and, through an enabled switch, the drain node of that bit's source are
reset to VSS during precharge. At release the cascode fills them from the core node. An enabled bit adds
its source's drain capacitance (up to about 10 fF for the 128 bit) to that charge, so the bank acts as a
switched capacitance whose charge per bit is tens of times the charge of its current over a decision.
The trim is monotonic but far too coarse, so after calibration the bits are biased by much more than
the balanced-point LSB predicts. The residual row, which uses that LSB as the specification defines it,
cannot show this. The project's own row `imbalance` takes the imbalance from the ones fraction of the
calibrated bits instead, and the trim bench prints `flip_gap_lsb`, the flip code less the one predicted
from the balanced point.

Fix, not yet built: a bank whose every node stays at its operating point through the cycle. One way is
a source per bit that always conducts, steered by two gate-switched cascodes at a fixed low bias, one to
the core node and one to VDD, so that the node under the cascodes never moves with the code or the last
bit. It adds about three devices per bit and a cascode bias, and changes the plan's bank, so it needs the
same review as the plan before it is built. The item stands in `signoff/pending`.

### Bank current follows the core current, not its transconductance

`orcite_bias` mirrors the current of a self-biased replica of the core inverter. That current moves
by about 25 times from ss_cold to ff_hot, while the pair's conductance at the balanced point moves
only 4.4 times, because the pair sits near weak inversion at ss_cold and in strong inversion at
ff_hot. The LSB in volts therefore moves by 7 times across the corners (first trim runs, `signoff sim
signoff/orcite.toml trim --samples 0` at each corner):

| Corner | sigma_n (mV) | LSB (mV) | LSB/sigma_n | tau (ns) |
|---|---|---|---|---|
| tt | 0.997 | 0.163 | 0.164 | 0.080 |
| ss_cold | 1.046 | 0.043 | 0.041 | 0.311 |
| ff_hot | 1.061 | 0.304 | 0.287 | 0.062 |

trim_lsb is missed at ff_hot and trim_range at ss_cold. The row stays in `signoff/pending` until a
bias whose unit current follows the pair's transconductance is built.

### Unstable equilibrium lost by the operating point

The balanced point is the latch's metastable equilibrium. With a nodeset at VDD/2 and a full trim code,
ngspice converged to a resolved state instead. The benches now force the difference of the two core
nodes with a floating source and sweep it, which leaves only the stable common mode free, and take the
equilibrium where the source carries no current. The `.noise` run starts from a nodeset at that point
and fails if the operating point moves more than 2 mV away from it.

### Operating points lost at ss_cold with mismatch

In the first sign-off run, 18 of the 20 ss_cold samples failed the first DC sweep of the balanced point:
gmin and source stepping failed, the transient fallback ended in 'timestep too small', and some samples
at tt left the balanced point in the `.noise` run and settled in a resolved state. The sources of
switched-off bits hang on leakage alone, which at -40 C leaves the Jacobian nearly singular, and a
nodeset alone does not hold an unstable equilibrium.

Fix: the balanced-point decks tie every node to ground through 1 TOhm (`.option rshunt`), each sweep
starts at zero difference and runs outward, and the `.noise` run holds the difference at the equilibrium
through a 1 H inductor, a short at DC and over 300 MOhm from 50 MHz up. The trim search deck, whose
supply is on from the start, carries the same ties. The repeated runs of the failed samples then all
passed. The balanced-point figures of runs that had passed did not change in their printed digits
(checked at tt, at ss_cold and at ss_cold sample 9).

### Slow top run from staircase noise

A staircase of 20 ps steps with 1 ps edges put two breakpoints on every step, and ngspice cut its
time step to a tenth of the shorter gap after each. One top run reached only 213 cycles in 14 minutes.
The noise is now a straight line between independent samples every 20 ps, whose spectrum below 2 GHz
is within 1% of the staircase's (the node pole is below 2 GHz), and it runs only for ten time constants
of the balanced point plus 1 ns after each release. A top run at tt then took 5.5 CPU-minutes.

### Stop condition on an unsaved node

The top deck saved only the probed nodes, so `stop when v(finished)` found no vector. ngspice printed
an error at each time step and ran to the end. The node is now saved.

### Compressed major carry

The step currents at the balanced point show the 128 bit about 2% weaker than the sum of the lower
bits, a step of -2.6 LSB at the 127 to 128 carry at ss_cold and -3.3 LSB at ff_hot (trim bench,
`smallest_step_lsb`). The steps near the calibrated code are what matter, and the residual row judges
them.

### Noise samples as breakpoints

With the noise as current sources that ramp between samples, every sample was a breakpoint. After
each one ngspice restarts at a tenth of the gap to the next and at most doubles its step, so a
cycle at ss_cold took about 1050 time points, 715 of them in the 4 ns after release. The top bench
now hands the noise to each core node as charge: a table source (XSPICE `filesource`) holds minus
the running charge over 1 aF, and the 1 aF couples it to the node. The charge at every time point
the solver takes is exact, so the samples are no longer breakpoints. Because the solver sees the
current held over half samples, the noise is raised by the share of the balanced point's variance
that ramps and hold pass (`noise_gain`, 0.79 at tt and 0.91 at ss_cold), which the first cut left
out.

### A long gear step freezes an open decision

Without the noise breakpoints, one top run at ss_cold (mismatch sample 1) held a decision at the
balanced point for 10 ns with a node difference of 5 mV. The solver had taken a 1.5 ns step, six
time constants of the pair: a gear step longer than about 1.5 time constants damps a growing mode,
and a difference of a few millivolts is below the truncation-error tolerance, so nothing rejected
the step. The bench now places breakpoints every two time constants from each falling clock edge to
ten time constants after the release, which caps every step through a decision at 0.8 time
constants. It prints the longest step taken before the node difference reaches a tenth of the
supply (`decision_step_tau`, 1.0 to 1.07 at the three corners) and fails the run above 1.5.

### trtol held at 1 by the logic

Any XSPICE device in a deck makes ngspice set trtol to 1 ("Reducing trtol to 1 for xspice 'A'
devices"), so the top deck has a truncation tolerance seven times tighter than the other decks.
Restoring 7 (`set xtrtol=7`) cuts the time points by 40% but changed a search bit at code 64 at
ss_cold, and 2 or 3 shortened resolve times by 7 to 13%. The top deck keeps 1 and uses reltol 1e-3
instead of the configuration's 1e-4. At 2e-3 bits change and some runs stop with "timestep too
small". Against a run at 1e-4 with a breakpoint at every noise sample and the same noise (ss_cold
and tt, nominal), the calibration took the same cycles, the code matched at tt and differed by one
LSB at ss_cold (four dither decisions were near ties), the ones fraction differed by at most 0.01,
mean resolve times by 2% and the slowest of the 100 bits by 4%.

### Calibration that tracks a settling bias

In the first mismatch samples of the top bench at ss_cold (`signoff sim signoff/orcite.toml top
--corner ss_cold --samples 2`), calibration held codes of -71 and -201 that left the pair 5.5 and
14.3 sigma_n from balance, with ones fractions of 0.01 and 0. The code was still walking through the
whole averaging window, because vbias and vcasc settle within 1% only 2.7 to 2.8 us after power-up
at ss_cold (1.8 us at ff_hot, 2.4 us at tt), long after the release at 500 ns. The nominal samples
hide it, since their offset is zero. The bias must settle before the release (the plan's budget),
and its rework is in progress.

### Calibration far from the flip at tt

At tt without mismatch the calibration held code 6, while the flip lies at code 0, so the residual
is 0.34 sigma_n and the ones fraction 0.38. The nominal LSB is only 0.082 sigma_n at tt with the
present bias, so the noisy search ended at code 13, and the dither needs about 80 cycles to walk
back to the flip. The averaging window opens at the first change of direction and so takes in the
walk. The LSB must be brought to its planned 0.165 to 0.185 sigma_n.

## Benchmark figures

The figures below come from the sign-off run described in the README (schematic netlists, 8 runs side
by side on 8 cores, so each run is slower than alone).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sigma_n at the balanced point (mV, estimate) | 0.997 | 1.046 | 1.061 |
| sigma_os / sigma_n, sigma of the offset over 20 samples | 7.35 | 6.61 | 7.33 |
| LSB / sigma_n, nominal | 0.139 | 0.180 | 0.172 |
| tau from the trim search (ns), nominal to worst sample | 0.06 to 0.087 | 0.13 to 0.227 | 0.045 to 0.107 |
| tau of the balanced-point pole (ns), nominal | 0.103 | 0.213 | 0.081 |
| CPU time of one top run (s) | 351 to 423 | 452 to 537 | 339 to 402 |
| CPU time of one trim run (s) | 75 to 152 | 78 to 143 | 78 to 146 |

One top run at ss_cold took 452 to 537 CPU-seconds, against a budget of about 3.8 CPU-minutes for each of
the 63 top runs in a 30-minute CI on 8 cores. It exceeds that budget by about a factor of two. The
noise window and the linear noise ramps were the measures taken; the rest of the time is the
transistor count of the first cut (about 130 devices with the bias). The whole sign-off run took
51 minutes, of which 19 runs stopped early at their failed operating point; with those runs complete,
a sign-off run takes about 75 minutes, which CI allows (120 minutes) but which is above its
30-minute aim.

### Top run time

The top bench now stops 100 bits after cal_done, starts the clock two cycles before the release,
drops the closing sweep, takes the noise as charge, caps its steps with the breakpoint grid, uses
reltol 1e-3, KLU and a largest step of 5 ns, and finds the residual in a separate noiseless run
(`signoff sim signoff/orcite.toml top --corner CORNER --samples 0`, two runs side by side on the
shared machine, schematic netlists):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Time points per cycle after release, previous bench | | 1052 | |
| Time points per cycle after release | 120 | 109 | 127 |
| CPU time of one top run (s) | 127 to 169 | 121 to 156 | 119 to 153 |

The same run varied by 30% from one try to the next with the load of the machine. The balanced
point takes about 16 s of each run and the residual 5 to 20 s.
