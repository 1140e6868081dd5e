Design review
=============

The plan of Orcite was reviewed three times by reading and arithmetic: once before any design work,
once after the first transistor cut showed that its trim bank acted by switched charge, and once
after the drawn core missed most transistor rows, that time with scratch simulations as well.
Each finding below gives the failing case, its severity, the fix carried into the design, and the
test or run that covers it. Where the covering part is not built yet, the row says so, and the part
stands in ``signoff/pending``. Figure names are those that the benches print.

First review: the plan
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 1 x 0.3 um pair at ss_cold has an offset-to-noise ratio of 7.9 to 9, so no LSB of at most
       0.2 sigma also spans five sigma of offset unless the ratio stays near 8.
     - high
     - LSB/sigma targeted between 0.165 and 0.185 at every corner, bank current made to follow the
       core, other node capacitance kept below the pair's gate capacitance.
     - trim bench at all three corners over 20 samples (``offset_over_noise``, ``lsb_over_noise``,
       ``offset_over_range``)
   * - R2
     - Judging the largest single step against 0.2 sigma would need about 12,000 um2 of sources per side.
     - high
     - ``trim_lsb`` judges the nominal LSB over 510 codes and the decision LSB over about 200 codes;
       the largest step is printed beside them.
     - trim bench ``largest_step_lsb``, ``smallest_step_lsb`` and ``carry_step_lsb``
   * - R3
     - 255 repeated units put 35 fF of drain on each core node and change its capacitance with the code.
     - high
     - One source per bit under cascodes at the core node, eight cascode drains whose capacitance
       does not depend on the code.
     - the project's row ``trim_monotonic`` (every code step moves the equilibrium the same way) and
       its planted fault; trim bench ``out_a_extracted_ff`` against ``pair_gate_ff`` on the drawn
       core, which misses the budget by a factor of 3 to 4 (``signoff/pending``)
   * - R4
     - A NAND output latch loads the two core nodes differently after a 0 and after a 1, an offset of
       about 4 sigma that follows the last bit.
     - high
     - Matched inverters on both nodes, then a NOR latch that holds while both inverters are low.
     - trim bench ``flip_after_one`` and ``flip_after_zero`` and the project's row ``memory``; top
       bench ``lag1_correlation``
   * - R5
     - A late bit runs through the step arithmetic with about 1 ns left at the slow Liberty corner.
     - high
     - ``rnd`` is the only flop on the bit; the next code is computed during precharge and passes
       through latches transparent while the clock is high; state registers use the falling edge.
     - logic test case with the bit 1 ns before the edge; ``flow_setup`` waits for the flow script
   * - R6
     - With repeated units a top run at ss_cold takes about 35 CPU-minutes, far past the CI budget.
     - high
     - One device per bit, noise samples no closer than the balanced point's pole needs, noise only
       after each release, and a run that stops 100 bits after calibration.
     - ``top_cpu_s`` of each top run, recorded in the design notes; the drawn core's 780 unit
       devices are merged back into one device per bit and bank for simulation
       (``layout/merge_units.py``)
   * - R7
     - With tau = 0.5 ns a late bit among 2,000 is likely, and an unresolved bit could drop out.
     - medium
     - tau budgeted at 0.4 ns at ss_cold, and a bit that does not resolve counts as 10 ns.
     - top bench ``resolve_ns`` and ``slow_bits``; trim bench ``tau_ns``
   * - R8
     - Averaging from the first cycle at step 1 biases the result by several codes.
     - medium
     - The window opens at the first change of direction once the step is 1; halves round away from zero.
     - logic test rounding vectors; top bench ``residual_sigma``; the model's miss rate waits for the model
   * - R9
     - Gating the whole engine at convergence freezes ``rnd`` and the override.
     - medium
     - Only the search, dither and accumulator registers are gated; the first bit after an override is
       discarded.
     - logic test cases for override after convergence and during the search
   * - R10
     - vbias charges its gate load from a few uA, so calibration could start on a moving bias.
     - medium
     - While ``rst_n`` is low, orcite_bias drives vbias from a replica of its reference through a
       strong follower and runs copies of its branches and cascode chain at their own densities, so
       both nodes sit at their final levels; the top bench starts from a supply ramp and releases
       reset at the minimum reset time.
     - top bench ``vbias_settle_ns`` and ``vcasc_settle_ns`` against the release time

Second review: the trim bank after the first transistor cut
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The footer-gated bank reset its nodes each precharge and refilled them from the core node at
       release, so one unit acted like about 600 nA against its own 13 nA, while the residual and
       trim_range, defined at the balanced point, still passed.
     - high
     - A static bank: every enabled source conducts in both phases under a cascode whose gate the
       trim bit switches between vcasc and VSS, and nothing in the bank is clocked.
     - trim bench ``current_check`` (a static bench current against the bank's DC current per code,
       0.8 to 1.25) and the decision LSB inside ``lsb_over_noise``
   * - R12
     - The imbalance taken from the ones fraction of 100 calibrated bits carries 0.125 sigma rms of
       sampling error, so 60 seed-corners give about two misses of 0.4 sigma on a sound design.
     - medium
     - The residual row measures the same imbalance at the calibrated code without sampling error.
       The project's own imbalance row is folded into it, and the top bench keeps printing
       ``ones_fraction`` and ``imbalance_sigma`` as information.
     - top bench ``residual_sigma`` (row ``residual``)
   * - R13
     - With a series switch below the cascode, a disabled bit's node is pulled to VSS by a low
       decision and recovers slowly, so the flip codes after a 1 and after a 0 differ by 1.8 codes
       at ss_cold.
     - high
     - No series switch; a disabled bit's cascode has gate and source at VSS.
     - trim bench ``memory_at_1_over_noise``, ``memory_minus_1_over_noise`` and the memory across the
       major carry, all inside ``memory_over_noise`` (row ``memory``)
   * - R14
     - During the non-overlap gap both core nodes float while the static bank conducts, so the gap
       adds a term to the LSB that follows gate delay rather than the pair.
     - high
     - orcite_clkbuf puts the footer about two gate delays behind ``pre_n``; the unit current is
       sized from the larger of the nominal and the decision LSB at each corner.
     - ``trim_lsb`` at each corner and sample; ``decision_over_nominal`` printed beside it
   * - R15
     - A decision LSB over 20 codes carries the mismatch of a few bits, so its seed spread at ss_cold
       fails trim_lsb on a sound bank.
     - high
     - The decision LSB spans about 200 codes (test currents at the flip code plus and minus 100);
       the 20-code value is printed as the local LSB.
     - trim bench ``decision_lsb_mv`` and ``local_lsb_over_noise``
   * - R16
     - A residual counted in codes times an LSB cannot see a wide step at the calibrated code.
     - medium
     - The residual holds the calibrated code and finds the windowed test current that flips the
       noiseless decision after a 0 and after a 1, and takes the worse.
     - top bench ``residual_sigma`` and ``memory_sigma``
   * - R17
     - A recovery budget for each bit's node fails the low bits of a sound bank, while the memory it
       stands for is small.
     - medium
     - The memory left by recovery is budgeted as the sum of 2^k exp(-T/tau_k) over the enabled bits.
     - trim bench ``tau_bit0_ns`` to ``tau_bit7_ns`` and ``recovery_memory_over_noise``
   * - R18
     - With the first cut's bias the nominal LSB/sigma at tt was 0.139, which misses trim_range at tt
       once the flip code moves by the bank's current alone, and the supply crossings moved it too.
     - high
     - The bias must hold LSB/sigma between 0.165 and 0.185 at every corner and crossing.
     - ``trim_range`` and ``trim_lsb`` at tt; ``make crossings``, whose results the design notes record

Third review: the drawn core
----------------------------

The drawn and extracted core of the second revision missed most transistor rows, and the third
revision of the plan answers it with a wider pair, compact banks, a stiffer bias and budgets judged
on extracted figures. Where a fix is not built yet, the row says so and the rows it affects stand
in ``signoff/pending`` with their best figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - The wiring puts 13.8 fF on each core node against 3.4 to 4.2 fF of pair gate, so sigma_n falls
       by about a third and LSB/sigma_n rises to 0.27 to 0.37, while a smaller unit would leave
       trim_range at ss_cold without margin and the bank slower still.
     - high
     - A pair about five times wider that dilutes the fixed wiring, a unit current scaled with it,
       and every budget judged on the extracted core with sigma_os/sigma_n taken from the flip codes.
       The wider pair is not built yet.
     - ``trim_lsb``, ``trim_range`` and ``core_lsb`` on the extracted core; trim bench
       ``out_a_extracted_ff`` against ``pair_gate_ff`` and ``offset_over_noise``. The compact core
       still carries 13.2 fF on out_a (``out_node_capacitance`` in ``signoff/pending``)
   * - R20
     - A pair four times larger still leaves sigma_os/sigma_n near 7.8 at ss_cold against 7.5, and
       8.4 if the pair block's own wiring doubles.
     - medium
     - A pair of about five times the first cut's gate area, sized at ss_cold, with the pair block's
       own wiring on out_a held to 4 fF. Not built yet.
     - trim bench capacitance figures and ``offset_over_noise``; the sizing waits for the wider pair
   * - R21
     - Each bit's units spread over four quadrants put trunks and jogs on every source node, so at
       ss_cold tau_0 reached 14 ns against a 10 ns precharge, the memory 4.6 sigma_n, and
       calibration ended up to 37 sigma_n from the balance.
     - high
     - Each bank drawn compact about its own centre line, cascodes and the low bits at the centre,
       the high bits in symmetric halves of units with shared drains, bank B the mirror of bank A.
       Built: in the whole run of the compact core the recovery memory at ss_cold fell from 2.85 to
       0.14 to 0.27 sigma_n, still above its budget of 0.05 until the larger unit current of the
       wider pair.
     - trim bench ``tau_bit0_ns`` to ``tau_bit7_ns``, ``recovery_memory_over_noise`` and
       ``memory_over_noise`` (row ``memory``); top bench ``residual_sigma`` (row ``residual``)
   * - R22
     - Limits on each bit's recovery time constant fail a sound bank whose low bits are slow but
       carry little current.
     - medium
     - The budget is the memory left by recovery, the sum of 2^k exp(-T/tau_k), at 0.05 sigma_n, with
       every tau_k printed.
     - trim bench ``recovery_memory_over_noise`` and ``tau_bit0_ns`` to ``tau_bit7_ns``
   * - R23
     - The reset drive holds vbias at a replica's level up to 9 mV from its operating level, and the
       switches that open at the ``rst_n`` edge kick it, so the bias drifts through the calibration.
     - high
     - A bias whose own reference settles the hold capacitance within the minimum reset time, or a
       reset-only drive that ends on a phase of its own well before the release, with nothing
       switched at the ``rst_n`` edge unless its charge is compensated. Not built yet.
     - top bench ``vbias_settle_ns`` and ``vcasc_settle_ns`` (``bias_settling`` in
       ``signoff/pending``); the unit current's drift after release is not printed yet
   * - R24
     - A pair grown in length keeps its transconductance and raises the node capacitance, so the
       slowest of 2,000 noisy bits at ss_cold takes about 11 ns against 8 ns.
     - medium
     - The pair grows in width at L = 0.3 um. Waits for the wider pair.
     - row ``resolve`` and trim bench ``tau_ns``
   * - R25
     - One top run on the drawn core costs about 7.2 ms a time point, so the sign-off runs near an
       hour before the model, the flow and the remaining faults are added.
     - medium
     - The CPU budgets stay (top 150 s, trim 120 s, 8 runs side by side) with their levers named:
       the bias's share of the device count and the points per cycle.
     - ``top_cpu_s`` and ``trim_cpu_s`` of every run and the clean-clone wall time, recorded in the
       design notes (``top_cpu`` in ``signoff/pending``)
   * - R26
     - The circuit fault ``bit6_fingers`` patches the schematic bank, which no bench simulates once
       every bench runs the extracted core, so it is not caught.
     - medium
     - Plant the circuit fault in a block that stays schematic, or as one slip made in both the
       schematic and the layout script. Not built yet.
     - the fault's own entry, listed as not caught in ``signoff/pending``
   * - R27
     - At ss_cold sample 1 the balanced point's DC sweep does not converge on the extracted core, so
       that sample gives no figures in either bench.
     - medium
     - A start of the balanced point that converges for every sample, with ngspice's transient
       fallback still refused.
     - every row's sample 1 at ss_cold in the trim and top benches, which give figures since the
       balance, noise and search decks start from every bias node of the precharged core
   * - R28
     - With a DC offset of zero the drawn core flipped at +47.6 (tt), +84.0 (ss_cold) and +43.4
       (ff_hot) codes, from the unequal wiring of the two core nodes, a third of the trim range
       that trim_range cannot see.
     - high
     - Every device and wire on out_a and out_b drawn mirror-exact, clock and trim lines included,
       and the nominal flip code held within 15 codes at every corner. Not met yet: the compact core
       flips at +50, +89 and +47, and pre_n couples 0.49 fF to out_a against 0.19 fF to out_b.
     - trim bench ``flip_after_one`` and ``flip_after_zero`` in the nominal run of each corner, and
       ``cal_fail`` in the top bench
   * - R29
     - Noise that starts at the release misses the non-overlap gap and the first moments after it,
       which the decision sees, and overstates the trim's resolution by about 40%.
     - medium
     - The injected noise opens at the falling clock edge, before ``pre_n`` rises; the spread of
       noisy decisions around the flip code is to be compared with the model's noise, outside CI.
     - top bench noise windows from the falling edge; the decision-noise comparison waits for the
       model

Found on the compact core
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R30
     - A code changed in the decision's precharge pulled the node up to 14 units harder than held,
       so calibration settled two codes low.
     - high
     - Drivers below the band, own gate lanes, wide PMOS.
     - sequences bench ``window_balance``; top ``code_change_sigma``
   * - R31
     - A pair held at its balance resolved too slowly at ss_cold; only calibrations that missed
       the balance met the resolve row.
     - high
     - Pair PMOS widened from 0.5 to 1.4 um.
     - held bench ``resolve_balanced``
