Design review
=============

The plan was reviewed before and during the first transistor circuit, each time from the specification
and the plan alone, and the landed circuit was then reviewed with runs of its own. The tables keep every
finding that held, with the case that fails, its severity, the fix and the test or run that covers it.
Rows R1 to R8 come from the first review of the plan and S1 from the second. Rows P1 to P5 come from a
review of the first pseudo-resistor's description. Rows L1 to L6 come from the review of the first
transistor circuit, and rows D1 to D7 from a review of the changed drive (Pseudo-resistor),
read from the specification, the plan and that description alone.

Rows V1 to V15 come from a review of the signed-off amplifier with runs of its own, and rows W2 to W5
from a review of the revised plan for the inputs' junction leakage, read from the specification and that
plan alone. Row W1 of that review concerns the fully differential version, and its table is in the
section on that version with W6 and Y1, which gate the same rows, and the findings of a review of the
version as built.

Figures name the run that made them. Rows R1 to D7 keep the figures of the runs that closed them, on
the first chain of 64 units a side, and the present chain's figures are those of rows V1 onward, the
tables at the end and the README. ``make test`` is the whole sign-off run, with the drawn core
simulated from its extraction in every bench. ``make pr-bench`` runs the pseudo-resistor block bench
(``pr_block``) at tt, ss_cold and ff_hot, ``make gmin`` repeats the leakage benches at lower gmin,
``make settle-leak`` runs the leakage-difference settle case at ff_hot and fs_hot, and ``make
crossings`` runs the block benches and the ac bench at the seven corner crossings.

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
       averaging pair, so the segment current goes as (code + 1) to the power n + 1, about 2.3.
     - Rows hp_code0, hp_code15 and their mismatch rows (``make test``). ``pr_block`` prints a tuning
       ratio of 396 at tt, 432 at ss_cold and 237 at ff_hot (``make pr-bench``), and 216 to 441 at the
       crossings, so the plan's budget of 100 is met.
   * - R2
     - high
     - One gate at the average of the chain's ends lets the end segments' drive move by a quarter of
       the swing, and THD reaches 3 to 7% at ff_hot.
     - Eight segments, each with its own averaging pair on its own end nodes.
     - Row thd at every corner, 0.055 to 0.196% (``make test``). ``pr_block`` gives a large-signal to
       small-signal conductance ratio of at most 1.31 at 300 mV at the five corners (ss_cold, code 0)
       and 1.35 at the crossings sf_cold and fs_low_hot, against the plan's 1.3 (pr_large_signal in the
       pending list).
   * - R3
     - high
     - A weak-inversion pair's common node is a soft extreme of its gates, 127 mV off at 300 mV, which
       multiplies the conductance at the peaks.
     - With eight segments each pair sees at most 37.5 mV, for an error of about 5 mV.
     - Row thd and the ``pr_block`` conductance ratio, as for R2. Finding D2 works the remaining error out.
   * - R4
     - high
     - At ss_cold with vout at vref + 300 mV, stacks of followers and pair do not fit in 1.62 V.
     - All drive devices are low-threshold PMOS. Separate followers did not fit, so the pair's devices
       serve as the followers of the end nodes, and every well is on vdd (L1).
     - ``pr_block`` headroom at ss_cold: 0.094 V on the segment tail at code 0, and 0.042 V and 0.008 V
       on the code sink at codes 0 and 15, against the 0.1 V of the plan (``make pr-bench``). This is
       open and listed as pr_headroom, with the attempts in the design notes. Row thd at ss_cold is met
       (0.07%, ``make test``).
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
     - Row settle at every corner, both codes and both offset signs, at most 0.101 ms
       (``make test``). ``make settle-mismatch`` runs 24 mismatch samples at tt, code 0 and an offset of
       +300 mV and -300 mV: the settling time lies between 0 and 0.084 ms (sigma 0.017 ms), and no
       sample fails.
   * - R7
     - medium
     - The corner budget was not placed by corner, so code 0 could reach 2.4 Hz or code 15 fall to 7 Hz
       with every budget line held.
     - Each code is judged at every corner.
     - Rows hp_code0 and hp_code15 at five corners (``make test``). Code 0 is highest at fs_hot
       (0.607 Hz) and lowest at ss_cold (0.221 Hz), 2.75 times against the budget of 2 (hp_spread in
       the pending list). Code 15 spans 90.8 to 137 Hz. Mismatch rows of the project's own sit at fs_hot
       for code 0 (0.754 Hz at the mean plus three sigma) and at ss_hot for code 15 (51.6 Hz).
   * - R8
     - medium
     - The pseudo-resistors' noise goes as the square root of corner times temperature, over its share
       at 2 Hz and 70 C.
     - The code 0 corner is held low.
     - Row noise at every corner, at most 14.6 uVrms at fs_hot (``make test``), inside the plan's 16.6.
   * - S1
     - high
     - Fast settle does not reset the pseudo-resistor's inner nodes. A window that ends with vout at
       vref + 300 mV leaves charge on them, which reaches the inverting node after release.
     - In power-down every segment gate of PR and PR' is pulled to vss, so the segments conduct and the
       inner nodes follow the shorted ends.
     - Row settle_window of the project's own configuration: the first window ends with vout 288 mV
       above vref (tt), the second enable follows 1 ms later, and the output settles in at most
       0.093 ms at every corner (``make test``). With the first drive, in a scratch copy of the tt run with the reset devices removed,
       the output drifted 1.5 mV between release and 200 ms, against 0.04 mV with them. The case holds,
       though it is about ten times smaller here than the 18 mV of the hand estimate.
   * - P1
     - high
     - In power-down every resistor device of PR' is fully on and holds channel charge. After enable
       that charge drains onto the non-inverting input, estimated at 40 mV, and the output then decays
       with the slow time constant and breaks the 20 mV band.
     - None needed. The description left out S2, which ties the non-inverting input to vref for the
       whole hold, after the gates of PR' have settled.
     - Row settle at every corner, code 0 and 15, both offset signs, at most 0.101 ms
       (``make test``).
   * - P2
     - medium
     - Code 0 at ff_hot lies 3.7 times above code 15 / 256, a conductance that does not follow the
       code. The review suspected leakage of the reset device out of the gate node.
     - A scratch run with the reset device lengthened from 0.5 to 4 um moved the code 0 corner at
       ff_hot by 0.6% only, so its leakage is not the cause, and the change was not kept. The code-independent part
       came from the diodes leaving saturation at the fast hot corners (L1).
     - Row hp_code0 (``make test``): 0.53 Hz at ff_hot and 0.61 Hz at fs_hot, inside the plan's 1.2 Hz.
       The spread stays open as hp_spread in the pending list.
   * - P3
     - medium
     - The code sink keeps 47 mV at ss_cold at code 15 with vout at vref - 300 mV, so it runs at about
       87% of its current and the output segment's conductance falls at the negative peak.
     - Not fixed. The limit of the drive is worked out in the design notes.
     - ``pr_block`` at ss_cold, 0.008 V at code 15 (``make pr-bench``). Open as pr_headroom in the
       pending list. Rows thd (code 0) and settle (code 15) are met at ss_cold (``make test``).
   * - P4
     - low
     - At code 15 the pair current is the difference of the code tail and the code sink, two mirrors
       that mismatch.
     - The code current of a segment was taken down to about 0.3 nA a step before this review, against
       1.6 nA of fixed tail (design notes).
     - Rows hp_code15_mismatch, 56.5 Hz at the mean minus three sigma at tt, and
       hp_code15_mismatch_ss_hot, 51.6 Hz (``make test``). Sigma is 15.5% at tt against the plan's 10%
       (hp_mismatch_sigma in the pending list). Finding D5 works the amplification out.
   * - P5
     - low
     - With its gates at vss the chain is about 60 MOhm, which draws current in power-down if its two
       ends sit at different voltages.
     - None needed. In power-down S1 ties the inverting input to vout and S3 ties vout to vref, and S2
       ties the non-inverting input to vref, so both chains have equal ends.
     - Row powerdown (stretch), 3.4 nA at fs_hot (``make test``).

Review of the first transistor circuit
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - high
     - At fs_hot the code 0 corner was 5.98 Hz against 2 Hz and the noise 21.3 uVrms against 20. The
       kit's fs corner holds the fastest PMOS, the diodes of the drive sat at 12 mV, out of saturation,
       and the gate rose only 22 mV above the chain.
     - Every PMOS of the pseudo-resistor has its well on vdd, and the drive is built from two matched
       units (Pseudo-resistor, section Drive). The body effect keeps the diodes saturated at fs_hot.
     - Every row at fs_hot (``make test``): code 0 at 0.61 Hz, code 15 at 137 Hz, noise 14.6 uVrms.
       ``pr_block`` gives 0.45 Hz at fs_hot with a tuning ratio of 227 (scratch run of the block bench).
   * - L2
     - medium
     - At sf_cold the tail kept 40 mV and the code sink 30 mV, and the code 15 conductance fell to 0.78
       of its small-signal value at -300 mV.
     - The tail improved with a wider pair of small units. The code sink cannot reach 0.1 V at the
       slow cold corners with this drive, for the reason given in the design notes.
     - ``pr_block`` at sf_cold in the crossings record: 0.055 V on the tail and 0.021 V on the sink at
       code 0 (Corner crossings). THD at 30 mV is 0.070% at sf_cold. Open as pr_headroom.
   * - L3
     - medium
     - The thd and startup benches reached their operating point only through ngspice's transient
       fallback (at ss_cold), and so did the supply bench at tt.
     - The three benches start running, where the operating point converges. The startup bench then
       powers down for 290 us before the enable that it measures.
     - No fallback note in ``make test``. Each figure was run both ways at ss_cold before the change:
       startup 104.21 us from the fallback against 103.67 us from the running start, thd 0.067%
       against 0.069%, and supply at tt 3.0524 uA both ways.
   * - L4
     - medium
     - Mismatch ran only at tt, where code 0 has most margin.
     - Mismatch rows of the project's own, 24 samples, at the corner where each code is nearest its
       limit: code 0 at fs_hot and code 15 at ss_hot.
     - Rows hp_code0_mismatch_fs_hot, 0.754 Hz at the mean plus three sigma, and
       hp_code15_mismatch_ss_hot, 51.6 Hz at the mean minus three sigma (``make test``).
   * - L5
     - low
     - The code 0 corner spanned 40 times over the corners.
     - Re-measured after the drive was mended.
     - Rows hp_code0 at five corners, 0.221 to 0.607 Hz, 2.75 times (``make test``). Open as
       hp_spread against the budget of 2.
   * - L6
     - low
     - The crossings had not been run before the corners counted as closed.
     - ``make crossings`` runs each block's shortest bench and the ac bench at codes 0 and 15 at the
       seven crossings.
     - The record in Corner crossings, failures included. No row of the ac bench is missed at any
       crossing.

Review of the changed drive
---------------------------

The reviewer worked the cases by hand and with small numerical models, without circuit simulation, and
the rows below carry its figures where no run was made.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - high
     - At ss_cold and sf_cold with code 15 the code sink keeps little voltage even at vout = vref, and
       a 50 mV shift of threshold or body effect moves the code 15 corner from 114 Hz to 7 Hz, because
       a starved sink lowers Id and adds the unsunk current to Ip.
     - None needed on the evidence. The runs show the corner far from that edge at every corner and
       crossing.
     - Row hp_code15 at five corners, 90.8 to 137 Hz, and hp_code15_mismatch_ss_hot, 51.6 Hz
       (``make test``). Code 15 is 91 to 122 Hz at the seven crossings, 101.6 Hz at sf_cold
       (``make crossings``).
   * - D2
     - medium
     - The conductance grows with the voltage across a segment through sinh(v / 2 UT) and the pair's
       soft minimum, so the plan's 1.3 is missed at 300 mV, though THD stays small at code 0.
     - Not fixed. Sixteen segments of four units would bring the ratio to about 1.1 at twice the
       drive current, and are not drawn.
     - ``pr_block``: 1.31 at ss_cold (``make pr-bench``) and 1.35 at sf_cold and fs_low_hot
       (``make crossings``). Row thd, at most 0.196% (``make test``). Open as pr_large_signal.
   * - D3
     - medium
     - The code sink also starves at code 0 at the slow cold corners with vout at vref - 300 mV,
       because the body effect is largest at the bottom of the chain.
     - Not fixed. The budget is listed with its reason.
     - ``pr_block`` at ss_cold, 0.042 V (``make pr-bench``), and at sf_cold, 0.021 V
       (``make crossings``). Open as pr_headroom.
   * - D4
     - medium
     - After enable the segment gates rise from vss on the fixed tail current alone, estimated at
       about 0.6 ms at fs_hot, code 0, against a fast-settle hold of 0.49 ms.
     - None needed on the evidence. A gate that is late leaves the chain more conductive, which only
       speeds the recovery.
     - Rows settle and settle_window at fs_hot and ff_hot, codes 0 and 15, at most 0.101 ms
       (``make test``).
   * - D5
     - medium
     - The pair current is the difference of the tail and the code sink, so their mismatch is
       multiplied by about 6.5 in the code 15 corner.
     - Not fixed. The shared sink reference would need about 100 um2 a device for 1% sigma.
     - Rows hp_code15_mismatch, 56.5 Hz, and hp_code15_mismatch_ss_hot, 51.6 Hz (``make test``).
       Sigma at code 15 is 15.5% at tt (hp_mismatch_sigma in the pending list).
   * - D6
     - low
     - The pair's gate capacitance to the well turns the chain into an RC line and raises the gain by
       0.2 to 0.3 dB near the corner, at codes 8 and 15 in the midband.
     - The pair uses the small unit, which cut the rise from 0.7 dB (design notes).
     - Row gain at codes 0 and 15, 20.22 to 20.39 dB, and rows function, 19.94 to 19.96 dB at 200 Hz
       (``make test``).
   * - D7
     - low
     - The description's exponent had the wrong sign, its law a missing factor, and its m the wrong side
       of the average at low codes.
     - The description was corrected.
     - Pseudo-resistor, section Drive.

Review of the signed-off amplifier
----------------------------------

The review ran operating-point probes, the ac bench at 80 and 85 C, a supply-rejection probe, the thd
bench from a settled start and a settle run with added current, on the schematic unless it says so.
The covering runs below are on the chain of one device a segment.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - high
     - Junction leakage set the inputs' operating point. At code 0, v(xp) - v(vref) was 39 mV at tt,
       421 mV at ss_hot and 327 mV at fs_hot, and the OTA's tail kept 180 mV at ss_hot. At 85 C it was
       655 mV at ss, the code 0 corner reached 1.28 Hz at ss and 1.78 Hz at ff, and the low-pass corner
       fell to 21 kHz.
     - One 0.42/20 um resistor device a segment, the eight forming one diffusion strip, and the input
       switches S1 and S2 as PMOS alone (the design notes, section "Inputs pulled off the reference by
       junction leakage").
     - Row input_common_mode at every corner, at most 50 mV: 26.99 mV at ss_hot, 22.10 mV at ff_hot and
       16.56 mV at fs_hot with 0.56 V or more on the tail (op, extracted). Rows gain_85c, lp_corner_85c,
       hp_code0_85c and hp_code15_85c at ss_hot, ff_hot and fs_hot: code 0 at 0.28 to 0.79 Hz, code 15
       at 106 Hz or more and the low-pass corner at 45.5 kHz or more (``make test``, extracted).
   * - V2
     - high
     - 0.1 pA more into xn moved vout by 14.4 mV between 3 and 201 ms at ss_hot, since the kit's
       mismatch varies thresholds only and no sample bounds a leakage difference.
     - As V1, and a settle case with a fifth of one chain's gross junction current added into xn.
     - Rows settle_leak, settle_leak_final and settle_leak_steady at ss_hot: 0.096 ms, -2.37 mV
       against vref at 200 ms and -8.16 mV at the operating point that the output drifts to
       (settle_leak, extracted), and 15.0 fA added, -2.48 mV at 200 ms on the schematic. ``make settle-leak``, extracted: 14.69 fA
       added, -2.73 mV at ff_hot and -2.62 mV at fs_hot, settled in 0.086 ms and 0.085 ms.
   * - V3
     - medium
     - The thd bench measured while the inputs still drifted after the switches opened at 1 ms, and
       reported 0.184% against 0.449% from a settled start at ss_hot.
     - The bench starts from a settled running state.
     - Row thd. ``make thd-start``: 0.052% from the settled start against 0.078% from the earlier start at
       tt, and 0.043% against 0.058% at ss_hot (extracted), the output's mean moving 0.11 mV at most over the
       measured cycles; with klu the same within 0.0001 percentage points.
   * - V4
     - medium
     - .noise leaves out the shot noise of the junction current, which ngspice's BSIM4 junctions do not
       make.
     - A noise-only source of 2qI at each input, with I the gross junction current on that input's
       network from the operating point of the same run.
     - Row noise. With the sources, 12.36 uVrms at tt and 13.67 uVrms at ss_hot against 12.35 and 13.34
       without them (noise, extracted), from 0.76 fA and 73 fA a side.
   * - V5
     - medium
     - The gain row reads the top of the chain's distributed RC rise, 20.39 dB at 2 kHz at fs_hot, code
       15, with no mismatch, and the documents placed the code 15 peak at 3 to 60 Hz.
     - A gain row over 24 mismatch samples at fs_hot, code 15, and the peak placed at 1.6 to 2.5 kHz
       in the README and the datasheet.
     - Row gain_code15_mismatch_fs_hot, 20.25 to 20.29 dB at the mean minus and plus three sigma
       (``make test``).
   * - V6
     - medium
     - In power-down the 1 uA reference still flowed into vss through the bias block's reference gate,
       and the powerdown figure read vdd alone.
     - The reference switch is one PMOS of 8/1 um on pd, every bench drives ibias from a PMOS mirror
       on vdd, and the mirror's output branch counts in the powerdown figure.
     - Row powerdown with the reference branch: 3.38 nA at fs_hot, of which 0.91 fA is the reference
       (supply, extracted). Row reference_compliance: 0.993 uA at ss_cold with 436 mV of drain headroom.
   * - V7
     - medium
     - The OTA's folding sinks were not common-centroid, with centroids 7.0 um apart in the l = 4 row
       and 15.3 um in the l = 20 rows.
     - A centre dummy in the l = 4 row and a four-by-four pattern in the l = 20 rows.
     - ``make layout`` prints a centroid offset of 0.000 um for both, LVS in ``signoff run
       signoff/lufba_core.toml`` passes, and the datasheet shows the core.
   * - V8
     - medium
     - Nothing covered the inputs from above, so chip-level met5 over the array would couple into xn
       and xp.
     - A met5 plate on vss over the capacitor array, the input spines and both pseudo-resistors.
     - The extracted core, with the plate, in every bench of ``make test`` and in ``signoff run
       signoff/lufba_core.toml``.
   * - V9
     - medium
     - One OTA length changed from 4 to 4.5 um shorted pd to ib_tail, since the core's wiring did not
       follow its blocks.
     - Every block's procedure returns its size and pin positions, and the core is placed and routed
       from them.
     - The upper folding sinks lengthened to 5 um in layout and schematic: DRC and LVS passed and both
       pseudo-resistors moved 17 um with the OTA's pins; with the layout changed alone LVS named the
       three changed devices (the design notes, section "Core placement from the blocks' pins").
   * - V10
     - medium
     - The model was judged on its high-pass corner alone, so a low-pass pole ten times too slow passed,
       and codes 1 to 14 of its large-signal law were interpolated.
     - Rows on the model's low-pass corner and passband gain, and the law fitted at each of the 16
       codes from block runs. The datasheet says what is still interpolated.
     - Rows model_lp and model_gain at every corner (model, ``make test``). In a scratch copy, gm
       divided by 10 gave about 90% on model_lp, and C1 4% high gave 0.35 dB on model_gain.
   * - V11
     - medium
     - The self-checking bench set the sequencer's hold count itself, so a default of 8 passed.
     - The bench instantiates lufba_seq with its own default.
     - Row seq_bench; the planted fault seq_hold_short fails it.
   * - V12
     - medium
     - The model mapped an unknown code to code 0 and an unknown pd or fs to power-down, silently, and
       took any STEP.
     - The output goes unknown with a warning on an unknown code, pd or fs, and a STEP longer than
       tau_l is refused.
     - Cases in the sequencer's bench (row seq_bench).
   * - V13
     - low
     - The datasheet put pd one to two clock periods after en and the baseline at 0.11 ms, while fs
       holds vout at vref until about 0.57 ms.
     - The enable table from the RTL and the settle runs, with the time the signal path is live, and the
       view of every figure named.
     - The datasheet's enable table: pd falls 61 to 92 us after en and the signal path is live 549 to
       580 us after en (RTL), the output back within 20 mV by 0.099 ms (settle, schematic).
   * - V14
     - low
     - The planted DAC fault reran the model bench at every corner, one of the longest parts of CI.
     - The fault is aimed at a code-table bench of the DAC alone and its own row.
     - Row idac_dnl (idac_codes): 5.09 LSB under the fault, in about 2 s.
   * - V15
     - low
     - Both settle checks compared the output with its own level at 200 ms, so an output held at a rail
       counted as settled.
     - The settle benches print the final level against vref.
     - Rows settle_final, settle_window_final and settle_leak_final, within 50 mV of vref
       (``make test``).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W2
     - high
     - The leakage budgets tracked the net current, while noise and imbalance follow the gross, and a
       source that cancels the net current adds its own shot noise.
     - A budget on the gross junction current at each input, 0.16 pA at the hottest corner, and the
       noise source and the settle case built from it. No cancelling source is used.
     - Rows junction_xn and junction_xp at every corner: 73.4 fA at the hot corners (op, extracted).
       Rows noise and settle_leak (V4, V2).
   * - W3
     - medium
     - gmin of 1e-15 S sits across every BSIM4 junction and adds current of the size of the budget.
     - The op, settle_leak, settle and settle_window benches run at 1e-17 S.
     - ``make gmin`` (its record gmin.txt): at 1e-18 and 1e-19 S the op and settle_leak figures move by
       0.17% at most.
   * - W4
     - high
     - Resistor devices at zero body bias beside a drive on vdd would carry hundreds of times the
       current that the drive sets.
     - Resistor devices and drive share the n-well on vdd, and the leakage is cut at the diffusion.
     - Rows hp_code0, hp_code15 and their mismatch rows (``make test``); the spread and the large-signal
       ratio stay open in the pending list with their figures.
   * - W5
     - medium
     - CI had used its 40 minutes before the new cases.
     - KLU for the transient benches, the leakage-difference settle case at ss_hot alone in CI and at
       the other hot corners in ``make settle-leak``, and the planted DAC fault on a short bench.
     - The clean-clone time in the README.


gmin sensitivity
----------------

``make gmin`` runs the op and settle_leak benches at ss_hot with gmin at their own 1e-17 S and at
1e-18 and 1e-19 S, and the ac bench at tt with the configuration's gmin at 1e-15 and 1e-16 S, and writes
every figure and its change to its record, gmin.txt. The settle decks set 1e-17 S themselves.

Pseudo-resistor block bench
---------------------------

``make pr-bench`` sweeps the voltage across one pseudo-resistor to plus and minus 300 mV with one end at
vref. The ratios are the large-signal conductance at 300 mV over the small-signal one, after the chain's
leakage current at zero volts is taken out, and the headroom is the least voltage over the sweep across
the segment tail and across the code sink of the segment at the swinging end. The corner frequencies
assume C2 alone. The figures are of the chain of one device a segment, from ``pr_block`` at each corner,
schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Corner, code 0 (Hz)
     - 0.286
     - 0.272
     - 0.327
   * - Corner, code 15 (Hz)
     - 131.0
     - 132.1
     - 127.9
   * - Tuning ratio
     - 458
     - 486
     - 392
   * - Conductance ratio at +300 mV, code 0
     - 1.25
     - 1.30
     - 1.27
   * - Conductance ratio at -300 mV, code 0
     - 1.21
     - 1.18
     - 1.15
   * - Tail headroom, code 0 / code 15 (V)
     - 0.294 / 0.291
     - 0.096 / 0.094
     - 0.522 / 0.521
   * - Sink headroom, code 0 / code 15 (V)
     - 0.249 / 0.046
     - 0.036 / 0.004
     - 0.527 / 0.268


Fully differential version
--------------------------

The rows below cover the fully differential version (signoff/lufba_fd.toml, schematic). W1, W6 and Y1
come from the reviews of the plan. Z1 comes from a review of the plan as built, read by one reviewer
from the specification, the plan's section on this version and a description of the built design's
departures from it (the capacitive common-mode sense with no dc path, the sense reset, the sink
reference copied inside the OTA and no third bias line), by hand calculation. F1 to F3 were found while
the benches were built. Figures are from ``signoff run signoff/lufba_fd.toml`` on the schematic unless a
row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - high
     - CMRR at 50 Hz is set by the chains' mismatch, so a mismatch-free CMRR bench cannot fail, and at
       code 15 the chains leave 30 to 46 dB.
     - The CMRR rows run on 24 fixed seeds at code 0, with one electrode's 51 kOhm parallel 47 nF
       unbalanced; code 15 is printed and not gated.
     - Rows cmrr_inphase and cmrr_quadrature at tt and fs_hot; the stretch row cmrr_code15, 18.4 to
       53.8 dB over the samples.
   * - W6
     - high
     - CMRR in dB is the logarithm of a magnitude that passes through zero, so mean minus three sigma
       reads 13.9 dB under the three-sigma point.
     - The bench prints the conversion as two signed parts, in phase and in quadrature with the input,
       and each is gated at three sigma about its mean within plus and minus 0.0007. The dB value is
       printed. The supply rejection is gated the same way.
     - Rows cmrr_inphase, cmrr_quadrature, psrr_inphase and psrr_quadrature, all missed and in the
       pending list with their figures.
   * - Y1
     - high
     - The chain is an RC line at 50 Hz, so its admittance mismatch, not G alone, sets the conversion,
       about 1.2e-3 at three sigma with the present chain.
     - Both signed parts gated (W6), and the admittance bench pr_admittance, which drives one chain and
       a second one on the DAC's other output with their far ends at ac ground, at 50 Hz, code 0.
     - pr_admittance at fs_hot over 24 samples: the chains' susceptance difference spreads 0.278 of G
       (stretch row pr_admittance_spread), and 0.481 at tt (``signoff sim signoff/lufba_fd.toml
       pr_admittance --corner tt --samples 24``). The conversion's three-sigma figures are 8.7e-4 in
       phase at fs_hot and -7.4e-4 in quadrature at tt (rows above).
   * - Z1
     - high
     - With S3 holding both outputs at vref through the fast settle as well, the OTA's inputs sat at
       vref while its outputs were clamped, so its offset was not stored on C2. At the end of the fast
       settle the differential output would step by (C1 + C2 + Cin)/C2 times the offset, 36 mV for a
       three-sigma offset of 3.2 mV, and settle would fail on 2 to 7% of channels.
     - S3 and S4 act in power-down alone, as planned, so the OTA is in unity feedback through the fast
       settle. The release step that had led to the change is removed at its cause: the common-mode
       pair's well is on vdd, not on its tail (Design notes).
     - Rows settle and settle_final at every corner, and ``make settle-fd-mismatch`` (codes 0 and 15,
       24 samples at tt, recorded in the section FD settle over mismatch samples). Row
       cm_phase_margin in both switch states. The well on vdd costs supply rejection (Design notes,
       and the pending list).
   * - F1
     - medium
     - The plan says ngspice draws no MIM mismatch, but the kit's combined models that sign-off loads
       give every cap_mim_m3_1 unit its own seeded area error (sw_mm_cmim, 0.47%·um, about 3e-4 for a
       unit of 15.6 um), so a bench that added a ratio error of its own would count it twice.
     - The cmrr bench adds none and takes the array's ratio error from the kit's draw in each sample.
       The kit's sky130_fd_pr__cap_mim_m3_1 model file carries a figure six times larger, which the
       sign-off models do not load.
     - Rows cmrr_inphase and cmrr_quadrature; without mismatch the bench gives 97.5 to 99.6 dB, the
       unbalanced electrode alone.
   * - F2
     - medium
     - The conversion's main axis lies near -25 degrees, not -47, and its in-phase part is the larger:
       over 24 samples the chains' susceptance difference spreads 0.48 of G at tt against 0.33 for the
       conductance difference. The OTA's common-mode pair, which feeds both folding nodes, adds about
       1.5e-4 in phase of its own.
     - Both parts are gated (W6), so neither can pass alone.
     - pr_admittance and the cmrr rows; the OTA's own part with both chains replaced by equal ideal
       resistors (scratch deck, fs_hot, six samples, with the pair's well on its tail).
   * - F3
     - low
     - The rule that places the CMRR rows at the corner where code 0 is highest does not pick the
       corner with least margin: ff_hot and ss_cold read 1.10e-3 and 1.07e-3 in phase against 1.11e-3 at
       fs_hot, within the samples' spread of one another.
     - The rows stay at tt and fs_hot as the review set them, and the other corners were run once.
     - ``signoff sim`` of the cmrr bench at ss_cold, ss_hot and ff_hot with 24 samples, before the
       common-mode pair's last change: in phase 1.07e-3, 8.5e-4 and 1.10e-3, quadrature -7.3e-4,
       5.8e-4 and 6.8e-4 at three sigma.

FD settle over mismatch samples
-------------------------------

``make settle-fd-mismatch`` runs the FD settle bench at tt, codes 0 and 15, 300 mV of differential and
300 mV of common-mode offset, over the 24 fixed seeds. No sample leaves the 20 mV band after enable
(settle_ms is 0 in all 48 runs), and the differential output 200 ms after enable lies within -5.12 to
5.29 mV at code 0 and -5.06 to 5.38 mV at code 15 (sigma 2.5 mV), which is the OTA's offset stored on C2
and carried through at unity gain. The run took about 14 minutes on six cores (schematic, commit
ad175c7 of the circuit).
