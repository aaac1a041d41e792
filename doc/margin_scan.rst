Margin scan
===========

The margin scan measures how far the decision threshold of the speculative latches can move from
its trimmed value before the lane makes errors. In mission the logic moves all four offset codes
by the same delta, the PRBS checker counts errors at each delta, and the host reads one result a
step and writes it to a log. ``model/margin.py`` reduces the log to the error-free band around the
trimmed threshold. The same log comes from the logic bench on the model and from ``make scan`` on
the transistor lane.

The offset DAC reaches about ±35 mV at tt (31 steps of 1.09 to 1.14 mV either way, clocked), while the half eye
at the specified channel and swing is about 200 mV. At the specified swing the scan therefore
finds no edge, and it reports a lower bound instead. The model's statistical eye
and its bathtub (Model document) give the margin itself. To show that the scan finds real edges,
both benches also run a stressed case with a lower driver swing.

Operation
---------

The register fields are listed in the Receiver logic document (MARGIN, STEP and STEP_ERR). A host
runs a scan as follows.

1. Wait for mission, then write MARGIN with the enable bit, the first and last delta and the
   stride. For example, first −40, last +40 and stride 4 give the 21 deltas −40, −36, …, +40.
2. Poll STEP until ``ready`` is set and the index is that of the step expected (0 first).
3. Read STEP and STEP_ERR, write the step's line to the log, and write MARGIN again with the next
   bit toggled.
4. After the last step, poll STEP until ``done`` is set, then clear the enable bit.

Each step restarts the checker, waits 8 words and counts 64 words, so it compares 2048 bits and
takes 0.72 us at 100 MHz, plus the host's reads. Between steps and after the scan the trimmed codes
are on the lane. A code that the delta would take past −32 or +31 is held at that end, and STEP
names the latch. Because a word out of lock adds 32 errors, a step at which the checker lost lock
never reads as error-free (design review, R7).

Threshold and sign
------------------

A higher offset code favours a 1, so a delta of +d codes lowers the threshold by d DAC steps
times the offset step. The offset DAC is one's complement (Latch DAC document, section Operation),
so a code c ≥ 0 is c steps, a code c < 0 is c + 1 steps, and codes −1 and 0 give the same
threshold. A delta that takes a code across them moves it one step less than its size, and at
delta −1 a latch trimmed to 0 does not move at all. The reduction and the CSV give every step as a threshold shift in mV from the trimmed
threshold, through the clocked offset step at the corner. When a latch's code was held at an end,
the step counts at the shift of the latch that moved least, so a clamped code never widens the
band. For example, with ep trimmed at +2 and a step of 1.14 mV, delta +30 moves ep by 29 steps only
and the step stands at −33.1 mV, not −34.2 mV.

Log
---

The log is a text file. Comment lines start with ``#``, and four of them are required header
lines. The first comment line names the command and commit that wrote the log.

==============================================  ==================================================
Line                                            Meaning
==============================================  ==================================================
``# corner: tt``                                corner of the lane
``# offset_step_mv: 1.14``                      clocked offset step, mV a DAC step
``# offset_dac: ones_complement``               how codes map to DAC steps (below)
``# trimmed: ep 0 en 1 op -1 on 0``             trimmed codes on the lane before the scan
``# steps: 21``                                 number of step lines that follow
``step -40 errors 0 bits 2048 saturated ep``    one step in the order run: delta, errors, compared
                                                bits, and the latches held at a code end (``none``
                                                if none)
==============================================  ==================================================

Logs of scans on the two's-complement DAC, before commit 06e323c, say ``twos_complement``, and
each of their codes is as many steps as its value. The three logs kept in ``tests/cases`` are of
that kind.

``read_log`` refuses a missing file, a missing or repeated header line, a step line in any other
form, a delta outside −64 to +63, a step with no compared bits, a delta given twice, a saturated
list that the trimmed codes do not give, and a step count other than the header's, so a truncated
log always fails.

Reduction
---------

``reduce`` sorts the steps by delta, so the order of the scan does not matter. The band is the run
of error-free steps that contains delta 0, so error-free steps beyond an errored one never widen
it. The scan must hold delta 0. On each side the band ends at its outermost error-free step. That
side is an edge when the next step beyond it errs. When the run reaches the last step of the scan
instead, the side is only a bound, and when both sides are bounds the result reads "error-free
over ±N mV", with N the smaller reach. The DAC's ends are therefore never reported as edges. An
edge is conservative by up to one step, and the result also gives the first errored step beyond
it. A step with errors at delta 0 gives no band.

``python3 -m model.margin LOG --csv CSV`` prints the result and writes the scan points for the
bathtub plot. The CSV starts with a comment line that names its generator, then the header
``threshold_mv,errors,compared_bits`` and one line per step, sorted by threshold.

Results on the model
--------------------

The logic bench (Receiver logic document, Testbench) runs three scans through ``rx_ctrl`` in
Icarus around the bit-level lane model at tt, with 1 mV rms of Gaussian noise at each latch input
and the clocked offset step of 1.14 mV. The figures are from ``signoff sim signoff/rx.toml
logic`` at commit 1654d83 with uncommitted changes (model, seed 1). The noise-free edges are those
of PRBS7 at the codes the logic chose, from ``margin.sequence_edges``. Each step compares 2048
bits, so a rate of order 1e-3 is the smallest that a step resolves.

=====================  =====================  ============================  ==========================
Case                   Lane                   Scan                          Result
=====================  =====================  ============================  ==========================
margin_scan_tt         tt pulse, 800 mVppd    −40 to +40 by 4, 21 steps     error-free over ±35.3 mV
                                                                            (a bound), noise-free
                                                                            edges +195.4 and −185.8 mV
margin_scan_stressed   tt pulse scaled to     −30 to +30 by 2, 31 steps     upper edge +27.4 mV,
                       100 mVppd, 6 mV CTLE                                 lower edge −13.7 mV,
                       offset (stressed)                                    noise-free +29.9 and
                                                                            −16.7 mV
margin_scan_abort      tt pulse, 800 mVppd    enable cleared after step 4   codes restored, no
                                                                            mission error after
=====================  =====================  ============================  ==========================

In ``margin_scan_tt`` the steps at +32 and beyond hold every code at +31, and those at −36 and
−40 hold them at −32, so the reach is 31 codes down (−35.3 mV) and 32 codes up (+36.5 mV). These
scans ran on the two's-complement DAC. On the one's-complement DAC a latch trimmed to 0 reaches 31
steps either way, and the logic bench has not been run on it yet. The
CTLE offset of the stressed case is not trimmed by the short, so it moves the band up by about its
own size and makes the two edges unequal. Its last error-free steps lie 2.5 and 3.0 mV inside the
noise-free edges, which is what 1 mV of noise over 2048 bits pulls in. The stressed log is kept as
``tests/cases/margin_stressed_model.log`` and its reduction is tested in both orders.

Results on the transistors
--------------------------

``make scan CORNER=tt`` runs ``python3 -m benches.scan --corner tt --jobs 3``. It runs the model
stage of the lane bench once (front-end pulse, clocked DAC thresholds, training in Icarus), then
the whole transistor lane of ``benches/lane.py`` at each delta, three runs side by side, each
with the trained codes moved by the delta (``--offset-delta`` of the lane bench). Every step sends
200 bits of PRBS7 and the model's two worst-case patterns, 256 bits in all, and compares 240 of
them with those sent. The whole-lane transient took 355 to 437 CPU-seconds a step (1.4 to 1.7
CPU-seconds a bit), and the whole scan 7393 CPU-seconds and 60 minutes on a shared machine. The logs are kept as
``tests/cases/margin_specified_tt.log`` and ``tests/cases/margin_stressed_tt.log``, and the scan
points as ``doc/margin_scan_tt.csv`` and ``doc/margin_scan_tt_stressed.csv`` for the bathtub plot.

The run was made from commit 757a773 with uncommitted changes, on the schematic (the listed cells
with the schematic DFE core, not the extracted one). Its cell netlist has the same devices as
commit 68e3987. The clocked offset step at tt was 1.094 mV a code, the trained offset codes were
0, and the h1 code was 15 at the specified swing.

The stressed case trains again on the model with the pulse scaled to a 120 mVppd driver, and the
lane then runs with that driver. We chose the swing on the model first, training the logic on the
tt pulse of ``tests/cases/`` scaled to each swing. At 160 mVppd the noise-free edges of the bits
sent were ±28 mV, too close to the reach of about ±34 mV, and at 120 mVppd ±25 mV. In the run
itself the h1 search picked code 4 (11.2 mV), and the model put the edges of the bits sent at
+26.7 and −26.8 mV.

===========  ====================  ==============================
Delta        Threshold shift (mV)  Errors in 240 bits
===========  ====================  ==============================
−30          +32.8                 0
−15          +16.4                 0
0            0                     0
+15          −16.4                 0
+30          −32.8                 0
===========  ====================  ==============================

The table above is the specified case at 800 mVppd, and the one below the stressed case at
120 mVppd. No code was clamped in either case.

===========  ====================  ==============================
Delta        Threshold shift (mV)  Errors in 240 bits
===========  ====================  ==============================
−28          +30.6                 107
−24          +26.3                 54
−21          +23.0                 37
−18          +19.7                 14
−12          +13.1                 0
0            0                     0
+12          −13.1                 0
+18          −19.7                 0
+21          −23.0                 4
+24          −26.3                 28
+28          −30.6                 51
===========  ====================  ==============================

=============  ============================================  =====================================
Case           Result                                        Model, noise-free edges of the bits
=============  ============================================  =====================================
specified,     error-free over ±32.8 mV, a lower bound (no   +204.0 and −204.9 mV
800 mVppd      edge within the DAC's reach)
stressed,      upper edge +13.1 mV (errors at +19.7 mV),     +26.7 and −26.8 mV
120 mVppd      lower edge −19.7 mV (errors at −23.0 mV)
=============  ============================================  =====================================

At the specified swing the scan confirms 32.8 mV each way on 240 bits a step, which is what the
DAC reaches from the trimmed codes. It is no estimate of a rate.

The stressed edges lie inside the model's, by 7.0 to 13.6 mV above and 3.8 to 7.1 mV below, while
the transistor lane's speculative eye at the sampling instant (53.2 to 54.4 mV over the steps)
agrees with the 53.5 mV between the model's two edges. We looked at the latch-input samples of the steps on either side
of each edge. At delta −18 the bits that failed were 1s after a 0, whose sample at the latch
clock's crossing was still 8.5 to 9.9 mV above the shifted threshold, and at delta +21 they were
0s after a 1 with 4.7 to 5.9 mV to spare. So a decision at this swing needs several millivolts
more than the sample at the crossing shows, and more for a rising threshold than for a falling
one. We have not separated the causes (the latch's aperture and regeneration, or an offset of the
DAC or latch that the trim on the model does not see). The model's margin at the specified swing
is far larger than this, but its bathtub should be read with it in mind.

What was not run: the transistor scan at ss, ff and ss_lowr, the scan on the extracted DFE core,
and more than 240 compared bits a step.
