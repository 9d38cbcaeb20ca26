Design review
=============

The plan was reviewed twice before and during the first transistor circuit, each time from the
specification and the plan alone. The table keeps every finding that held, with the case that fails, its
severity, the fix and the test or run that covers it. Rows R1 to R8 come from the first review and S1 from
the second. The drive of the pseudo-resistor as built differs from the plan, so its description
(doc/pseudo_resistor.rst) was reviewed once more, from the specification and that description alone,
and rows P1 to P5 hold what that review found. Figures name the run that made them. ``make test`` is the whole sign-off run on the schematic,
``make pr-bench`` runs the pseudo-resistor block bench (``pr_block``) at tt, ss_cold and ff_hot, and
``make gmin`` repeats the ac and settle benches at tt with gmin lowered to 1e-16 S.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - With the code current entering the drive once, the corner scales as code + 1 and spans 16 to 1,
       so code 15 falls under 10 Hz once code 0 is placed for its own row.
     - The code current sets the current of the two series diodes that take the gate below the
       averaging pair, so the segment current goes as (code + 1) squared.
     - Rows hp_code0, hp_code15 and their mismatch rows (``make test``). ``pr_block`` prints a tuning
       ratio of 209 at tt, 281 at ss_cold and 69 at ff_hot. The plan's budget of 100 is missed at ff_hot
       and stands in the pending list.
   * - R2
     - high
     - One gate at the average of the chain's ends lets the end segments' drive move by a quarter of
       the swing, and THD reaches 3 to 7% at ff_hot.
     - Eight segments, each with its own averaging pair on its own end nodes.
     - Row thd at every corner, 0.44 to 0.54% (``make test``). ``pr_block`` gives a large-signal to
       small-signal conductance ratio of at most 1.18 at 300 mV (ss_cold, code 0).
   * - R3
     - high
     - A weak-inversion pair's common node is a soft extreme of its gates, 127 mV off at 300 mV, which
       multiplies the conductance at the peaks.
     - With eight segments each pair sees at most 37.5 mV, for an error of about 5 mV.
     - Row thd and the ``pr_block`` conductance ratio, as for R2.
   * - R4
     - high
     - At ss_cold with vout at vref + 300 mV, stacks of followers and pair do not fit in 1.62 V.
     - All drive devices are low-threshold PMOS with their wells on their own sources. Separate
       followers did not fit either, so the pair's two devices serve as the followers of the end nodes.
     - ``pr_block`` headroom at ss_cold: 0.086 V on the segment tail at code 0 and 0.047 V on the
       code sink at code 15, against the 0.1 V of the plan. This is open and listed as pr_headroom in the
       pending list. Row thd at ss_cold is met (0.49%).
   * - R5
     - high
     - ngspice's default gmin of 1 pS across each junction is as large as the pseudo-resistor's
       conductance at code 0 and hides both the corner and the leakage.
     - Every bench runs with gmin of 1e-15 S, set in the sign-off configuration.
     - ``make gmin`` at tt, results below.
   * - R6
     - medium
     - At code 0 most of an offset left at release still decays between 2 and 200 ms, so a 10 mV
       release step and a 20 mV leakage drop break the 20 mV band.
     - S1 and S2 are equal transmission gates on the two inputs, PR' is a copy of PR, and S3 holds vout
       at vref in power-down while C1 keeps the electrode offset.
     - Row settle at every corner, both codes and both offset signs, at most 0.099 ms (``make test``).
       ``make settle-mismatch`` runs 24 mismatch samples at tt, code 0 and an offset of +300 mV: the
       settling time lies between 0 and 0.092 ms (sigma 0.031 ms), and no sample fails.
   * - R7
     - medium
     - The corner budget was not placed by corner, so code 0 could reach 2.4 Hz or code 15 fall to 7 Hz
       with every budget line held.
     - Each code is judged at every corner.
     - Rows hp_code0 and hp_code15 at four corners (``make test``). Code 0 is highest at ff_hot (1.41 Hz),
       not at ss_cold, because the threshold cancellation is imperfect there. The spread at code 0 is
       9.5 times against a budget of 2 (hp_spread in the pending list).
   * - R8
     - medium
     - The pseudo-resistors' noise goes as the square root of corner times temperature, over its share
       at 2 Hz and 70 C.
     - The code 0 corner is held low.
     - Row noise at every corner, at most 14.2 uVrms at ff_hot (``make test``).
   * - S1
     - high
     - Fast settle does not reset the pseudo-resistor's inner nodes. A window that ends with vout at
       vref + 300 mV leaves charge on them, which reaches the inverting node after release.
     - In power-down every segment gate of PR and PR' is pulled to vss, so the segments conduct and the
       inner nodes follow the shorted ends.
     - Row settle_window of the project's own configuration: the first window ends with vout 288 mV
       above vref (tt), the second enable follows 1 ms later, and the output settles in at most 0.092 ms
       at every corner (``make test``). In a scratch copy of the tt run with the reset devices removed,
       the output drifted 1.5 mV between release and 200 ms, against 0.04 mV with them. The case holds,
       though it is about ten times smaller here than the 18 mV of the hand estimate.
   * - P1
     - high
     - In power-down every resistor device of PR' is fully on and holds channel charge. After enable
       that charge drains onto the non-inverting input, estimated at 40 mV, and the output then decays
       with the slow time constant and breaks the 20 mV band.
     - None needed. The description left out S2, which ties the non-inverting input to vref for the
       whole hold, after the gates of PR' have settled.
     - Row settle at every corner, code 0 and 15, both offset signs, at most 0.099 ms (``make test``).
   * - P2
     - medium
     - Code 0 at ff_hot lies 3.7 times above code 15 / 256, a conductance that does not follow the
       code. The review suspected leakage of the reset device out of the gate node.
     - A scratch run with the reset device lengthened from 0.5 to 4 um moved the code 0 corner at
       ff_hot by 0.6% only, so its leakage is not the cause, and the change was not kept. The code 0 corner
       at ff_hot (1.41 Hz) meets its row of 2 Hz but misses the plan's 1.2 Hz.
     - Row hp_code0 (``make test``). Open as hp_code0_budget and hp_spread in the pending list.
   * - P3
     - medium
     - The code sink keeps 47 mV at ss_cold at code 15 with vout at vref - 300 mV, so it runs at about
       87% of its current and the output segment's conductance falls at the negative peak.
     - Not fixed yet.
     - ``pr_block`` at ss_cold. Open as pr_headroom in the pending list. Rows thd (code 0) and settle
       (code 15) are met at ss_cold.
   * - P4
     - low
     - At code 15 the pair current is the difference of the code tail and the code sink, two mirrors
       that mismatch.
     - The code current of a segment was taken down to about 0.3 nA a step before this review, against
       1.6 nA of fixed tail (design notes).
     - Rows hp_code15_mismatch, 36.0 Hz at the mean minus three sigma (``make test``), and
       hp_mismatch_sigma in the pending list.
   * - P5
     - low
     - With its gates at vss the chain is about 60 MOhm, which draws current in power-down if its two
       ends sit at different voltages.
     - None needed. In power-down S1 ties the inverting input to vout and S3 ties vout to vref, and S2
       ties the non-inverting input to vref, so both chains have equal ends.
     - Row powerdown (stretch), 2.1 nA at ff_hot (``make test``).

gmin sensitivity
----------------

``make gmin`` at tt gave these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - gmin 1e-15 S
     - gmin 1e-16 S
     - Change
   * - High-pass corner, code 0 (ac)
     - 0.29537 Hz
     - 0.29535 Hz
     - -0.01%
   * - Settling time, code 0, offset 300 mV (settle)
     - 0 ms
     - 0 ms
     - none

A settling time of 0 means that the output never left the 20 mV band, so that figure shows only that
neither run left it.

Pseudo-resistor block bench
---------------------------

``make pr-bench`` sweeps the voltage across one pseudo-resistor to plus and minus 300 mV with one end at
vref. The ratios are the large-signal conductance at 300 mV over the small-signal one, and the
headroom is the least voltage over the sweep across the segment tail and across the code sink of the
segment at the swinging end. The corner frequencies assume C2 alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Corner, code 0 (Hz)
     - 0.291
     - 0.167
     - 1.20
   * - Corner, code 15 (Hz)
     - 60.8
     - 47.0
     - 82.9
   * - Tuning ratio
     - 209
     - 281
     - 69
   * - Conductance ratio at +300 mV, code 0
     - 1.14
     - 1.18
     - 1.10
   * - Conductance ratio at -300 mV, code 0
     - 1.08
     - 1.10
     - 1.06
   * - Tail headroom, code 0 / code 15 (V)
     - 0.320 / 0.318
     - 0.086 / 0.091
     - 0.588 / 0.587
   * - Sink headroom, code 0 / code 15 (V)
     - 0.484 / 0.234
     - 0.241 / 0.047
     - 0.724 / 0.489
