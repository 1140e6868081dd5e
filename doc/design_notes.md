# Orcite design notes

These notes keep each design failure met while building Orcite, with its cause and its fix, and the
benchmark figures that size the verification runs. Every figure names the run that made it. A
figure comes from the schematic netlists unless its section names the drawn or extracted core, and
every noise figure is an estimate from `.noise` at the balanced point.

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

That was not enough at the hot corners: see "vbias that remembered the last bit through the
disabled sources" below.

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

### Resistor stacks that cannot follow the pair at ff_hot

The static bank needs a unit current of 6.1 nA at ss_cold and 37.7 nA at ff_hot for a nominal LSB of
0.175 sigma_n, and 22 to 23 nA at tt and at both supply crossings. Currents of the form
(VDD - Vsg - Vgs) / R, alone or in pairs, and with the diodes sized anywhere from 0.15 x 1 to 4 x 4 um,
never came closer than about 4.5% to that target: once tt, ss at 1.32 V and ff at 1.0 V sat on it, ff_hot
was 9% above them (scratch DC of several hundred such branches at the five PVT points, fitted two at a
time). A diode stack rises faster with the supply when hot than the pair's conductance does.

Fix: one branch takes its current from a long triode NMOS with its gate at VDD, whose conductance
falls with the mobility when hot. Mixed with a poly-resistor branch it follows the target within 2.8%
at all seven PVT points, and the resistor branch then carries only a fifth of the current.

### Triode branch that leaned on gate current

The first triode branch used 0.15 x 320 um fingers and fitted within 1.3%. At ff_hot its NMOS diode
carried 3.8 times the current of its PMOS diode (scratch operating point of `orcite_bias`): the
triode's gate current, which the kit models, set the shape at the hot corners. The fit would have
rested on an oxide-tunnelling model.

Fix: the triode device is 40 um long, where the two diode currents agree within 4% at ff_hot and the
fit stays within 2.8%.

### Branch mirrors that settle in microseconds

With 0.15 x 32 um diode fingers at a few hundred nA, each branch's mirror gate node had a time constant
near 1 us, so vbias could not settle before release whatever the reference did.

Fix: the branch diodes are 8 um and 4 um long, and while `rst_n` is low a helper copy of each branch at
eight times its current, with the same finger geometry and its own lower half, shares the mirror gate.
The helper's lower half sits behind a switch, because left on the node it kept pulling top_a down
after release (top_a fell from 0.44 V to 0.07 V in a scratch transient at tt).

### Reset follower that overshot vbias

A plain source follower from the reference's drain charged vbias to 0.46 to 0.62 V before the
reference's cascode had a gate voltage, and the sink then needed microseconds to bring it down.

Fix: every boost path is a copy of a normal one at the same density. The follower XBG is seventeen
fingers of the level shift XMF on the same gate and source, and its sink XBT is 126 reference units
beside the seven of XMS, so XMF keeps its own current and the reference its density. vbias in reset
then lies within 0.7% of its final value at every corner (scratch operating points of `orcite_bias`
with `rst_n` low and high).

### Boost devices that leaked at ff_hot

After release the vcasc boost devices still held their gates at a rail, and at ff_hot their
subthreshold current pulled vcasc from 0.419 V to 0.359 V. Each of them now has a series switch at its
rail side.

### vbias that remembered the last bit through the disabled sources

With four 40 x 40 um MIM capacitors on vbias, the memory across the major carry was 0.43 sigma_n at
ff_hot and 0.12 at tt (trim bench, `signoff sim signoff/orcite.toml trim --corner ff_hot --samples 0`),
against the project's memory row of 0.2. The first cut's bias, scaled to the same unit current, gave
0.40 in the same run, so the reference was not the cause. An enabled source whose core node resolves
low gives its channel charge to vbias and takes it back in the next precharge, but part of it first
flows into the disabled sources' gate-to-drain capacitance through their channel resistance, which
takes about 10 ns at ff_hot. The return is then incomplete at the next release, and vbias differs
after a 0 and after a 1. The remainder falls with the square of the fast capacitance on vbias.

Fix: eight 70 x 70 um MIM capacitors (about 53 pF at bcs, placed over the bank and the bias in the
layout) hold vbias. The memory across the carry is then 0.080 sigma_n at ff_hot, 0.002 at tt and
0.006 at ss_cold (same bench, nominal). A falling core node also pulls the enabled cascode gates and
vcasc down, and the follower's pull-up restores them slowly; the 1.3 pF gate capacitor on vcasc keeps
that part below 0.02 sigma_n (at half the size the memory at tt rose to 0.12 in a scratch run).

### Bias that settled microseconds after the release

With the helpers and followers of the second revision's bias, vbias reached 1% of its final value
only 11 us after power-up at ss_cold, and vcasc after 1.1 to 2.3 us at every corner (scratch transient
of `orcite_analog` from a 100 ns supply ramp, release at 500 ns). The first mismatch samples of the
top bench at ss_cold then calibrated to codes that left the pair 5.5 and 14.3 sigma_n from balance,
and 15 of the 20 ss_cold samples of the sign-off run stopped in the residual search. The large
capacitor that the memory needs made it worse: 53 pF must be charged to within 2 mV.

Fix: while `rst_n` is low, a replica of the reference (a copy of its branches at their own density,
with its loop closed on a small node) settles with the branches, and a follower 24
times the replica's own drives vbias to the replica's level with about 110 uA at ss_cold. The branch
mirrors run with copies at eight times their current, the cascode chain with a copy at six times,
and vcasc is coupled to the supply ramp so that it starts above its level and the followers, which
sink far harder than they source, pull it down. The reset switches open on three staggered phases
(`rst`, `run`, `rst_late`) so that no path shorts a bias node while `rst_n` rises, and two charge
dummies return the charge that the falling switch gates take from the branch nodes. From the same
scratch transient at full code, vbias and vcasc are within 1% of their final values at the 500 ns
release at every PVT point:

| Point | vbias at release | vbias within 1% from (ns) | vcasc at release | vcasc within 1% from (ns) |
|---|---|---|---|---|
| tt | -0.36% | 332 | -0.69% | 371 |
| ss_cold | +0.01% | 396 | +0.05% | 464 |
| ff_hot | -0.82% | 293 | -0.50% | 317 |
| ss, -40 C, 1.32 V | -0.16% | 368 | -0.67% | 379 |
| ff, 105 C, 1.0 V | -0.88% | 385 | -0.21% | 387 |

The release itself moves both nodes by up to about 1.5% for 30 to 190 ns (the top bench's
`vbias_settle_ns` and `vcasc_settle_ns` give the last sample outside 1% of the value after
calibration: 318 to 545 ns and 585 to 629 ns in the nominal runs at the three corners). Those are
the first six cycles after the release, while the search still takes steps of 4 LSB or more; the
held code averages only cycles after the step has reached 1, and a 1.5% change of the unit current
moves a flip code of 30 codes by half an LSB. The reset circuit draws about 10 uA at ss_cold and 20 uA at ff_hot while
`rst_n` is low and nothing after release.

### False DC solutions with vbias far below its level

In the trim and top runs of mismatch sample 1 at ss_cold (`signoff run signoff/orcite.toml`), one
point of a forced DC sweep at full code, and in a rerun of the trim bench the operating point of
the noise deck, had vbias at 44 mV instead of 267 mV (the sample's balance deck rerun with vbias
saved). A transient from that point moves vbias up at 4 mV/us, the reference current into the hold
capacitor, so it is no solution of the circuit. The benches then wrote vbias with every forced
sweep, dropped sweep points away from the sweep's median, and failed a run whose step operating
points or search groups started with vbias away from that level. That check showed the point to be
common at ss_cold: in the CI run on a clean clone, 10 of the 17 step operating points of ss_cold
sample 1 and 2 of ss_cold sample 16 had it, and the runs stopped. A `.nodeset` of vbias and vcasc
from an operating point with `rst_n` low (scratch change, not kept) did not help.

Cause, found by rerunning one step operating point of ss_cold sample 1 alone (scratch deck cut from
the run's `balance.sp`): the direct Newton iteration, the dynamic and true gmin stepping and the
source stepping all failed, and ngspice then took as the operating point the state at the end of
its fallback transient ("Transient op started", 10 us by default), with the 53 pF on vbias still
charging at 44 mV. The log said so in a note, which the benches did not read. The point is not a
second state of `orcite_bias`; its loop has one.

Fix: every deck sets `.option itl1=1000` (the Newton iteration limit for an operating point, 100 by
default); with it all 17 step operating points of that sample converged through gmin stepping at
267.09 mV. A log that shows the fallback now fails its run like an ngspice error, and the sweep
points and operating points are still checked against the level of the code-0 sweep, but no longer
dropped. A search group whose operating point fell back in the same sample (its clock low at 0 s,
so the core was a bistable latch at DC) now starts with the clock high, where the precharged core
has one DC solution.

### Retries after a step too small void the run

The trim and top benches retried a transient once with a finer step or tolerance when ngspice
stopped with "timestep too small" (three times in the 126 runs of the sign-off run: the top run of
tt sample 3 at 0.98 us, of ss_cold sample 10 at 2.1 us, and a residual search of ss_cold sample
13 at a clock edge). The retries passed, but signoff voids a run whose output carries an ngspice
error, so those rows had runs with no value. The retries are gone; the benches now load clk,
rst_n and the trim inputs with 20 fF, the load of a short wire, because the stops came at nodes
driven through 1 or 2 kOhm with only a few fF of gate. Whether that load removes the stops is
shown only by the runs after it (the CI run in the benchmark figures).

### Steps too small at clock edges and in noiseless decisions

The 20 fF loads did not remove the stops: the CI run on a clean clone lost the top run of ss_cold
sample 15 at 2.62 us, and a later trim run at ss_cold (`signoff sim signoff/orcite.toml trim
--corner ss_cold --samples 19`) the search of sample 16 at 31.4 ns. Two causes, each rerun alone
from the run's own deck:

- Clock edges. The top run of sample 15 had stopped one rounding step short of 2.62 us, the rising
  edge of cycle 108. ngspice's PULSE source reaches that edge both as the start plus 108 periods and
  as the end of cycle 107, and the two sums differ by one rounding step, so the solver was left with
  a step of 1e-21 s to the next breakpoint. The three earlier stops of the sign-off run (top runs of
  tt sample 3 at 0.98 us and ss_cold sample 10 at 2.1 us, a search at a clock edge) sat on rising
  edges as well. The benches now list every clock edge in a PWL source; the same deck with that
  clock ran to its end (scratch rerun of the sample 15 deck, 2.62 us passed).
- Noiseless decisions. The search of sample 16 stopped in the middle of a decision, after gear steps
  of about one time constant of the pair while the difference of the core nodes was still below
  0.2 V. The trim bench's searches now carry the top bench's step grid (breakpoints every two time
  constants of the balanced point from each falling clock edge to ten time constants after the
  release); the sample's trim run then finished (`benches/trim.py` rerun alone with the sample's
  header, trim_cpu_s 250).

### Calibration against a drifting vbias

The sign-off run with the replica precharge (`signoff run signoff/orcite.toml`, schematic, 20
mismatch samples at each corner) missed the residual row: the worst sample left 3.2 sigma_n at
ss_cold, 0.70 at tt and 0.38 at ff_hot, against 0.4. The nominal runs held the flip code (0.009 to
0.32 sigma_n). In the failing samples the ones fraction of the held bits was 0.65 to 0.87 where the
residual was largest, so the calibrated code is really off, and vbias in the top run's waveform was
still moving through the whole averaging window: 273.0 mV at 0.8 us and 270.3 mV at 4.8 us in
ss_cold sample 5. The residual search starts from the operating point at the held code, so it sees
the bias that the chip reaches later.

Cause: while `rst_n` is low, vbias follows the replica reference through a follower that is 24
times its own, and the two followers (0.13 um fingers) and the replica's own devices do not match
the main reference. A DC operating point of `orcite_bias` alone with `rst_n` low and high (scratch,
six mismatch seeds at ss_cold) put vbias in reset -9.1 to +6.6 mV from its level in operation.
After release only the reference's own 47 units hold vbias against 53 pF, a time constant of about
3 us at tt, 9 us at ss_cold and 1 us at ff_hot (scratch transient of `orcite_bias` alone, nominal).
At ss_cold a millivolt of vbias is about 4% of the unit current, so a flip code of 40 moves by 1.6
codes while the window averages.

Attempts, each with its run:

1. The second revision's first bias with density-matched reset boosts (helpers at eight times the
   branch currents, a follower and a sink beside the reference's own devices). vbias reached 1% of
   its level only 11 us after power-up at ss_cold; in the sign-off run before this one, 15 of the
   20 top runs at ss_cold stopped in the residual search, and the first two samples calibrated 5.5
   and 14.3 sigma_n away from balance.
2. The replica precharge of the present `orcite_bias`, with 53 pF on vbias for the memory row:
   vbias and vcasc within 1% at the release in the nominal runs at every PVT point, but the
   residual above in mismatch.
3. A reset loop closed around the main reference itself (scratch netlists, not committed): the
   level shift XMF opened and seven units under a cascode put in its place at the reference drain
   while `rst_n` is low, and the strong follower driven from that drain. The DC offset between
   reset and operation fell to -0.3 to +0.5 mV at ss_cold, tt and ff_hot (three seeds each). But the
   53 pF now lies inside the loop: from the supply ramp the loop overshot and then slewed back at
   the reference's 0.3 uA, so vbias was still 39 mV low at 400 ns and 5 mV high at the 500 ns
   release at ss_cold; a smaller compensation capacitor made it oscillate at tt and ff_hot; and at
   release the reference drain had to climb 0.24 V back to its operating level, during which vbias
   fell by 1.3 mV at tt.

4. A faster reference and a better-matched precharge (scratch netlists, not committed; `orcite_bias`
   alone from a 100 ns supply ramp with `rst_n` released at 500 ns, ss_cold mismatch sample 16, the
   sample of the worst residual, and DC operating points with `rst_n` low and high for samples 5,
   12 and 16). The committed bias sits 6.0 mV below its level at the release there and creeps up
   with a time constant near 10 us (-5.8 mV at 1.5 us, -4.9 mV at 3 us). Ten times the reference's
   mirrors and units at the same density (XMA, XMB, XMC, XMD, XMF, XMS) left the level unchanged
   (266.38 mV) and cut the time constant after the release to about 1 us (-5.2 mV at the release,
   -2.0 mV at 1.5 us, -0.35 mV at 3 us). Followers of 0.5 um fingers and a replica four times its size
   brought the reset-to-operation offset of the three samples from +0.6, +8.1 and -5.9 mV to +1.3,
   +1.9 and +0.4 mV, and vbias of sample 16 stayed within 0.8 mV of its level from the release on.
   But the larger replica loop rang in reset (about 13 mV, period 20 to 40 ns, at ss_cold); four
   times its compensation capacitor stopped the ringing at ss_cold but slowed the descent to the
   level past the release (+4.9 mV at 500 ns), twice the followers' sinks restored the speed but
   rang again, by up to 10 mV at ss_cold and 25 mV at tt, and at ff_hot left vbias 6 mV above its
   level in reset. So the
   reset loop needs its compensation designed again for a replica of that size at every corner,
   which this attempt did not reach.

5. A reference ten times faster, run through the whole sign-off (scratch netlist, not kept): the
   reference at ten times its first size (as in attempt 4), the replica unchanged, followers of
   0.26 um fingers at twice the width and sinks at twice their current. Scratch transients of `orcite_bias` alone (mismatch sample 16) put vbias 1.7 mV below
   its level at the release at ss_cold and 1.9 mV at tt, with no ringing at ss_cold, tt or ff_hot;
   the release itself moves vbias by about -0.9 mV, and the reference then closes the gap with a
   time constant of about 1 us at ss_cold and 0.3 us at tt. The sign-off run of this bias
   (`signoff run signoff/orcite.toml -j 8`, schematic) gave a residual of at most 0.39 sigma_n at tt
   and 0.29 at ff_hot, both met, and at ss_cold 0.91 at worst (sample 5, 1.85 before), with six
   samples above 0.4. Samples where the drift dominated fell far (sample 16 from 0.48 to 0.04,
   sample 8 from 0.83 to 0.02, sample 19 from 1.01 to 0.21), but the largest remaining misses do
   not grow with the held code: 0.76 sigma_n at code 14 (sample 14, 0.79 before) and 0.64 at code
   5 (sample 6), where a 3% error of the unit current moves the flip by a fifth of an LSB. Their
   ones fractions (0.74 and 0.70) confirm that the calibrated code is off by about four LSB. So a
   second cause acts at ss_cold, one that the noiseless search at the held code does not share with
   the calibration; the code changes of the dither, which move the bank's nodes in every cycle of
   the calibration and in none of the search, are the suspect, not yet tested. The bias draws
   about 10 uA more at tt (power 21 uW at tt in the same run, 9.2 before). Memory across the carry
   at ss_cold sample 12 stayed at 0.209, and the nominal memory fell (ss_cold 0.16 to 0.008).
   It was not kept: in that run the forced DC sweep of the balanced point at ss_cold sample 1
   still fell back to ngspice's transient operating point with the Newton limits of the benches
   (and also with 500 iterations for each sweep point and with the sweep cut to 0.2 V; a 1 ms
   fallback transient in 1 us steps stopped with a step too small; scratch reruns of that deck), so a sample of every row at ss_cold gave no
   value; there was no time left in this work to find why the larger reference makes that DC
   solution harder. The figures of the README come from the replica bias of attempt 2.

Analysis: the memory row needs the large hold capacitor with the present bank, and the reference's
own conductance then makes vbias slow, so the precharge must match the reference to a few tens of
microvolts at ss_cold, which no separate copy does. The residual row stays open in
`signoff/pending` with its best figures. Attempt 5 took the part of attempt 4 that kept the reset loop stable; it needs DC solutions that
converge at ss_cold sample 1 before it can be kept. A replica of four times its
size with the reset loop's compensation designed again would take the offset at the release from
about 2 mV to below 1 mV. Other ways for the drift are a reset loop around the main reference that approaches its level from
one side, with a longer minimum reset time, or a bank whose memory does not need the hold capacitor.

### Memory across the carry at ss_cold sample 12

The memory row is missed in one run of 60: at ss_cold sample 12 the flip after a 1 and after a 0
differ by 0.211 sigma_n at code 128 (clean-clone CI run with the replica bias) and 0.209 with the
ten times faster reference (scratch sign-off run of attempt 5 in Calibration against a drifting
vbias), against 0.2; at code 127 0.17 and
0.11. Every other run gave 0.194 or less (ss_cold sample 7 in the CI run), and the nominal ss_cold run
fell from 0.16 to 0.008 with the faster reference. The bank's own recovery term at that sample is 0.003 sigma_n, and the figure
did not move when vbias became ten times stiffer, so the memory is not carried by vbias or by the
recovery of the enabled sources. Where it is carried is not found yet; the row stays in
`signoff/pending` with its figure.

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
hide it, since their offset is zero. Fix: the bias settles before the release ("Bias that settled
microseconds after the release" above).

### Calibration far from the flip at tt

At tt without mismatch the calibration held code 6, while the flip lies at code 0, so the residual
is 0.34 sigma_n and the ones fraction 0.38. The nominal LSB is only 0.082 sigma_n at tt with the
present bias, so the noisy search ended at code 13, and the dither needs about 80 cycles to walk
back to the flip. The averaging window opens at the first change of direction and so takes in the
walk. Fix: the static bank and its bias bring the nominal LSB to 0.168 to 0.180 sigma_n at the three
corners, and the nominal top run at tt then holds code 0 ("Trim bias figures" and the README's table).

### Repeat time of a PWL source

The first phase sources of the core bench repeated their waveform from half a period with `r=`,
and ngspice stopped the balanced-point deck with "repeat start time value 1e-08 for pwl voltage
source does not match any time point given". The repeat time must be one of the source's own points,
so each phase source now holds a point at half a period.

### Bias level that counted the core's load twice

The core bench first drove vbias and vcasc from the levels that `orcite_bias` holds with the core on
them, behind the bias's own output resistance. The core's load then flowed through that resistance
a second time: at ff_hot vbias sat 64 uV and vcasc 0.16 mV below the bias's levels (scratch rerun of
the run's level deck with the bench sources). Both levels now come from the open-circuit level, the
loaded level plus the load current (read through a zero-volt source between `orcite_bias` and the
core) times the output resistance, and the balanced point of the bench holds vbias at the bias's
own level (`vbias_at_balance_mv`).

### Phase edges late behind the bench source

Each phase source of the core bench drives its pin through 1 kOhm, and with the pin's gate and wire
load the edges at the pin came 3 to 6 ps later than the edges of `orcite_clkbuf` (ff_hot: pre_n
+3.1 ps, foot +6.4 ps, so the non-overlap gap grew from 67 to 70 ps). The bench now runs one cycle
with its own sources, measures the lag of each edge's 50% crossing at the pin and moves that edge
back by it, so the 50% crossings at the pins equal those of `orcite_clkbuf` (within 0.1 ps in a
rerun at ff_hot, with the 10% and 90% crossings within 3.1 ps). `source_lag_ps` gives the largest lag
that was removed.

### Left and right jogs that crossed below the band
In the first drawn core every group's drain jog ran on Metal2 from its column to its trunk. Above the
band bank A's jogs come from the left and bank B's from the right, each to its own half of the spine.
Below the band the banks swap sides, so a jog from the left column to a bank B trunk ran over a jog
from the right column to a bank A trunk in the same row, and LVS found every source node of bank A
shorted to bank B's. Below the band the right column's jogs now run on Metal4.

### A vbias riser of no length
LVS found the gate sheet of the lower left quadrant on a net of its own. The loop that joined the
upper and lower vbias lines kept only the last line's height, so the Metal5 riser between them had no
length. The riser now spans both recorded heights.

### Dummy units that LVS kept
The units at the columns' ends have drain and source at VSS, but their gates are on the shared vbias
sheet, so LVS kept them as a device that the schematic lacked. They are real devices with a real gate
load, so the schematic now holds them (XMDU) rather than the sheet being cut around them.

### Recovery probe on a node that the extracted core does not have
The trim bench's recovery deck drove and read x1.xcore.xta.s0, a node of the schematic's hierarchy.
The extracted core is flat and names it xta_s0, so ngspice made a new floating node and the bench
stopped with no pole in the noise band. The bench now takes the node's path from the netlist in use
and fails when neither name is there.

### Five hundred unit devices in the simulation
Magic extracts every 0.4 x 8 um unit as a device of its own, 776 in all. A top run at tt with the
schematic's sources split the same way took 626 CPU-seconds against 184 (scratch runs side by side),
which would take the sign-off far past its time limit. The simulated netlist merges devices with the
same model, length and terminals into one device of their summed width and fingers, as the kit's
netgen set-up does, and keeps every extracted capacitor (layout/merge_units.py, 106 devices). The
schematic also draws one mismatch sample for each bit's device, so the merge keeps the two views
alike. Its limit is that a bit's units no longer draw their mismatch one by one.

### Source nodes coupled through neighbouring jogs
The first extraction gave bit 1's source node 11.8 fF, 5.4 fF of it to bit 2's node, and the trim
bench at tt found bit 0 and bit 1 recovering with time constants of 7.6 ns against 0.56 ns in the
schematic (recovery_memory_over_noise 0.32). The cause was the jogs of neighbouring groups in
neighbouring rows, which run side by side across the spine. A dummy row now follows bit 0 and bit 1,
every jog leaves from the middle row of its group, and each trunk spans only its jogs and its
cascode's tap instead of the whole band. Bit 1's source node fell to 6.8 fF, and the time constants
to 4.3 ns (bit 0) and 5.1 ns (bit 1), with recovery_memory_over_noise 0.17 at tt.

### Core node capacitance far above its budget
The plan keeps the capacitance that the bank, latch, precharge and wiring add to out_a below the
pair's gate capacitance, because every femtofarad lowers sigma_n and so raises LSB/sigma_n and
sigma_os/sigma_n together. The drawn core missed it by far:

| Attempt | out_a extracted | nominal LSB/sigma_n at tt |
|---|---|---|
| schematic, 1 fF estimated | 1 fF | 0.179 |
| 1. cascodes at the left edge, drain rails across to the channel | 16.2 fF | not run |
| 2. cascodes ending at the channel | 10.7 fF | 0.254 |
| 3. trunks only as long as their taps, wider channel, dummy rows between the low bits | 9.9 fF | 0.249 |

| 4. pair block in two mirrored halves with crossed bridges (see below) | 13.8 fF, 4.1 fF of it to out_b | 0.284 |

Figures from Magic's extraction (signoff extract) and the trim bench at tt through signoff sim,
nominal process, no mismatch. The pair's own gate capacitance on out_a is 4.2 fF at tt and 3.4 fF
at ss_cold (trim bench, pair_gate_ff), so the extracted wiring alone is 3.3 to 4 times its budget. The remaining wiring is mostly inherent to the bank as drawn: 31
cascode fingers of 0.5 um length per node need about 29 um of drain rail, the riser to the pair
crosses the eight cascode rows, and the pair's own cross-coupled wiring gives 1.6 fF between out_a
and out_b. Meeting the budget needs a bank with a smaller footprint at the node or a larger pair,
which changes the bias and every transistor row, and is not done yet.

### A layout offset of tens of codes
In attempts 1 to 3 the pair block carried out_a on Metal2 and out_b on Metal4, and its A devices
sat outside its B devices, so out_a had 9.9 fF of wiring and out_b 10.6 fF. The whole run of
attempt 3 (a clone of the tree at that commit, signoff run) found the nominal calibrated code at -43
at tt and -129 at ss_cold, where mismatch alone gives zero. A capacitance difference of 6% between the
nodes is an offset that the bank must trim, and it used up to half of its range. The pair block is
now two halves, each the mirror image of the other with out_a and out_b exchanged: the upper NMOS
row holds A on the left and B on the right, the lower row B on the left and A on the right, and the
PMOS rows the same, so the rows read A B over B A about the centre. The halves join through four
bridges in which each node crosses once on Metal3 and once on Metal4. The footer is two mirrored
1 um halves. out_a and out_b now carry 13.8 and 13.6 fF, but 4.1 fF of that lies between them,
against 1.6 fF before, so LSB/sigma_n rose from 0.249 to 0.284 at tt.

The mirrored pair block did not remove the offset. With a DC offset of zero the nominal flip code
stayed at +48 (tt) and +84 (ss_cold), and with the compact banks below at +50 and +89 (trim bench,
nominal process, attempt 4), because both nodes became smaller. Magic's extraction of either layout
gives pre_n 0.49 fF to out_a and 0.19 fF to out_b, the only large unequal coupling to a clocked
line (VDD, foot and vbias couple to both nodes within 0.02 fF). pre_n rises at the end of the
precharge, so it lifts out_a more than out_b, and out_a then needs more of bank A to resolve low,
as the positive flip codes show. The pre_n line on Metal4 runs across the pair block 0.38 um from the
Metal4 bridge of out_a and 1.58 um from that of out_b (measured on the GDS). Drawing the clock lines mirror-exact to both nodes is
not done yet.

### Source nodes too slow to recover at ss_cold
Each bit's source node recovers through its cascode with a time constant of its capacitance times
n kT/q over the bit's current. At ss_cold the unit current is a quarter of that at tt, so a node that
is twice the schematic's capacitance leaves bit 7 2.7 units away from its level after the 10 ns
precharge, where the schematic left 0.06. In the first drawn core each unit had its own drain and
the common-centroid spread of both banks over four quadrants added a trunk and jogs to every bit:
the trim bench at ss_cold gave recovery_memory_over_noise 2.85 and tau_bit0_ns 14, against 0.23 and
4.8 at tt, and the memory row reached 4.57 sigma_n. The dummy rows between the low bits' jogs (Source
nodes coupled through neighbouring jogs) were the first attempt on it. The banks were then redrawn
compact, each one column of two-finger rows with shared drains about its own centre line, and four
more variants of that column were measured:

| Attempt | Change | Source nodes s0 to s7, extracted (fF) | out_a, between out_a and out_b (fF) | ss_cold: tau_bit0_ns, recovery, memory | tt: recovery, memory |
|---|---|---|---|---|---|
| four quadrants with dummy rows | first drawn core | 3.4 to 25 | 13.8, 4.1 | 14, 2.85, 4.57 (sample 12) | 0.23, 0.18 |
| 1 | one compact column a bank, bits 4 to 7 in halves above and below the centre rows, bits 0 to 3 on the inner fingers of the centre rows, bank B the mirror of bank A | 0.29 to 13.3 | 14.3, 4.1 | 3.03, 0.227, 0.556 | 1.3e-4, 0.021 |
| 2 | cascodes of bits 4 and 5 next to the column, trunks further apart | 0.26 to 12.9 | 14.3, 4.1 | 2.94, 0.189, 0.489 | 7.2e-5, 0.022 |
| 3 | core node risers over the cascodes' first drains, every cascode starting at the column | 0.27 to 12.9 | 13.6, 3.4 | 2.96, 0.183, 0.653 | 7.1e-5, 0.025 |
| 4 (kept) | VDD and vcasc risers outside the columns' ties, no supply line over the pair's node lines | 0.27 to 12.9 | 13.2, 3.4 | 2.96, 0.181, 0.500 | 7.0e-5, 0.033 |
| 5 (dropped) | cascode gate contacts moved away from the riser | 0.32 to 12.9 | 12.8 | 3.13, 0.187, 0.511 | 8.8e-5, 0.027 |

The capacitances are sums of the capacitors on each node of bank A in Magic's extraction, and bank B's
nodes equal them. The figures come from the trim bench on the extracted core at nominal process
(`signoff sim signoff/orcite.toml trim --corner ss_cold --samples 0`, and `--corner tt`), except the
first row, which comes from the whole run of the first drawn core, with its memory the worst over the
nominal run and the 20 samples; memory is memory_over_noise in sigma_n.
Attempt 5 slowed the low bits more than it saved on out_a. A top run at ss_cold, nominal process,
gave a residual of 14.5 sigma_n on the first drawn core and 4.05, 3.30 and 2.90 sigma_n on attempts
2, 3 and 4 (`signoff sim signoff/orcite.toml top --corner ss_cold --samples 0`).

The compact column cut the low bits' nodes by ten to twenty times and the high bits' by about half,
so the recovery memory at tt is negligible. At ss_cold it is still 0.18 sigma_n against the budget
of 0.05, because what is left on bits 4 to 7 is the devices' own capacitance, about 0.2 fF a unit
(units, cascode and shared drain strap), which at 5.9 nA a unit alone gives a time constant of about
1 ns and leaves 0.14 to 0.19 units per bit at the release. No layout of the present unit and current
can remove that. The memory row at ss_cold (0.50 sigma_n) is larger still than the recovery sum,
so part of it comes through vbias and vcasc, whose settling after the release also limits the
residual (vcasc within 1% only 2.5 us after the release in the top run of attempt 4). The next step
is the third revision's unit current, 2.5 to 2.9 times the present one with the wider pair, which
divides every time constant by the same factor, and a bias that is settled at the release.

### Bias nodes that only leakage holds
On the extracted core the balance deck of ss_cold sample 1 ran 532 s, needed gmin stepping at 89
points and fell back to a transient operating point three times, so the log check failed it and
neither bench gave figures for that sample. While `rst_n` is high, 17 nodes of `orcite_bias` lie
between transistors that are off (follow_top, copy_pull, help_drain_a and the replica loop's nodes
among them), and only femtoamperes of leakage against the 1 TOhm node ties set their levels. A
second tie on every node (`gshunt=1e-12`, scratch run) moved follow_top from 430 to 345 mV and
copy_pull from 270 to 170 mV while vbias moved by less than 1 uV. Every operating point started from
zero volts, and every sweep point that missed convergence in 50 iterations restarted there. Newton
and gmin stepping then had to find these nodes on femtoamperes, and the last gmin step, which
removes a conductance as large as the ties at once, failed. On scratch decks cut from that balance
deck (code-0 sweep alone), the bias replaced by sources at its levels converged at every point
without gmin stepping, a nodeset of the 17 leakage-held nodes left one gmin stepping, and a nodeset
of the other 30 bias nodes still needed 14. The balance and noise decks now set every node of
`orcite_bias` from an operating point at code 0 with the clock high, where the precharged core has
one DC solution, and each sweep point gets 1000 Newton iterations (`itl2`), because the schematic's
sample 1 still fell back once from that start alone. The start's vbias is checked against the
code-0 sweep like the step operating points. The DC solution is the same as from ngspice's own start
where that converges (3.6 uV at most, 0.5 nV at vbias), the nominal balanced-point figures at tt and
ff_hot are unchanged in every printed digit, and the balance deck of ss_cold sample 1 converges in
18 s (`signoff sim signoff/orcite.toml trim top --corner ss_cold --samples 2`, first drawn core).
On the compact core the trim bench's searches at the same sample then fell back to a transient
operating point at their fourth code, because their transients still started from vbias and vcasc
alone. They now start from the same bias nodes, with vbias and vcasc at the balanced point's levels,
and the sample gives its flip codes (`signoff sim signoff/orcite.toml trim --corner ss_cold
--samples 2`, compact core). The nominal flip codes moved in their fourth digit (88.79 to 88.81 at
ss_cold), which is the operating point's tolerance.

### A changed code that pulled the node harder than the same code held
At tt the calibration of the compact core held codes 49 and 50 in eight noise sequences, where the
noiseless flip between the held codes lay at 50.39, and the window's own decisions located the flip
at 49.36, 0.28 sigma_n low (`signoff sim signoff/orcite.toml sequences --corner tt --samples 0`).
Scratch searches of the flip current with the code changed early in the decision's own precharge
(the trim search's deck with step sources on the trim inputs, nominal tt) moved it against the same
code held by -2.9 units at code 50 reached from 49, -2.1 units at 49 from 50 and -14 units at 52
from 51 after a 0, while a single bit turned on or off moved it by 0.3 units or less. A change that
turns one bit off and another on pulled bank A harder at the release.

Cause: the cascode drivers sat with the trim inverters above and below the columns, and each gate
line ran about 50 um down the column beside its neighbours. The extraction gave 4.4 to 4.5 fF
between neighbouring lines and about 11 fF on each. A gate turned on beside one turned off was
kicked to -0.2 V, and its minimum PMOS driver, with only vcasc of gate drive, had brought it to
0.456 V of vcasc's 0.514 V at the release 9.9 ns later (bit 2 at 52 from 51). Its cascode was still
charging its source node from the core node during the decision. The schematic, without the lines,
showed no such shift at tt.

Fix: each bank's inverters and drivers sit in eight slots below the cascode band, and each gate line
rises on a lane of its own to its cascode. The band now holds the short cascodes first (bits 5 and
4 below bits 3 to 0, bits 6 and 7 above them), so every lane rises beside the cascodes of the rows
below its own, and the trim inputs come up on Metal4 from the core's bottom edge. The lines are still
4.3 to 12 fF, more than their cascodes' gates, so the driver was chosen at ss_cold, where vcasc
leaves a PMOS little drive. Two drivers were drawn and extracted:

| Attempt | Driver | tt: code change (top, nominal) | tt: window against the held flip (sequences) | ss_cold: newly enabled gate at the release |
|---|---|---|---|---|
| 1 | transmission gate from vcasc, 0.3 um each side, 0.3 um pull-down | 0.12 units or less (scratch search) | +0.083 sigma_n; codes 49 to 52, ones 0.27 to 0.69 | 10 to 30 mV below vcasc |
| 2 (kept) | PMOS from vcasc, 2.4 um (4.8 um for bits 6 and 7), 0.3 um pull-down | 0.021 sigma_n | -0.015 sigma_n; codes 50 and 51, ones 0.36 to 0.56 | settled within 5 ns |

A scratch deck of one driver slot with 7 fF of line and its cascode at ss_cold (nominal, no
junction areas) brought the gate within 10 mV of vcasc in 3.3 ns with the 2.4 um PMOS and in 2.3 ns
with a 1.2 um transmission gate, and left the 0.3 um transmission gate 20 mV low after 9.9 ns. The
PMOS alone needs no second input, and on one input with the pull-down it never conducts together
with it, while the transmission gate's NMOS, on the trim input, conducts with the pull-down for an
inverter delay at every turn-on. In attempt 1 the top bench's own noise sequence held
code 52 about a flip of 50.46, 0.27 ones, so main_typ missed there; in attempt 2 it holds 51 with
0.47 ones.

### vcasc under the calibration's code changes
Every bit that turns on charges its gate line from vcasc, and the follower that holds vcasc sinks far
more than its pull-up, the triode branch's own current (0.73 uA at tt, 0.17 uA at ss_cold), sources.
In the nominal top runs of attempt 2 vcasc sat 14 to 19 mV below its held level through the
calibration at tt and up to 90 mV below at ss_cold, where the window's codes drifted from 89 to 98
as the bank weakened with it, and it came back only after the code was held. The
core of the second revision sagged 23 mV at ss_cold about code 98. At tt this leaves the window's
decisions where the held code's are (-0.015 sigma_n above); at ss_cold it sets the code change row's
misses and part of the residual, and it is what the top bench's vcasc_settle_ns shows, which counts
from the first calibrated bit. Three changes to the follower were tried in scratch top runs at tt and
ss_cold (nominal) and none was kept:

1. Pull-up and follower ten times wider at the same density: vcasc stayed within 5 mV of its level
   at tt, but at ss_cold it rose to 0.75 V after the release. The follower's gate, held only by the
   level shift's 0.02 uA there, was most likely carried up with vcasc through the follower's own
   gate capacitance at power-up (not probed).
2. The level shift nine times stronger as well (scratch operating points of `orcite_bias` alone):
   vcasc moved by +8, +9.5 and -14 mV at tt, ss_cold and ff_hot, because the replica current into
   the divider is then the difference of two large mirrored currents.
3. Change 1 without the vcasc precharge, which the stronger pull-up seemed to make unnecessary:
   vcasc rose to 0.89 V at ss_cold.

A follower whose gate is driven stiffly, or a regulated vcasc, is needed. It belongs to the bias's
redesign, which is not built yet, and the rows it touches stand in `signoff/pending`.

### Resolve time at ss_cold
The resolve row stood at 7.95 ns (ss_cold sample 14) on the compact core only because 16 of the 20
ss_cold samples calibrated 2.3 to 25 sigma_n from balance and resolved fast (`signoff sim
signoff/orcite.toml top --corner ss_cold --samples 20`, compact core). The four samples that came
within 1 sigma_n of balance had their slowest bits at 5.4 to 7.95 ns. With the drivers below the
band five samples came within 1 sigma_n, and their slowest bits took 5.8 to 9.5 ns (sample 6: code
held 0.12 sigma_n from balance, balanced-point time constant 0.69 ns, two of its 100 bits above 8
ns). No bench held the pair at its balance, so the top bench judged the row only where calibration
happened to reach it.

The bench `held` (benches/held.py) now does. At ss_cold it finds the noiseless flip between two
adjacent held codes, holds each of the five codes nearest it through ovr_en and ovr_code (the
harness's `+hold_code`) for 100 bits with injected noise, runs the top bench's calibration with the
same noise alongside, and fits the exponential tail of the 500 resolve times: a bit that leaves the balance with a small
difference takes t0 + tau ln(swing / difference), so the times above the median exceed it by an
exponential whose mean is the tail's time constant. Its row `resolve_balanced` judges the time that
one bit in 10^4 exceeds, so that one 100-bit run in 100 holds a bit that slow; the slowest of the
500 bits is printed beside it. On the core as it was (`signoff sim signoff/orcite.toml held --corner
ss_cold --samples 0`, extracted core, pair PMOS 0.5 um) the flip lay at +88.4, the calibrated run
held +95 (2.1 sigma_n off) with its slowest bit at 5.30 ns, the five held codes gave slowest bits of
6.10 to 7.86 ns, the tail's time constant was 0.775 +- 0.049 ns against 0.624 ns at the balanced
point, and one bit in 10^4 would take 10.1 ns (one in 1000: 8.3 ns; the tail fitted to that run's
500 resolve times with the bench's fit, which that run did not yet print). The slowest of 500 stayed below
8 ns in that draw, which is why the row takes the tail and not the slowest bit: the tail's figure
has a sampling error of about 0.4 ns, the slowest bit's several nanoseconds.

The cause is a pair too weak for the 12.9 fF of wiring on each core node. Each attempt widened the
pair in the schematic and in the layout (the rows move apart by the growth, DRC and LVS clean), and
was judged on its extracted core at ss_cold without mismatch: `signoff sim signoff/orcite_core.toml
core --corner ss_cold --samples 0` for LSB/sigma_n and, by the benches' pole fit of that run's
balanced-point transfer, the time constant; the trim bench for the flip code. The first row's time
constant comes from the held run above.

| Attempt | pair NMOS, PMOS (um) | tau at the balanced point (ns) | LSB / sigma_n | nominal flip code |
|---|---|---|---|---|
| core as it was | 1.0, 0.5 | 0.624 | 0.324 | +88 |
| 1 | 1.0, 0.8 | 0.479 | 0.211 | not run |
| 2 | 1.0, 1.0 | 0.431 | 0.182 | +46 |
| 3 | 1.5, 0.8 | 0.417 | 0.181 | +59 |
| 4 | 1.5, 1.0 | 0.374 | 0.156 | +47 |
| 5 | 1.0, 1.4 | 0.381 | 0.149 | +31 |
| 6 | 1.5, 1.4 | 0.325 | 0.127 | not run |

At the balanced point both halves of the pair conduct, and at half the NMOS width the PMOS gave
little of the loop's gain. Per micrometre added, the PMOS lowered the time constant about twice as
much as the NMOS (attempts 1 to 3), and it adds no NMOS mismatch to the flip code. Attempt 5 is built: 0.7 um in each
half of the pair block. Its wider PMOS rows also move the pre_n line on Metal4 0.45 um farther from
out_a's Metal4 bridge, so pre_n couples 0.27 fF to out_a and 0.15 fF to out_b (Magic extraction)
instead of 0.49 and 0.19 fF, and the nominal flip code fell from +88 to +31 at ss_cold, from +51 to
+17 at tt and from +47 to +16 at ff_hot (trim bench). Attempt 6 was faster still, but wider NMOS
add mismatch and gate capacitance for a margin that the row does not need.

With attempt 5 (`signoff sim signoff/orcite.toml held --corner ss_cold --samples 0`, extracted core)
the flip lies at +30.5, the calibrated run holds +35 (0.63 sigma_n off) with its slowest bit at
3.91 ns, the five held codes give slowest bits of 3.91 to 4.11 ns, and the tail's time constant is
0.392 +- 0.025 ns against 0.381 ns at the balanced point, so the transient agrees with the DC figure
to 3%. One bit in 10^4 takes 5.47 ns. With the narrow PMOS the tail's time constant was 1.24 times
the balanced point's, since the pair dwelt longer near the saddle where the injected noise keeps
pushing it.

The wider pair lowers the LSB in volts more than sigma_n, so LSB/sigma_n meets its row, and the same
mismatch now spans more codes: the flip codes of the ss_cold samples reach -105 and +238 (trim bench
in the clean-clone `.ci/run` of the present tree), against a range of 255, and ss_cold sample 1
calibrates to code 255. The larger unit current that would narrow them is not built yet (trim_range
in signoff/pending). In that run the held bench gave the figures above unchanged, and the resolve row
of the top bench is met at 5.68 ns (ss_cold sample 5).

## Trim bias figures

The figures below come from the schematic of `orcite_bias` after the static bank of the second
revision (unit 0.4 x 8 um, cascodes of 0.15 x 0.5 um fingers). The trim bench figures were made with
`signoff sim signoff/orcite.toml trim --corner CORNER --samples 0`, with `--at vdd=1.32` on ss_cold and
`--at vdd=1.0` on ff_hot for the supply crossings, and with `signoff sim benches/crossings.toml trim
--corner ss_cold_bcs` (or `ff_hot_wcs`) for the passives' crossings. The decision LSB is below the
nominal one at every point, so `lsb_over_noise` is the nominal LSB.

| Point | sigma_n (mV) | LSB / sigma_n | decision / nominal | current check | memory at 127, 128 (sigma_n) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 0.943 | 0.179 | 0.86 | 0.92 | 0.11, 0.12 | 112 |
| ss_cold | 0.865 | 0.168 | 0.85 | 0.96 | 0.008, 0.039 | 119 |
| ff_hot | 1.087 | 0.179 | 0.91 | 0.94 | 0.24, 0.43 | 114 |
| ss, -40 C, 1.32 V | 0.825 | 0.169 | 0.85 | 0.90 | 0.073, 0.099 | 92 |
| ff, 105 C, 1.0 V | 1.123 | 0.170 | 0.86 | 0.90 | 0.26, 0.29 | 89 |
| ss_cold, passives bcs | 0.865 | 0.174 | 0.86 | 0.97 | 0.025, 0.059 | 99 |
| ff_hot, passives wcs | 1.087 | 0.174 | 0.86 | 0.89 | 0.21, 0.34 | 99 |

The poly resistor carries a fifth of the unit current, so its corner spread moves the LSB by 3.5% at
ss_cold and by -2.9% at ff_hot. Three mismatch samples at ss_cold (`--samples 3 -j 2`, 475 CPU-s) gave
LSB / sigma_n of 0.166 to 0.181. A scratch DC of `orcite_bias` alone over 20 mismatch seeds gave a unit
current sigma of 1.3% at tt, 2.3% at ss_cold and 1.1% at ff_hot.

The memory across the major carry misses the project's memory row (0.2 sigma_n) at ff_hot, at ff with
1.0 V and at ff_hot with wcs passives. It is not the bias's own: `orcite_bias` of the second revision's first cut, with its reference halved to give
the needed unit current, gave 0.21 and 0.40 in the same run at ff_hot.

The bank's source drains at full code A, with the core nodes held equal (scratch operating point,
core node 0.02 V below the balanced level), sit at:

| Point | vcasc (V) | s0 | s1 | s2 | s3 to s7 | worst source margin | worst cascode margin |
|---|---|---|---|---|---|---|---|
| tt | 0.523 | 0.270 | 0.249 | 0.225 | 0.198 | +79 mV | +66 mV (bit 0) |
| ss_cold | 0.548 | 0.194 | 0.179 | 0.163 | 0.146 | +60 mV | +142 mV |
| ff_hot | 0.415 | 0.298 | 0.271 | 0.240 | 0.204 | +48 mV | +12 mV (bit 0) |
| ss, -40 C, 1.32 V | 0.684 | 0.287 | 0.269 | 0.250 | 0.228 | +133 mV | +155 mV |
| ff, 105 C, 1.0 V | 0.325 | 0.238 | 0.213 | 0.185 | 0.154 | +7 mV | -32 mV (bit 0), -10 mV (bit 1) |

A margin is Vds less the kit's saturation voltage. At ff with 1.0 V the balanced level of 0.366 V
leaves no window: the bit-0 cascode and the 3 to 7 sources together need about 26 mV more than there
is, so bit 0's cascode runs slightly in triode there. Its current is set by its source, which is
within 1% of its saturated current at that drain voltage.

From a 100 ns supply ramp with `rst_n` released at 500 ns (scratch transient of `orcite_bias` with
both banks at full code and the core nodes at their balanced level), vbias and vcasc reach 1% of their
final values at:

| Point | vbias (ns) | vbias at release | vcasc (ns) | vcasc at release |
|---|---|---|---|---|
| tt | 416 | +0.5% | 1107 | -13% |
| ss_cold | 10970 | -38% | 2206 | -9% |
| ff_hot | 400 | +0.6% | 1139 | +4.6% |
| ss, -40 C, 1.32 V | 477 | -0.6% | 1220 | +9.7% |
| ff, 105 C, 1.0 V | 525 | +1.4% | 1282 | +2.7% |

With the release moved to 3 us, vbias at ss_cold is within 1% from 1320 ns on. vcasc in reset sits
-1.3% (ss_cold) to +3.7% (ff at 1.0 V) from its final value, so it moves at release. A 100 nA step into
the reference's drain settles without overshoot in normal operation (2.5 to 3.6 us to 2%) and with at
most 6.4% overshoot while `rst_n` is low (131 to 205 ns). A current step on vcasc shows the follower
at most 43% overshoot in normal operation and one ring of up to 190% of the final step while the
boost is on, settling within 0.6 to 1.8 us at every corner.

The bias draws 4.8 uW at tt, 1.3 uW at ss_cold and 11 uW at ff_hot (scratch operating point), and
25 uW at tt while `rst_n` is low.

## Crossings

`make -j4 crossings` (schematic, nominal, one trim run and one top run at each crossing of the plan,
with the benches of the commit that lists the clock edges and sets the Newton limit; 9 runs side by
side on 8 cores) gave:

| Crossing | LSB / sigma_n | decision / nominal LSB (decision_lsb_mv over lsb_mv) | current check | memory (sigma_n) | carry step (LSB) | cal_cycles | final code | residual (sigma_n) | resolve (ns) | power (uW) | vbias / vcasc last outside 1% (ns) | CPU trim, top (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.32 V | 0.169 | 0.84 | 0.90 | 0.012 | 0.66 | 111 | 1 | 0.133 | 0.85 | 9.6 | 362 / 579 | 153, 211 |
| ff, 105 C, 1.0 V | 0.171 | 0.85 | 0.90 | 0.090 | 0.79 | 116 | 0 | 0.059 | 1.28 | 8.2 | 289 / 682 | 123, 185 |
| ss_cold, passives bcs | 0.174 | 0.84 | 0.96 | 0.009 | -1.90 | 114 | 0 | 0.007 | 2.72 | 4.3 | 334 / 568 | 169, 200 |
| ff_hot, passives wcs | 0.175 | 0.85 | 0.89 | 0.041 | 1.04 | 118 | -1 | 0.145 | 0.82 | 15.3 | 546 / 801 | 111, 170 |

Every block works at every crossing and every row that the crossings touch is met there: LSB over
sigma_n stays inside 0.165 to 0.185, the current check inside 0.8 to 1.25, memory and residual below
0.2 and 0.4 sigma_n, calibration within 150 cycles and resolve within 8 ns. The release is at 500 ns,
so vbias is within 1% of its final value by then at three crossings, and 46 ns later at ff_hot with
wcs passives; vcasc is within 1% 68 to 301 ns after the release, the open row bias_settling. The
decision LSB is below the nominal one at every crossing. The ones fractions (0.41 to 0.57 over 100
bits) are information only (doc/design_review.rst, R12).

## Core bench

The core bench (`benches/core.py`, configuration `signoff/orcite_core.toml`) holds `orcite_core`
alone and gives the figure of the drawn core's row `core_lsb`: the larger of the nominal and the
decision LSB over sigma_n, as the trim bench defines it. Its decks instantiate the same probe
subcircuit as the trim bench, in which bench sources take the place of `orcite_clkbuf` and
`orcite_bias`:

| Net | Bench source | Taken at each corner from |
|---|---|---|
| pre_n, foot | PWL through 1 kOhm, at the release level at DC | One clock cycle of `orcite_analog` at code 0: the 10, 50 and 90% crossings after each clock edge, then moved by the lag at the pin |
| vbias, vcasc | DC level through the bias's output resistance, with the bias's own decoupling (eight MIM capacitors on vbias, the MOS capacitor on vcasc) | Operating point of `orcite_analog` at code 0: the open-circuit level and the output resistance at 1 Hz |
| out_a, out_b | The `orcite_latch` cell itself as the load, with the estimated wire loads between the blocks | |

`orcite_bias`, `orcite_clkbuf` and `orcite_latch` are read from `spice/` only when the configuration's
netlist lacks them. The core is now drawn, so the bench runs on the extracted core, and the clock
edges are measured with the extracted core as the buffer's load. There it gives 0.274 at tt, 0.337 at
ss_cold and 0.276 at ff_hot (signoff run signoff/orcite_core.toml on a clone of the tree with the
mirrored pair block), against 0.2.

The figures below come from the schematic (`signoff sim signoff/orcite_core.toml core --corner
CORNER --samples 0`, at most two runs side by side) and the trim bench run once at tt (`signoff sim
signoff/orcite.toml trim --corner tt --samples 0`).

| Figure | core, tt | trim, tt | core, ss_cold | core, ff_hot |
|---|---|---|---|---|
| lsb_over_noise | 0.17916 | 0.17917 | 0.16798 | 0.17963 |
| nominal_lsb_over_noise | 0.17916 | 0.17917 | 0.16798 | 0.17963 |
| decision_lsb_mv | 0.14471 | 0.14437 | 0.12274 | 0.16666 |
| sigma_n_mv (estimate) | 0.94348 | 0.94348 | 0.86517 | 1.0874 |
| unit_current_na | 23.66 | | 5.874 | 37.52 |
| vbias_mv, vcasc_mv | 217.0, 522.9 | | 267.1, 547.6 | 138.3, 418.3 |
| vbias_source_kohm, vcasc_source_kohm | 41.2, 68.6 | | 102.8, 172.7 | 35.5, 58.6 |
| release_gap_ps | 94.4 | | 204.4 | 67.0 |
| CPU time (s) | 26.1 | 165 | 38 | 32.5 |

At tt the core bench's `lsb_over_noise` lies 0.006% below the trim bench's and its decision LSB 0.24%
above it. The decision LSB is about 15% below the nominal one at every corner, so the figure is the
nominal LSB. The bench costs about a fifth of a trim run because it leaves out the flip search, the
memory and the current check, and only its first deck carries `orcite_bias`.

## Drawn core

layout/orcite_core.py draws orcite_core from the kit's PCells in 59.5 x 86.0 um. Each bank is one
column, 17.06 um wide, of 137 rows at 0.61 um, every row the kit's NMOS PCell with two 0.4 x 8 um
fingers about one shared drain, on gate sheets contacted to vbias at the ends. From the bottom the
column holds a dummy row, bits 7, 6, 5 and 4 (32, 16, 8 and 4 rows), 15 centre rows, the same four
blocks in mirrored order and a dummy row, so bits 4 to 7 keep the column's centroid. Bits 0 to 3 use
the inner finger of the centre rows (8, 4, 2 and 1 rows), and each outer finger there is a dummy
with its middle contact at VSS (38 dummy fingers in each column). Each block's drains join on one
Metal1 strap, and one Metal2 jog leads to the bit's trunk beside the column. The cascodes sit in a
band beside the centre rows and below the pair block, each starting 0.7 um from the column, with
the core node's Metal3 riser over their first drains; the band holds bits 5 and 4 below bits 3 to 0
and bits 6 and 7 above them. Each bank's trim inverters and cascode drivers sit in eight slots below
the band, between the column and the axis, on their own VSS, VDD and vcasc rails and substrate ties,
and each gate line rises on Metal3 on a lane of its own beside the cascodes of the rows below its
own (A changed code that pulled the node harder than the same code held). The trim inputs come up
on Metal4 from the bottom edge, and VDD reaches the drivers' rail on Metal5 from a riser outside the
left column's substrate tie. Bank B, its drivers, supplies and ties are the mirror image of bank A
about the pair's axis; the pair block is the one drawn before (A over B and B over A with crossed
bridges). The
farthest point of any N+ area lies 17.56 um from a tie (LU.b, layout/rules.py), and no wide-metal
spacing is violated.

The core passes the kit's KLayout DRC and LVS (netgen: 128 devices and 73 nets, 24 ports; signoff
run signoff/orcite_core.toml in the clean-clone `.ci/run`), and the planted missing Via2 between bank
A's bit 5 cascode and its trunk is caught by LVS. Magic's extraction (capacitance only) gives 12.86
fF on out_a and 12.76 fF on out_b, 3.37 fF of it between them, against a pair gate capacitance of
5.8 to 6.1 fF at ss_cold and 7.0 to 7.1 fF at tt with the 1.4 um pair PMOS (trim bench,
pair_gate_ff; 12.92, 12.65 and 3.42 fF, and 3.4 and 4.2 fF of pair gate, with the PMOS of 0.5 um). Bank A's source nodes carry 0.26,
0.36, 0.43, 0.66, 3.14, 4.55, 7.20 and 13.20 fF (bits 0 to 7), against 3.4 to 25 fF in the first
drawn core, which spread both banks over four quadrants (Source nodes too slow to recover at
ss_cold), and its gate lines 4.3 to 6.6 fF (bits 0 to 5), 9.5 fF (bit 6) and 12.0 fF (bit 7), with
at most 2.5 fF between two of them, against about 11 fF and 4.4 fF when they ran along the columns.

What moved between the schematic (clean-clone CI run of the replica-precharged bias) and the
first drawn core (signoff run signoff/orcite.toml on a clone of the tree with the mirrored pair
block), over the nominal run and the 20 samples of each corner:

| Figure | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted | ff_hot schematic | ff_hot extracted |
|---|---|---|---|---|---|---|
| sigma_n, nominal (mV) | 0.94 | 0.58 | 0.87 | 0.49 | 1.09 | 0.69 |
| LSB / sigma_n | 0.172 to 0.189 | 0.271 to 0.293 | 0.151 to 0.193 | 0.294 to 0.373 | 0.175 to 0.186 | 0.266 to 0.279 |
| recovery_memory_over_noise | below 1e-6 | 0.21 to 0.25 | 0.003 to 0.014 | 2.5 to 3.2 | below 1e-7 | 0.12 to 0.13 |
| memory_over_noise, worst | 0.034 | 0.18 | 0.211 | 4.57 | 0.085 | 0.08 |
| residual_sigma, worst | 0.68 | 2.1 | 1.85 | 37.5 | 0.38 | 5.2 |
| ones fraction | 0.59 (nominal) | 0.15 to 0.86 | 0.56 to 0.59 (nominal) | 0 to 1 | 0.56 to 0.59 (nominal) | 0.39 to 1 |
| cal_cycles, worst | 116 | 121 | 125 | 166 | 125 | 114 |
| resolve_ns, worst | 1.28 | 2.84 | 3.13 | 6.95 | 1.02 | 2.07 |
| power_uw | 9.2 to 10.6 | 11.8 to 14.4 | 3.8 to 4.5 | 5.3 to 6.8 | 16.3 to 18.5 | 20.1 to 23.5 |

Every move follows from two causes: the wiring on the core nodes lowers sigma_n and slows the
resolve, and the slow source nodes make each decision depend on the last, which ruined the
calibration at ss_cold and in some samples at tt and ff_hot.

The compact core (signoff run signoff/orcite.toml on a clone of the tree with the compact banks and
the balanced point's precharged start; ss_cold sample 1 of the trim bench from `signoff sim` with
the searches' start that followed) moved these figures against the first drawn core:

| Figure | tt first | tt compact | ss_cold first | ss_cold compact | ff_hot first | ff_hot compact |
|---|---|---|---|---|---|---|
| sigma_n, nominal (mV) | 0.58 | 0.60 | 0.49 | 0.50 | 0.69 | 0.70 |
| LSB / sigma_n | 0.271 to 0.293 | 0.268 to 0.289 | 0.294 to 0.373 | 0.302 to 0.366 | 0.266 to 0.279 | 0.259 to 0.276 |
| recovery_memory_over_noise | 0.21 to 0.25 | 5e-5 to 9e-5 | 2.5 to 3.2 | 0.135 to 0.267 | 0.12 to 0.13 | 4e-6 to 1.5e-5 |
| memory_over_noise, worst | 0.18 | 0.040 | 4.57 | 3.7 | 0.08 | 0.11 |
| residual_sigma, worst | 2.1 | 4.9 | 37.5 | 25.5 | 5.2 | 2.1 |
| ones fraction | 0.15 to 0.86 | 0 to 0.99 | 0 to 1 | 0 to 1 | 0.39 to 1 | 0.06 to 0.77 |
| cal_cycles, worst | 121 | 115 | 166 | 141 | 114 | 116 |
| resolve_ns, worst | 2.84 | 2.78 | 6.95 | 7.95 | 2.07 | 2.27 |
| power_uw | 11.8 to 14.4 | 11.9 to 16.3 | 5.3 to 6.8 | 5.2 to 7.5 | 20.1 to 23.5 | 20.6 to 26.5 |
| nominal flip code | +48 | +50 | +84 | +89 | +43 | +47 |

The compact banks removed the recovery memory at tt and ff_hot and cut it by about fifteen times at
ss_cold, and the nominal run at ss_cold calibrated to 2.9 sigma_n from the balance instead of 14.5.
The remaining misses have three causes: the wiring on the core nodes (trim_lsb, core_lsb), the
recovery and bias memory at ss_cold with the present unit current (memory, residual), and the
unequal coupling of pre_n that moves every flip code by +47 to +89 codes, which put ss_cold sample 16
at the rail with cal_fail and widens trim_range. The resolve time grew where calibration came closer
to the balance, since a decision near the balance resolves later: the balanced point's time constant
at ss_cold is 0.63 ns against the plan's 0.4 ns, and the worst of 20 samples took 7.95 ns against 8.
The third revision's wider pair, larger unit current, stiffer bias and mirror-exact clock lines
answer these, and none of them is built yet.

Moving the cascode drivers below the band with their own gate lanes (clean-clone `.ci/run` of the
present tree) moved these figures against the compact core:

| Figure | tt compact | tt drivers below | ss_cold compact | ss_cold drivers below | ff_hot compact | ff_hot drivers below |
|---|---|---|---|---|---|---|
| memory_over_noise, worst | 0.040 | 0.052 | 3.7 | 0.168 | 0.11 | 0.106 |
| residual_sigma, worst | 4.9 | 4.4 | 25.5 | 21.6 | 2.1 | 2.0 |
| ones fraction | 0 to 0.99 | 0 to 0.73 | 0 to 1 | 0 to 1 | 0.06 to 0.77 | 0.06 to 0.66 |
| cal_cycles, worst | 115 | 117 | 141 | 121 | 116 | 116 |
| resolve_ns, worst | 2.78 | 2.71 | 7.95 | 9.51 | 2.27 | 1.98 |
| power_uw | 11.9 to 16.3 | 11.8 to 15.6 | 5.2 to 7.5 | 5.3 to 7.1 | 20.6 to 26.5 | 20.0 to 25.4 |
| LSB / sigma_n | 0.268 to 0.289 | 0.270 to 0.291 | 0.302 to 0.366 | 0.301 to 0.390 | 0.259 to 0.276 | 0.262 to 0.272 |
| trim_range (sigma over 20 samples) | 0.13 | 0.15 | 0.30 | 0.35 | 0.11 | 0.12 |
| nominal flip code | +50 | +51 | +89 | +88 | +47 | +47 |

The memory row is met at every corner now: at ss_cold the old lines' gates, dipped by every falling
core node, recovered through a minimum PMOS over tens of nanoseconds, and a stiff driver removes
that. The ss_cold residual and the code_change row stay open, set by vcasc under the calibration's
switching (vcasc under the calibration's code changes), and resolve is missed at ss_cold once
calibration comes close to the balance there (Resolve time at ss_cold). The residual at tt sample 16
(4.4 sigma_n) and ff_hot sample 8 (2.0) comes from vbias still settling through their calibration,
as before. Some figures of this run moved with the start of the searches' operating points alone
(clean-clone runs of b938430, with the search groups started from the bias levels, and of the
present tree, with both core nodes set to the supply as well): the memory of ss_cold sample 2 read
0.221 and then 0.097, that of ff_hot sample 11 moved by 0.050, and the code change of ss_cold sample
4 by 0.042 sigma_n. The residual moved by less than 0.004 sigma_n, and the ones fractions, codes,
cycles and resolve times did not move. Why the start of the operating point moves these
noiseless figures was not found.

Widening the pair's PMOS from 0.5 to 1.4 um (clean-clone `.ci/run` of the present tree; Resolve time
at ss_cold) moved these figures against the drivers below the band:

| Figure | tt before | tt 1.4 um PMOS | ss_cold before | ss_cold 1.4 um PMOS | ff_hot before | ff_hot 1.4 um PMOS |
|---|---|---|---|---|---|---|
| balanced point's time constant (ns) | not kept | 0.118 to 0.127 | 0.59 to 0.71 | 0.351 to 0.413 | not kept | 0.091 to 0.097 |
| sigma_n, nominal (mV) | 0.604 | 0.614 | 0.509 | 0.547 | 0.708 | 0.707 |
| LSB / sigma_n | 0.270 to 0.291 | 0.155 to 0.171 | 0.301 to 0.390 | 0.139 to 0.174 | 0.262 to 0.272 | 0.160 to 0.174 |
| resolve_ns, worst | 2.71 | 1.96 | 9.51 | 5.68 | 1.98 | 1.35 |
| ones fraction | 0 to 0.73 | 0.12 to 0.76 | 0 to 1 | 0.05 to 0.83 | 0.06 to 0.66 | 0.32 to 0.79 |
| residual_sigma, worst | 4.4 | 1.5 | 21.6 | 6.3 | 2.0 | 0.76 |
| code_change_sigma, worst | 0.078 | -0.038 | 0.31 | -0.29 | 0.081 | 0.155 |
| memory_over_noise, worst | 0.052 | 0.029 | 0.168 | 0.152 | 0.106 | 0.077 |
| recovery_memory_over_noise | 6e-5 to 9e-5 | 3e-5 to 5e-5 | 0.196 to 0.286 | 0.092 to 0.119 | 4e-6 to 1.2e-5 | 2e-6 to 8e-6 |
| cal_cycles, worst | 117 | 116 | 121 | 117 | 116 | 118 |
| power_uw | 11.8 to 15.6 | 11.7 to 15.6 | 5.3 to 7.1 | 5.3 to 7.5 | 20.0 to 25.4 | 20.3 to 25.6 |
| trim_range (sigma over 20 samples) | 0.15 | 0.157 | 0.35 | 0.359 | 0.12 | 0.124 |
| nominal flip code | +51 | +17 | +88 | +31 | +47 | +16 |
| core_lsb, nominal | 0.274 | 0.164 | 0.324 | 0.149 | 0.265 | 0.167 |

The stronger pair lowered the LSB in volts more than sigma_n, so trim_lsb and core_lsb are met at
every corner, and it resolves every bit within 5.7 ns at ss_cold. The residual fell at every corner,
partly because a finer LSB leaves less of it, and ss_cold still misses it through vcasc. trim_range
hardly moved: the nominal flip codes fell by two thirds while the same mismatch spread over about
twice as many codes. The code change at ff_hot rose from 0.081 to 0.155 sigma_n (sample 19), and
why was not examined.

## Benchmark figures

The figures below come from `.ci/run` on a clean clone (empty HOME, system PATH) of the tree that
fails a deck on ngspice's transient operating point, lists the clock edges and puts the step grid
through the searches, with the replica-precharged bias (schematic netlists, 8 runs side by side on
the 8 cores; scratch transients of `orcite_bias` alone shared the machine for part of the run). It
took 4052 s in all: 3755 s for the 126 bench runs and 279 s for the planted fault. It ended with
SIGNOFF FAIL, because the memory row at ss_cold sample 12 (0.211) was not yet listed in
`signoff/pending`; every run gave a value.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sigma_n at the balanced point (mV, estimate, over the samples) | 0.941 to 0.947 | 0.865 to 0.869 | 1.083 to 1.092 |
| offset / sigma_n over the samples | -15.1 to 12.8 | -17.1 to 11.6 | -12.8 to 12.5 |
| LSB / sigma_n, nominal, over the samples | 0.172 to 0.189 | 0.151 to 0.193 | 0.175 to 0.186 |
| Time points per cycle after release (top) | 137 to 143 | 128 to 133 | 141 to 150 |
| CPU time of one top run (s) | 184 to 248 | 214 to 306; 772 for sample 1 | 181 to 230 |
| CPU time of one trim run (s) | 126 to 300 | 188 to 316; 748 for sample 1 | 124 to 237 |

One top run took 181 to 306 CPU-seconds with 8 runs side by side in that run, above the 150 that
the CI budget allows it (`top_cpu` in `signoff/pending`). The step grid and the listed clock edges added points
(109 to 127 per cycle before, 128 to 150 now), and the extra load of the scratch runs raised the
rest; how much each took was not measured. The balanced point of ss_cold sample 1 needs gmin
stepping at nearly every point of its forced sweeps, which takes about 11 minutes in both benches
and makes that sample the longest run. The sign-off exceeds the 30-minute aim because 126 runs of
2 to 5 CPU-minutes each share 8 cores, about 40 minutes at the least, and the two runs of sample 1
end last. Earlier runs on a clean clone took 1725 s (first static bias) and 2224 s (replica bias,
stopped at false DC points).

The same `.ci/run` on a clean clone of the tree that lists the memory row again (the same benches
and circuits, no other load on the machine) took 3485 s in all, 3181 s for the bench runs and
285 s for the planted fault, and ended with SIGNOFF OPEN and exit 0. Every figure of its 126 runs
equalled the run above; only the CPU times fell without the scratch load:

| CPU time (s), 8 runs side by side | tt | ss_cold | ff_hot |
|---|---|---|---|
| One top run | 157 to 195 | 176 to 252; 640 for sample 1 | 155 to 200 |
| One trim run | 127 to 233 | 176 to 304; 660 for sample 1 | 113 to 213 |

So one top run still takes up to 252 CPU-seconds (640 for ss_cold sample 1), above 150.

The whole run of the extracted core with the mirrored pair block (signoff run signoff/orcite.toml on
a clone of the tree, 8 runs side by side, nothing else on the machine for most of it) took 3914 s,
and signoff run signoff/orcite_core.toml 41 s more. One top run took 203 to 352 CPU-seconds and one
trim run 117 to 327; the merge of the units keeps the device count of the schematic, and the
extracted capacitors and slower calibrations add about a third to the CPU time of a run against the schematic run above.

The whole run of the compact core (signoff run signoff/orcite.toml on a clone of the tree with the
compact banks and the precharged start, 8 runs side by side, nothing else on the machine) took
2966 s (49 min 26 s wall, 385 CPU-minutes), and signoff run signoff/orcite_core.toml 44 s more. One
top run took 124 to 271 CPU-seconds and one trim run 103 to 301, so neither meets its budget of 150
and 120 s. The run ended 16 minutes sooner than that of the first drawn core; the precharged start alone cut
the balance deck of ss_cold sample 1 from 532 s to 18 s, and how the rest divides was not measured.

`.ci/run` on a clean clone of the tree with the searches' start from every bias node (empty HOME,
system PATH) took 3579 s and ended with SIGNOFF OPEN for both configurations and exit 0; its spec
runs took 3498 s. Every row gave the figure of the whole run above except the memory row, whose
worst (ss_cold sample 12) read 3.74 instead of 3.71, and ss_cold sample 1 gave its trim figures. One
top run took 151 to 325 CPU-seconds and one trim run 141 to 404 in that run, more than in the whole
run on the same machine; what slowed it was not found.

`.ci/run` on a clean clone of the tree with the cascode drivers below the band (empty HOME, system
PATH) took 2686 s (44 min 46 s wall, 349 CPU-minutes); its spec runs for signoff/orcite.toml took
2623 s and signoff/orcite_core.toml 38 s. One top run took 134 to 236 CPU-seconds and one trim run
110 to 213, 8 runs side by side, still above the budgets of 150 and 120 s. The top run's code change
search is one more noiseless deck, 6 seconds of the nominal tt run's 153 in this run. The
sequences bench takes 1056 CPU-seconds and, with its eight calibrations side by side, 4 minutes of
wall time at the end of the run; run one after another they took 17 minutes in the clean-clone run
of b938430, which took 3646 s in all.

`.ci/run` on a clean clone of the tree with the 1.4 um pair PMOS and the held bench (empty HOME,
system PATH) took 117 minutes (7013 s wall, 869 CPU-minutes) on a host whose 8 cores run at 2.0 GHz;
its spec runs for signoff/orcite.toml took 6858 s. One top run took 323 to 673 CPU-seconds and one
trim run 189 to 506, 8 runs side by side. The host, not the circuit, set these times: the same top
deck of the nominal tt run, cut to its first 100 cycles, took 208 CPU-seconds with the core before
the wider PMOS and 202 s with the present core (66865 and 65459 Newton iterations, 19299 and 19045
time points, 3683 and 3667 of them rejected, ngspice `rusage all`, two runs side by side on the same
host while the sign-off ran). The top runs ended 70 minutes into the run and the trim runs 111
minutes in; the sequences and held benches, started at 102 minutes as the last trim runs freed their
cores, ended at 111 and 115 minutes. The held bench took 1272 CPU-seconds and 14 minutes of wall
time, 11 of them for its balanced point, calibrated run and flip search one after the other. It now
runs the calibrated run beside the flip search and the held codes, and searches the flip from the
balanced point's prediction with a slope across the codes tried: at low priority beside the end of
that sign-off (`signoff sim signoff/orcite.toml held --corner ss_cold --samples 0`), it took 8.7
minutes and 1266 CPU-seconds, found the flip in five noiseless searches (codes 0, 33, 34, 30 and 31)
and gave every figure of the run above unchanged.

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
