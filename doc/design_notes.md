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

### Cascode bias pulled down by the code changes

The first vcasc of the static bank was the replica cascode itself, a diode fed 100 nA. Every bit that
turns on charges its cascode gate from vcasc, and a trim search that changed many bits each cycle drew
more than that on average. vcasc fell from 0.66 V to 0.34 V within a few cycles (a transient of
`orcite_analog` at tt with the trim search's code pattern), and the bits then depended on the codes
before them.

Fix: vcasc comes from a PMOS follower that sinks ten times its replica's current, with a 2 pF gate
capacitor. The replica sits on a supply fraction from two unbent rhigh resistors; the kit adds a
fixed resistance for each bend, so a bent pair did not divide as its lengths said.

### Bias kicked by the sources' channel charge

A core node that resolves low pulls the enabled bits' source drains to VSS through their cascodes.
With 0.15 x 16 um units each source gave up about 90 fC of channel charge per 128 units to vbias
(scratch transient of one bit 7 source at tt), and vbias swung by 10 to 20 mV every cycle. The bank
current at the next release depended on the last decisions by tens of percent.

Fix: the channel charge grows with the square of the gate length, so the unit became 0.4 x 8 um
(the same 3.2 um2 for matching), and four 40 x 40 um MIM capacitors hold vbias (14.6 pF in all with
the bank's gates). The kick at full code is then about 2 mV, and the charge that the bias delivers
while a kick lasts leaves no measurable trace in the next decision.

### Decisions that depended on tests two cycles back

The first trim search changed the code every cycle and set the prior bit with a code of +255 or
-255. Its flip currents moved by about one unit when another test was placed between two tests,
because each large code change moved the bias, which takes hundreds of nanoseconds to settle.

Fix: the searches group their decisions by code, start each group's transient from the operating
point at that code, and set the prior bit with a preset current drawn from the node that must lose.

### Test current window shorter than the decision

A windowed test current that stopped with the noise window (10 tau + 1 ns) ended while decisions near
the flip were still open, and the bank alone then settled them, so the bit did not change
monotonically with the current. The test current now flows until 1.5 ns before the next precharge.

### Forcing source carries half of a node current

The balanced point forces the difference of the core nodes with a floating source. A current drawn
from one node moves that source's current by about half of it, so the bank's step currents read at
the source gave half the unit current. The balanced-point deck now draws a 100 nA test current from
each node in turn and uses the measured share to convert step currents and test currents alike.

### Bit weights in the decision

The decision weight of each bit was measured as the flip test current at codes 1, 2, 4 to 128 (scratch
runs of the trim bench's flip-current search at tt without mismatch). Three effects showed:

- Minimum gate drivers left bit 7 worth 148 units and bit 6 worth 68 in the decision. The falling
  core node pulls every enabled cascode gate down through its overlap, and a minimum driver restores
  a wide gate slowly. The drivers now grow with the cascode fingers at the core node.
- Cascodes of different gate lengths put the low bits' source drains up to 0.2 V higher (the kit's
  long devices have the lower threshold) and the 4 um sources' DIBL then gave those bits up to 11%
  more current per unit. Every cascode is now made of one finger type at one length.
- At release the falling core node lowers each cascode's threshold by DIBL, and its source follows,
  which takes a fixed charge from every cascode finger. With 0.13 um fingers this made bit 0 worth
  0.4 of a unit. With 0.5 um fingers the low bits stay within 15% of a unit, but bit 7 ends about
  6 LSB weaker than bits 0 to 6 together (`carry_step_lsb`, trim bench at tt). The flip code of a
  sample reaches the major carry only for offsets near three sigma, so the step is recorded here and
  the residual row judges its effect.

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
