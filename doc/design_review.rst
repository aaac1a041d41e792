Design review
=============

The plan was reviewed before design work by readers who had no part in it and worked concrete
cases through it. Each fault below has its failing case, its severity, the fix now in the design,
and the test or run that covers it. Findings R1 to R10 came from the first review of the plan,
C1 to C5 from a second reading of the plan and the specification. Where a fix belongs to a part
that is not built yet, the rule is carried into that part's description and the part is on
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A retiming latch transparent while its own speculative latches track passes the tracking
       mux output to the other half's select, so PRBS7 fails at every corner.
     - high
     - Each retiming latch is transparent while its own speculative latches hold
       (``cells/dfe_core.sp``).
     - ``benches/loop.sp``: both halves with crossed selects, PRBS7 with h1 near the top of the
       DAC, at tt and ss; the lane bench at every corner.
   * - R2
     - DAC current during hold fights the hold pair, so 120 mV of h1 is out of reach and the
       mV per code follows the hold gain.
     - high
     - ``latch_dac`` is steered by the latch clock and flows only while its latch tracks. The h1
       full scale is sized at ff and -40 C, the offset step at ss_lowr.
     - The ``dac`` bench finds each threshold from clocked decisions at every code; the lane's
       DC step deck and ``tests/test_dac_polarity.py`` run the clocked cell.
   * - R3
     - Tails mirrored from a fixed current move every I*R drop with poly resistance, and the CTLE
       output falls to 1.04 V at ss, starving the latch clock pair.
     - high
     - Replica bias holds I*R to a fraction of the supply; lvt sample and clock pairs; levels set
       from the model's VGS and VDSAT.
     - ``benches/sizing/ctle_op.sp`` and ``benches/sizing/latch_op.sp`` print VDS - VDSAT of
       every tail and pair at ss and ss_lowr and fail below 50 mV.
   * - R4
     - With gate gain 1.2 alone the latch time constant is about 250 ps at ss_lowr and a 25 mV
       half eye takes longer than 1 UI to resolve.
     - high
     - Hold-loop gain A >= 2.2 and output RC <= 50 ps at ss_lowr, recorded in the sizing tables.
     - ``benches/loop.sp`` prints clock-to-output and set-up slack at tt, ss and ss_lowr.
   * - R5
     - One divided clock cannot keep 150 ps from every edge of both half-rate streams, and a
       divider in the clock path moves by hundreds of ps over corners.
     - high
     - An alignment latch on the odd half; the first deserialiser stage samples with the
       undivided ``ck1600``; the divider is synchronous.
     - The lane bench prints ``sample_margin_even_ps`` and ``sample_margin_odd_ps``.
   * - R6
     - The sequencer's reset stopped the divider that clocks the sequencer, so start-up
       deadlocked.
     - high
     - ``clkdiv`` is reset by power-on reset only. The registers and watchdog run on ``pclk``.
     - Comes with the logic (cocotb cases with and without the bench clock).
   * - R7
     - A self-synchronising checker locks on an all-zero stream, so a dead lane reports no errors.
     - high
     - Lock needs a non-zero state and a run of matching words; stuck or unbalanced words count
       as errors.
     - ``rx_prbs_chk`` unit tests; the margin scan counts a word out of lock as 32 errors, and
       the logic bench refuses a scan step out of lock with no errors (``benches/logic.py``).
   * - R8
     - A source behind a 100 nF coupling capacitor that starts on a bit shifts the whole run by
       half the swing.
     - high
     - Every coupled source starts at its mean; the lane script checks the mean differential at
       the termination and both latch clocks before it counts bits.
     - ``tests/test_lane_mean.py``: a driver that starts on a 1 fails the check, one that starts
       at its mean passes.
   * - R9
     - Live data through a 100 Ohm calibration short makes each vote near the trip point a coin
       toss.
     - high
     - ``cal_short`` is at most 50 Ohm at every corner; the input is quiet during calibration;
       votes either side of the result must be near unanimous.
     - ``benches/sizing/cal_short_ron.sp`` for the resistance; the vote rule comes with the logic.
   * - R10
     - Offset rows with samples and no corners run at typical only.
     - medium
     - The offset rows run 30 samples at all four corners.
     - Comes with the offset bench.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A DAC of one h1 sign wired crossed on the -h1 latch also reverses that latch's offset
       code, so calibration forcing and trim searches run the wrong way on two latches.
     - high
     - ``latch_dac`` has separate h1 pins (``hp``, ``hn``) and only those are crossed. A higher
       offset code favours a 1 on all four latches.
     - ``tests/test_dac_polarity.py`` checks the offset direction on the plain and the crossed
       connection, and the h1 direction of each, in transistors at tt.
   * - C2
     - The odd half delivers the earlier bit of each pair, so a gearbox that puts even first
       scrambles every word.
     - high
     - The serial order is ``d_odd[0], d_even[0], d_odd[1], d_even[1]`` and so on.
     - The lane script interleaves odd first (``tests/test_measure.py`` shows that the other
       order gives errors). Replaying lane words through ``rx_gearbox`` comes with the logic.
   * - C3
     - Deserialiser outputs that change on the rising ``clk200`` edge race the logic's input
       flops behind a routed clock tree.
     - high
     - The deserialiser outputs change at the ``ck1600`` edge nearest the falling ``clk200``
       edge, and the logic samples them on the rising edge.
     - ``benches/sizing/deser_*.sp`` print the time from output change to rising ``clk200``.
       The lane's ``output_setup_ns`` and ``output_hold_ns`` over the corners set the input
       delays of ``d_even`` and ``d_odd`` in ``flow/constraint.sdc`` (``doc/flow.rst``), and the
       routed logic meets set-up and hold there at the slow and fast corners.
   * - C4
     - The h1 search starts before the host sends PRBS, so early codes count as errors and the
       chosen code is off by several steps.
     - high
     - After calibration the sequencer waits, with its own time-out, for the host to set a
       PRBS-running bit in ``rx_regs``, then sweeps from code 0.
     - Comes with the logic (a late-host case in the cocotb bench).
   * - C5
     - An eye figure that assumes perfect h1 cancellation hides a wrong h1 code.
     - high
     - ``spec_eye_mv`` is twice the smallest signed distance from a sample to the threshold of
       the latch in use, at the h1 code in use.
     - ``model/measure.py`` and ``tests/test_measure.py`` (a deliberately wrong code shrinks the
       eye). The model side comes with the model.

Review of the first lane
------------------------

The first lane was read as a design review, with the lane run again at tt and ss and its figures
recounted from the raw waveforms. The recounts agreed with the printed figures. The faults below
were found and are mended as shown.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The lane took its h1 step from a DC sweep of a tracking latch, in half-differential
       volts. At tt that is twice the clocked step, and the two errors cancelled.
     - medium
     - The lane and the model take their thresholds from clocked decisions with the lane's own
       latch clock path, in differential volts at the latch input (``benches/dac.py``).
     - The known-answer test of the threshold's units in ``tests/test_dac.py``; the lane prints
       ``model_h1_threshold_mv``, the clocked threshold of the code in use.
   * - L2
     - The DFE never decided a bit in the lane. At the specified channel every h1 code is
       error-free, so the +h1 and -h1 latches agreed on every decision.
     - high for the DFE claim
     - The loop bench, the one run that drives the select path, is a row of the project's own at
       every corner. The lane prints, per half, the decisions where its two latches disagree.
       The model and the lane state the eye at the code in use beside the eye at the ideal code.
     - ``loop_errors`` and ``loop_delay`` rows; ``lane.dfe_decisions_even`` and
       ``lane.dfe_decisions_odd``; ``model.spec_eye_ideal_mv``.
   * - L3
     - The ``dac`` bench clocked its latch with 0.6 Vppd from a bench source, while the lane
       delivers 0.89 to 1.24 Vppd through ``ck_buf``. At ff the top code then reached 126.9 mV
       against 120 mV.
     - high, thin margin
     - The ``dac`` bench clocks its latch through ``ck_buf`` from the bench clock, with the
       lane's loads on the clock outputs. The top code then gives 122.3 mV at ff, under the
       135 mV aim. A wider h1 step was tried and lost the top code's threshold at ss
       (``doc/failures/dac.rst``), so the aim stays open in ``signoff/pending``.
     - ``dac`` bench at every corner (``h1_range``, ``h1_zero``, ``h1_codes``, ``h1_monotonic``).
   * - L4
     - The pulse delay was measured from half an edge before the bit boundary, so the even
       latch clock landed 15 ps after the pulse peak, and the eye depended on where the bench
       put the clock.
     - medium, wrong figure
     - The pulse is referenced to the bit boundary, the model scans the eye over the sampling
       phase, and the lane places its clock at the model's best phase.
     - ``tests/test_pda.py`` (phase between samples); ``model.sample_phase_ps`` and
       ``model.eye_width_ps``.
   * - L5
     - Tests missed bugs they seemed to cover: swapped cursors, a doubled h1 code, an untested
       ``evaluate``, a polarity test that accepted a factor of 2.
     - medium
     - Known-answer tests on the code itself with bounds that catch a factor of 2.
     - ``tests/test_channel.py`` (cursors of a known pulse), ``tests/test_lane_evaluate.py``
       (errors, eye, energy, timing and latch disagreements of a synthetic run),
       ``tests/test_dac.py`` and ``tests/test_dac_polarity.py``.
   * - L6
     - A new user waited 11.5 minutes with no output, a wrong corner gave a traceback, the kit
       path defaulted to one machine's folder, requirements were unpinned, ``make eye`` rewrote
       a tracked plot, and the CI probe for ``python3-venv`` passed without it.
     - medium
     - A line per stage, corner names checked, ``PDK_ROOT`` required, pinned requirements,
       plots to ``build/``, and a probe that imports ``ensurepip``.
     - ``make lane``; ``python3 -m benches.lane --corner nokit`` prints one line.
   * - L7
     - README figures had a date but no commit, the sizing tables quoted stale loop figures, and
       the 150 ps sampling distance was enforced by nothing.
     - low
     - Results name the command and the commit; stale figures rerun; the sampling distance is a
       row.
     - ``sample_margin_even`` and ``sample_margin_odd`` rows.
   * - L8
     - The mean check before counting read 8.8 mV against its own 10 mV limit, because the
       channel's slow tail moves the mean of one PRBS7 period by several millivolts.
     - low, thin margin
     - The termination's mean is taken against its expected response, the linear sum of its
       symbol response for the bits sent, so the channel's tail cancels. It reads 0.05 mV for a
       correct start and 360 mV for a driver that starts on a 1 (tt).
     - ``tests/test_lane_mean.py``.

Review of the steps after the lane
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - #
     - Fault
     - Fix
     - Covered by
   * - S1
     - One step of work held training, the statistical eye, the crossed corners and the lane's
       cost.
     - The statistical eye and budget go with the margin scan; the crossed corners and the
       lane's cost go with the layout of the DFE core.
     - ``doc/crossed_corners.rst`` (each block's shortest bench at three crossings, and the
       ``h1_range_cold`` row); ``doc/lane_cost.rst``; ``doc/model.rst`` (statistical eye,
       noise and jitter, bathtub, budget); ``doc/margin_scan.rst``.
   * - S2
     - 120 offset samples at about 2 CPU-minutes each would fill CI, and a fault aimed at the
       offset or lane rows reruns them all.
     - Under 30 CPU-seconds a sample with the four latches in the same transients; faults aim
       at short benches.
     - ``fault_circuit_model`` aims at ``model_eye`` and ``fault_circuit`` at ``return_loss``
       (the ``term`` bench); the offset bench's CPU time per sample is in
       ``doc/offset_bench.rst``.
   * - S3
     - The offset DAC reaches about 45 mV against a half eye of about 200 mV, so a margin scan
       would report the DAC's ends.
     - A lower bound is reported, and the model's bathtub gives the margin.
     - Logic bench case ``margin_scan_tt`` (error-free over +-35.3 mV, reported as a bound) and
       ``make scan`` at tt (error-free over +-32.8 mV in transistors); ``tests/test_margin.py``
       (the reduction never reports the DAC's ends as edges); ``doc/bathtub.png`` carries the
       scan's points.
   * - S4
     - The latch output RC (66 and 85 ps against 50 ps) was left pending into the layout,
       which freezes the latch.
     - A third attempt (a cascoded DAC output) took 6 ps off at ss_lowr but made the DAC act
       after the hold edge, so it was dropped. The target stays unmet (61.5 ps at ss_lowr) and
       is a departure from the plan. The loop delay, at most 250 ps at every corner, stands
       instead and reruns on the extracted core.
     - ``loop_delay`` row, run on the extracted core at every corner; ``doc/layout.rst``
       (the first drawing gave 301 ps at ss, the second 216 ps); ``doc/failures/cml.rst``;
       ``signoff/pending``.
   * - S5
     - Nothing built the voltage and timing budget, and the CTLE's offset under mismatch had no
       source.
     - The offset bench prints the CTLE offset with the short open; the budget table comes with
       the statistical eye.
     - ``benches/offset.py`` prints ``ctle_offset_mv`` for each sample; ``model/budget.py`` and
       ``tests/test_budget.py``; the table is ``doc/budget.rst``.

Review of the third landing
---------------------------

The landing that built the logic, the model, the layout, the flow, the offset bench and the
margin scan was read as a design review. Rows T1 and T2 are closed by the offset trim's third
attempt, and the others by the repairs that followed it. T4 belongs to the long-reach mode and is
open until the CTLE offset trim is built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The trim search voted while the latch still held its last decision, so after the +31
       range vote it ended on the threshold seen after a 1. At ss without mismatch the trimmed
       ep latch was worse (5.72 mV) than untrimmed (4.82 mV).
     - high
     - Every search and check vote follows one preset word at −32 or +31. The binary search runs
       once after a 0 and once after a 1, and the trim is the rounded mean of the two picks
       (``rtl/rx_offset_cal.sv``, ``benches/trim.py``). The residual is the larger of the
       thresholds after a 0 and after a 1.
     - Offset bench at every corner, both thresholds printed for each latch: worst 7.40 mV over
       120 samples (``doc/offset_bench.rst``, Results); ``tests/test_offset_replay.py`` replays
       the preset sequence through the RTL on latches that remember their last decision, against
       ``benches/trim.py``; ``tests/test_trim.py``.
   * - T2
     - Code −1 sank 63 units and code 0 none, so under mismatch the threshold jumped by up to
       17 mV between them.
     - medium
     - One's complement: the pins carry sign and magnitude, ``rx_ctrl`` inverts a negative
       code's magnitude bits, and one switch pair steers the summed magnitude current to ``qp``
       or ``qn``, so codes 0 and −1 sink nothing (``cells/latch_dac.sp``).
     - ``dac`` bench thresholds at codes −2 to +2 (``offset_code_*_mv``, equal at −1 and 0 to
       the bench's 0.4 mV resolution at tt); ``benches/sizing/dac_current.sp`` at four corners;
       ``tests/test_latch_dac_code.py`` (cell currents at seven codes) and
       ``tests/test_link.py`` (pin mapping); the offset bench.
   * - T3
     - The latch remembers its last decision by 1.6 to 3.9 mV at ss, because the h1 clock pair and
       its replica load the latch outputs (output RC 79.3 ps with the DAC against 64.6 ps without).
     - medium
     - The trim no longer doubles the memory (T1), and every threshold that matters is taken
       after a 0 and after a 1. The h1 clock pairs shrink or get a cascode when the DFE core is
       next revised.
     - ``latch_output_rc`` in ``signoff/pending`` with its three attempts
       (``doc/failures/cml.rst``); ``dac`` bench ``dac_memory_mv``; offset bench
       ``residual_after_zero_*`` and ``residual_after_one_*``.
   * - T4
     - The CTLE's own offset (sigma 10.4 to 11.4 mV, worst 22.4 mV) is not trimmed, so 3 sigma
       comes off every eye in the budget.
     - low at the specified channel, high for long reach
     - CTLE offset trim through a second short at the CTLE inputs and a CTLE DAC, built with the
       long-reach mode (``../shared/architecture.md``, CTLE offset trim).
     - Open. ``doc/budget.rst`` carries the 3-sigma term until then.
   * - T5
     - The ``dac`` bench drove the latch from a 50 Ohm source at a fixed 1.375 V, where the lane's
       latch sees the CTLE's loads at 1.39 to 1.54 V.
     - low to medium
     - The bench drives the pads through ``pad_esd``, ``term``, ``ctle`` and the open
       ``cal_short`` as in the lane, and reads each level at the latch inputs
       (``doc/sizing/latch_dac.rst``). The model stage's thresholds come from the same deck.
     - ``dac`` bench at every corner (``h1_top_mv`` 150.97, 173.65, 137.68 and 174.74 mV at tt,
       ss, ff and ss_lowr against 120) and ``dac_top`` at ss and −40 C (120.85 mV against 120),
       so the h1 DAC was not widened; the lane and model print ``h1_threshold_mv`` (clocked) beside
       ``h1_threshold_line_mv`` (the line training used).
   * - T6
     - CI spent 288 CPU-minutes on eight cores, and the lane bench repeated the model bench's
       whole stage at every corner.
     - high
     - One thread for numpy and scipy in every bench process; the model stage runs once per
       corner (``sim/stage_cache.py``); a 143-bit lane; the ``dac`` bench's tighter search and
       KLU; the loop deck's solver and step and the core deck's step; a smaller core for the
       flow; the circuit-model fault on the ctle bench; the tests and both configurations side
       by side. Then trapezoidal integration for the offset bench (17.5 ps), the front-end pulse
       (4 ps) and the whole lane (15 ps); coarse brackets for the ``dac`` bench's h1 codes between
       its ends and 1 mV for the model stage's thresholds; six crowded cells left out of the
       flow's synthesis and one pin access point a pin.
     - ``doc/ci_cost.rst``, made with ``python3 -m sim.ci_cost`` from the clean-clone ``.ci/run``
       of c90b645, which printed 108.8 CPU-minutes and took 19.0 minutes on eight cores.
   * - T7
     - The h1 search read an error count that had saturated during a link outage.
     - medium
     - ``rx_h1_search`` clears the checker's count when it starts.
     - Logic bench case ``retrain_outage`` (the same error-free range, 11 to 29, after the outage
       as in a fresh training; fails on the old logic).
   * - T8
     - ``h1_none``, ``h1_first`` and ``h1_last`` survived a new training run.
     - low to medium
     - The sequencer pulses a start when training leaves idle, and the calibration and the search
       clear their flags and results on it.
     - Logic bench case ``restarts`` (each run shows only its own flag; fails on the old logic).
   * - T9
     - A check code clamped at the end of the range flagged an in-range latch as noisy.
     - low
     - A check code beyond −32 or +31 is skipped (``rx_offset_cal`` and ``benches/trim.py``);
       ``doc/logic.rst`` states the reach, 31 steps either way.
     - Logic bench cases ``cal_reach_inside`` (trims, no flag) and ``cal_reach_beyond`` (out of
       range on that latch alone); the replay test with an edge case.
   * - T10
     - Figures from older runs stood as inputs: the flow's input delays, the logic bench's pulses
       and DAC table, README slack, and a machine's folder in ``doc/budget.rst``.
     - low
     - ``python3 -m benches.logic --inputs-from build/signoff/rx/spec`` writes the logic bench's
       inputs from a sign-off run and names it (that of 8bd2343); the flow's delays are named
       values taken from the lane's printed output timing, the least of the runs of 3feca01 and
       8bd2343; the budget names its run only (c90b645) and its command no folder.
     - The generated files' first lines, ``flow/constraint.sdc``, ``doc/flow.rst`` and the
       README, each naming the clean-clone run they come from.
   * - T11
     - A new user met a logic bench that exited 0 after a failed replay, tracebacks on garbled
       input, no ``make help``, progress lines with the previous stage's CPU time, an eye plot
       titled PRBS7 over appended patterns, and tests that could not catch set-up and hold swapped
       or ``h1_first`` and ``h1_last`` wrong.
     - low
     - Each mended: the logic bench exits 2 when a case can't run and gives one line on a bad
       input; ``make help``; start and end lines with each stage's own CPU time; the plot title
       names the patterns; the README explains the two cell counts.
     - ``tests/test_logic_bench.py``, ``tests/test_lane_evaluate.py`` (unequal set-up and hold in
       both orders), the mission case's check of ``h1_first`` 0 and ``h1_last`` 31.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Settled top h1 code 122.4 mV (ss) and 124.0 mV (tt) at 1.71 V and −40 C, because the
       2.75/0.5 step lost current against the tail when cold.
     - medium
     - A 3.1/0.75 h1 step.
     - Rows ``h1_range_cold`` and ``h1_range_cold_tt``.
   * - F2
     - Training started before the input common mode settles (1.9 ms time constant at ss)
       calibrates wrongly or fails.
     - medium
     - Datasheet: set CONTROL[0] 10 ms after power-up.
     - ``doc/datasheet.rst``, Training sequence.
