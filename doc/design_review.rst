Design review
=============

The plan of Orcite was reviewed twice by reading and arithmetic only: once before any design work,
and once more after the first transistor cut showed that its trim bank acted by switched charge.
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
