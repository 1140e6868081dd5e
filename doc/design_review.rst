Design review
=============

The plan of Orcite was reviewed before design work by reading and arithmetic only. Each finding below
gives the failing case found then, its severity, the fix carried into the design, and the test or run
that covers it. Where the covering part is not built yet, the row says so, and the part stands in
``signoff/pending``.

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
     - LSB/sigma targeted at 0.16 to 0.19 at ss_cold, bank current made to follow the core, other node
       capacitance kept below the pair's gate capacitance.
     - trim bench at all three corners (``offset_over_noise``, ``lsb_over_noise``, ``offset_over_range``)
   * - R2
     - Judging the largest single step against 0.2 sigma would need about 12,000 um2 of sources per side.
     - high
     - ``trim_lsb`` judges the nominal LSB over 510 codes; the largest step is printed beside it.
     - trim bench ``largest_step_lsb`` and ``smallest_step_lsb``
   * - R3
     - 255 repeated units put 35 fF of drain on each core node and change its capacitance with the code.
     - high
     - One source per bit behind its switch and a minimum cascode at the node, so eight drains whose
       capacitance does not depend on the code.
     - trim bench ``smallest_step_lsb`` (positive when every step moves the same way); the extracted
       capacitance figure waits for the drawn core
   * - R4
     - A NAND output latch loads the two core nodes differently after a 0 and after a 1, an offset of
       about 4 sigma that follows the last bit.
     - high
     - Matched inverters on both nodes, then a NOR latch that holds while both inverters are low.
     - trim bench ``flip_after_one`` and ``flip_after_zero``; top bench ``lag1_correlation``
   * - R5
     - A late bit runs through the step arithmetic with about 1 ns left at the slow Liberty corner.
     - high
     - ``rnd`` is the only flop on the bit; the next code is computed during precharge and passes
       through latches transparent while the clock is high; state registers use the falling edge.
     - logic test case with the bit 1 ns before the edge; ``flow_setup`` waits for the flow script
   * - R6
     - With repeated units a top run at ss_cold takes about 35 CPU-minutes, far past the CI budget.
     - high
     - One device per bit, 20 ps noise steps, a noise window of ten time constants after each release,
       and a run that stops after the closing sweep.
     - ``top_cpu_s`` of each top run, recorded in the design notes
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
     - vbias charges 1.5 pF from a few uA, so calibration could start on a moving bias.
     - medium
     - orcite_bias adds a matched branch four times larger while ``rst_n`` is low; the top bench starts
       from a supply ramp and releases reset at the minimum reset time.
     - top bench ``vbias_settle_ns``; it still exceeds the release time at tt and ff_hot, and the item
       stands in ``signoff/pending``
   * - S1
     - If the flip code after a 0 and after a 1 differ by about 2 sigma, calibration settles between them,
       bits repeat with probability 0.84, and the ones fraction and a residual against the mean flip
       code still pass.
     - high
     - Every cascode source is reset to VSS during precharge, so no bank node carries the last bit into
       the next decision. The residual is judged against the worse of the two flip codes, and the top
       bench prints the conditional entropy and repeat probability of ``rnd``.
     - trim bench ``memory_over_noise``; top bench ``residual_sigma``, ``conditional_entropy``; the
       model's conditional entropy waits for the model
