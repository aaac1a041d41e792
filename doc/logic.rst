Receiver logic
==============

``rx_ctrl`` takes the lane's two 8-bit halves on ``clk200``, builds 32-bit words, trains the four
speculative latches and the h1 code, and checks PRBS7 or PRBS15 in mission. A host reaches it
through a small APB-style register block on its own clock ``pclk``. Everything in ``rtl/`` is
synthesisable SystemVerilog, one module a file.

Clocks and reset
----------------

The logic has three clocks. The lane's ``clk200`` clocks the gearbox's input flops and a
divide-by-two, whose output, through one clock buffer, is the 100 MHz word clock. The word clock
runs everything that works on words: the checker and generator, the offset calibration, the h1
search, the sequencer, the margin scan, the data side of the register crossings and the
watchdog's beat. The register block runs on ``pclk``, which keeps running when the lane does not.
Every word register loads on every word clock edge, and the word-valid enables are driven by the
gearbox's valid, which is set from the first word after reset on.

The gearbox samples the first pair of a word on the ``clk200`` edge where the word clock rises
and the second pair on the edge where it falls. On that second edge it also moves the first pair
to a holding register, so the word clock samples two registers that change only on the
``clk200`` edges between its own. The transfer is an ordinary synchronous path between related
clocks with one ``clk200`` cycle of set-up, and its hold is checked against the next ``clk200``
edge (Logic through the OpenROAD flow, Clocks). Because the registers never change on a word
clock edge, the zero-delay simulation samples the same words as the hardware. The gearbox keeps
its own copy of the divider's phase, so the divider drives only the clock buffer.

``prst_n`` resets the register block directly, and each data clock through its own
``rx_reset_sync``. The ``clk200`` domain, the divider among it, leaves reset on the second
``clk200`` edge after release. The word clock stays low while the divider is in reset, so the
word clock's synchroniser sees its first edge only after ``prst_n`` has risen, and the word
domain leaves reset on the second word clock edge. Both enter reset at once. With no ``clk200``
both stay in reset, and the outputs still have known values. Nothing in the logic drives the
lane's ``por_b``, so a logic reset never stops ``clk200`` (design review, R6).

The word clock adds delay to the training loops. A code now passes through word registers
instead of ``clk200`` registers on its way to the lane, and the gearbox holds a word one
``clk200`` cycle longer. The offset calibration's loop is 3 ``clk200`` cycles longer than with
a word strobe and the h1 and margin-scan loops 2 cycles, so ``rx_ctrl`` sets the calibration's
settling to 6 words (from 4) and that of the h1 search and the margin scan to 9 (from 8). With
the old settling, the startup cases flagged every latch noisy and ``h1_window`` lost code 11.

The lane hands ``d_even`` and ``d_odd`` near the falling edge of ``clk200`` and the gearbox
samples them on the rising edge (design review, C3). In serial order a cycle is ``d_odd[0]``,
``d_even[0]``, ``d_odd[1]`` and so on, and bit 0 of a word is the earliest bit (design review,
C2).

Ports
-----

======================================  =====  ==================================================
Port                                    Dir    Description
======================================  =====  ==================================================
``pclk``                                in     register clock from the host
``prst_n``                              in     reset, active low, for the whole logic
``psel``, ``penable``, ``pwrite``       in     register bus controls (APB-style)
``paddr[7:0]``, ``pwdata[31:0]``        in     register byte address and write data
``prdata[31:0]``                        out    read data, 0 while ``psel`` is low
``pready``, ``pslverr``                 out    tied to 1 and 0, the bus has no wait states
``clk200``                              in     data clock from the lane
``d_even[7:0]``, ``d_odd[7:0]``         in     decisions from the lane, bit 0 earliest
``off_ep``, ``off_en``, ``off_op``,     out    offset pins: the code's sign on bit 5 and its
``off_on`` [5:0]                               bits 0 to 4 inverted below zero (``dac_pins``),
                                               so the DAC counts −1 and 0 alike; a higher
                                               code favours a 1
``h1[4:0]``                             out    h1 code, 0 outside the search and mission
``cal``, ``calb``                       out    CTLE short and its complement, each from its
                                               own flop
``done``                                out    sequencer in mission (``pclk`` domain)
``irq``                                 out    any flag or a missing ``clk200`` (``pclk`` domain)
======================================  =====  ==================================================

Registers
---------

Registers are 32 bits at byte addresses. Writes take effect when ``psel``, ``penable`` and
``pwrite`` are high on a ``pclk`` edge. The control bits reach the data domain through two-flop
synchronisers. Every read-only field comes from one snapshot that crosses from the data domain by
a toggle handshake (``rx_cdc_bus``), so a read never mixes fields of different moments. The
snapshot is a few ``pclk`` cycles old, and it stops updating while ``clk200`` is missing.

=======  ========  ====  =======================================================================
Offset   Name      Type  Fields
=======  ========  ====  =======================================================================
0x00     CONTROL   rw    [0] run, [1] PRBS15 (else PRBS7), [2] host sends PRBS, [3] loopback
                         (checker fed by the generator)
0x04     STATUS    ro    [2:0] state, [4] done, [5] failed, [6] checker locked, [8] ``clk200``
                         missing
0x08     FLAGS     ro    [0] calibration time-out, [1] host time-out, [2] search time-out,
                         [7:4] out of range (ep, en, op, on), [11:8] noisy (ep, en, op, on),
                         [12] no error-free h1 code, [16] ``clk200`` missing
0x0c     CODES     ro    [5:0] ``off_ep``, [13:8] ``off_en``, [21:16] ``off_op``, [29:24]
                         ``off_on``, as two's-complement codes (before ``dac_pins``)
0x10     H1        ro    [4:0] h1 in use, [12:8] first and [20:16] last code of the chosen
                         error-free run
0x14     ERRORS    ro    checker error count, saturating at 2^32 − 1
0x18     MARGIN    rw    margin scan: [0] enable, [1] next (toggled by the host after it has read
                         a step), [14:8] first delta, [22:16] last delta (both 7-bit two's
                         complement, −64 to +63), [27:24] stride (0 reads as 1)
0x1c     STEP      ro    [6:0] index of the step held, [8] ready, [9] busy, [10] done, [11]
                         checker locked at the end of the step, [15:12] saturated (ep, en, op,
                         on), [22:16] delta of the step held
0x20     STEP_ERR  ro    [15:0] errors counted in the step held, saturating at 65535, [31:16]
                         words counted a step (64)
=======  ========  ====  =======================================================================

Clearing the run bit returns the sequencer to idle from any state, and setting it again starts a
new training. The sequencer's time-outs, the calibration's flags, ``h1_none`` and the H1 fields
are cleared on the word clock edge where the training starts, so a new run never shows an earlier
run's result, even in a state that the new run does not reach. The trained codes stay on the lane until the next calibration,
except during a step of a margin scan. CODES shows the codes on the lane ports. MARGIN crosses to
the data domain as one snapshot through its own ``rx_cdc_bus``, and STEP and STEP_ERR come back
through another, so a step's fields are always read together.

Sequencer
---------

``rx_sequencer`` steps through the states below, counting words in each. A training state that
runs past its time-out sets its flag and stops in ``failed``. A flag from the calibration or the
search also stops it there, with the codes left as found.

=====  ===========  ================================  =====================  ===================
Code   State        Leaves when                       Time-out (words)       Time at 100 MHz
=====  ===========  ================================  =====================  ===================
0      idle         run bit set                       none                   
1      bias         count done                        256 (a wait, no flag)  2.56 us
2      calibration  all four latches trimmed          2048                   20.5 us
3      host_wait    host sets its PRBS bit            8192                   81.9 us
4      h1_search    32 codes swept                    2048                   20.5 us
5      mission      run bit cleared                   none                   
6      failed       run bit cleared                   none                   
=====  ===========  ================================  =====================  ===================

The host must hold its data at electrical idle until calibration ends, then start PRBS and set
the host bit. The sequencer waits for that bit before the search, so early codes never count
the host's silence as errors (design review, C4). In the logic bench (``signoff sim
signoff/rx.toml logic`` on commit e3f1c9e, lane model), calibration takes 7.6 us and the search
13.8 us. The error count is cleared when the h1 search starts. In mission it is cleared again, the checker is restarted, and errors count from
its first lock at the chosen code.

Offset calibration
------------------

``rx_offset_cal`` trims ep, en, op and on in that order with ``cal`` set and h1 at 0. To make a
half's mux select the latch under trim, the other half's latches are set to full scale: +31 to
trim a +h1 latch (the previous bit is then always 1) and −32 to trim a −h1 latch. A vote waits 6
words for the lane to settle, then takes the 64 decisions of the half under trim in the next 4
words and calls the majority.

A latch remembers its last decision. At ss its threshold with the short closed is up to 3.7 mV
(about three codes) lower after a 1 than after a 0 (Offset bench failures, section Trimmed
latches miss the residual row), so a search that votes straight after the previous vote ends on
whichever side the previous code left the latch. Every vote after the two range votes is therefore preceded
by one preset word, at −32 to leave the latch at 0 or at +31 to leave it at 1. Its decisions come
back during the settling words and are discarded. The search runs once after each preset, and the
trim lies between the two.

1. Code −32 must decide 0 and code +31 must decide 1, both voted without a preset. Otherwise the
   latch is flagged out of range and left at the end of the range that its decisions point to.
2. A binary search over −32 to 31 (5 or 6 votes), each vote after a preset to −32, finds the two
   neighbouring codes between which the majority changes. The range votes stand as its votes at
   −32 and +31. We keep the code whose vote is nearer an even split, the lower one on a tie.
3. The same search after a preset to +31.
4. The trim is the mean of the two picks with halves rounded up, ``(a + b + 1) >>> 1``.
5. The code 5 below the trim, after a preset to +31, must give at most 4 ones of 64, and the code
   5 above, after a preset to −32, at least 60. Each check follows the preset that pulls the latch
   towards the wrong answer. Otherwise the latch is flagged noisy, because that is what data
   leaking through the short looks like (design review, R9). A check code beyond −32 or +31 is
   not voted, so a trim of −28 to −32 is checked above only and one of +27 to +31 below only.
   Clamped to the end, such a check would sit within a code or two of the trip and call a quiet
   latch noisy.

The reach is the range votes' window. A latch is trimmed when code −32 decides 0 and code +31
decides 1, which holds for latch offsets within 31 DAC steps either way, because the one's
complement DAC gives 31 steps at −32 as at +31. With the model bench's clocked steps of the sign-off
run of commit 8bd2343 (extracted DFE core) that is ±38.2 mV at tt (1.234 mV a step), ±40.8 mV at
ss, ±36.0 mV at ff and ±41.0 mV at ss_lowr. A latch with the trip between two codes near an end is
trimmed to one of them. Beyond the reach the range vote flags it out of range.

For example, a latch that decides 1 from code 12 after a 0 and from code 9 after a 1 picks 11 in
the first search and 8 in the second, is trimmed to 10, and is checked at 5 and 15. Without
memory both searches pick the same code.

The preset goes out on ``codes_o`` for ``PresetWords`` words (1) and the vote code follows at
once, so the latch's last decision before the vote is at the preset whatever the loop's latency.
A vote without a preset takes 11 words (the decision takes one) and a vote with one 12. A latch
takes 2 range votes, 10 to 12 search votes and 2 checks, at most 190 words, and the whole
calibration at most 760 words (7.6 us at 100 MHz), against 440 words before the presets. That is
well inside the sequencer's calibration time-out of 2048 words. In the logic bench's start-up
cases every search takes 6 votes, and the sequencer stays in calibration for 762 words, one more
at each end for the hand-over.

The end test, the near-split test and the lower check code are formed from the registers for both
outcomes of the vote, which only selects among them, so the path from ``ones_q`` to ``code_q``
stays short. ``python3 -m flow.run --cores 2`` on commit e3f1c9e (the flow's static timing of its
own extracted layout) gave 0.42 ns of set-up slack at the slow corner, still on the margin scan's
path, 0.12 ns of hold slack at the fast corner, no routing violation and 5803 cells. In the
sign-off of ``.ci/run`` on commit 08e5018, with the flow's cell padding and the DAC pin mapping
of ``rx_ctrl``, the flow gave 0.195 ns of set-up slack at the slow corner, 0.122 ns of hold slack
at the fast corner, no routing violation and 5932 cells.

``benches/trim.py`` holds the reference search. The lane model of the logic bench has no memory,
so there both searches agree. ``tests/test_offset_replay.py`` therefore runs the RTL against four
noise-free latches that decide one by one from their own last decision, with a trip code after a
0 and one after a 1, and compares the codes, flags, vote codes and presets with the reference.

A latch far out of range can also spoil the trim of the other half: with +80 mV on ep, forcing
the even half to −32 no longer holds its decision at 0, so the odd mux does not stay on ``on``
and ``on`` is flagged noisy as well. Both flags are correct, and the sequencer stops.

h1 search
---------

``rx_h1_search`` sets each h1 code from 0 to 31, restarts the checker, lets 9 words pass, and
then counts errors over 32 words. A code is error-free when the count did not move and the
checker is locked at the end, so a code at which the checker never locked counts as errored
(design review, R7). Both are taken on the last counted word, because the checker counts the
next word in the same cycle. The result is the centre of the longest run of error-free codes, rounded
down. When all 32 codes are error-free, which is the case at the specified channel, the result is
code 15. When no code is error-free the search flags it, h1 goes back to 0 and the sequencer
stops.

Margin scan
-----------

``rx_margin_scan`` runs in mission when the MARGIN enable bit is set. It moves all four offset
codes together by a signed delta from their trimmed values, clamped at −32 and +31, and it steps
the delta from the first to the last value at the stride, never past the last. Because the offset
DAC is one's complement, a delta that takes a code across −1 and 0 moves that latch one DAC step
less, and the host's reduction counts DAC steps (Margin scan document, section Threshold and sign). Each step restarts
the checker, waits 9 words, and counts errors over the next 64 words (2048 bits). On the last
counted word it holds the step's delta, its error count, the checker's lock and the latches whose
code was clamped, puts the trimmed codes back on the lane and raises ``ready``. The host reads STEP and
STEP_ERR and toggles the next bit, and the next step starts. After the last step the trimmed
codes stay on the lane for 9 words, the checker is restarted and the error count cleared, and
STEP shows ``done`` until the enable bit is cleared. Clearing the enable bit during a scan ends it
the same way. Leaving mission ends it at once.

A word out of lock adds 32 errors, so a step at which the checker lost lock always counts
errors (design review, R7). Mission errors do not count during the scan and count again from the
checker's first lock after it. The codes to the lane pass through one more register, in
``rx_margin_scan``, which the calibration's settling covers. The host's log and its
reduction are described in the Margin scan document.

PRBS checker and generator
--------------------------

Both follow the project's PRBS in the Python stimulus (x^7 + x^6 + 1 and x^15 + x^14 + 1, each
new bit the xor of bits n − order and n − tap, bit 0 of a word sent first). The generator starts
from all ones and matches that PRBS word for word.

The checker is self-synchronising. Each received bit is compared with the xor of the two earlier
received bits the polynomial names, so one wrong bit shows as three mismatches. It locks after 2
words in a row with no mismatch that follow a non-zero state. A word of all zeros or all ones, a
word with more than 8 mismatches, or a ones density outside 40 to 60 % over a window of 32 words
(410 to 614 ones in 1024 bits) is loss of lock. While counting, a locked word adds its mismatches,
a word out of lock or a stuck word adds 32, and a failed density window adds another 32. The
worst 1024-bit window of PRBS15 holds 42 % ones, inside the limit.

Watchdog
--------

``rx_watchdog`` divides the word clock by 64 (``clk200`` by 128) into a beat, brings the beat
into ``pclk`` through a synchroniser, and counts its transitions over 1024 ``pclk`` cycles. Fewer
than 8 transitions in a window flag ``clk200`` as missing (design review, R6). At 50 MHz a window
is 20.5 us and holds 64 transitions. ``pclk`` must be faster than 6.25 MHz, so that no beat
transition is missed, and slower than about 200 MHz, where a window holds 16 transitions, twice
the threshold.

Synthesis
---------

``make rtl`` reads the RTL with ``read_slang``, runs ``synth -top rx_ctrl``, fails on any latch
or on a problem that ``check -assert`` finds, and writes the netlist, a JSON copy and the
statistics to ``build/rtl/``. On commit e3f1c9e the generic netlist has 4378 cells, 962 of them
flip-flops, and no latch, and with the DAC pin mapping (commit c3fbdcb) 4372 cells. It fails on any Yosys warning except one, which ABC prints for every design that has no
flip-flops inside ABC: "The network is combinational" comes from its ``scorr`` step, because
Yosys hands ABC the logic between flip-flops only.

Testbench
---------

``benches/logic.py`` runs ``rx_ctrl`` in Icarus under cocotb, and a coroutine closes each loop
through the bit-level lane model (``model/link.py``). At every falling ``clk200`` edge it reads
the codes and ``cal``, advances the model by 16 bits and drives the decisions, which reach
``d_even`` and ``d_odd`` two cycles later, as through a deserialiser. ``pclk`` runs at 50 MHz.

Every case that uses the model names the corner of its lane. Its inputs are generated from the
model bench (``python3 -m benches.lane --model-only``) of a sign-off run by

.. code-block:: sh

   python3 -m benches.logic --inputs-from build/signoff/rx/spec

which rebuilds each corner's pulse at the latch inputs from the bench's two pulse runs, checks it
against the bench's printed best phase (within 0.5 ps) and its main cursor and h1 at the sampling
phase (within 0.5 mV), and writes ``tests/cases/logic_pulse_CORNER.txt`` and the lane table
``tests/cases/logic_lanes.txt``. The table holds the sampling phase in mission and the clocked h1
and offset steps that the bench printed. The first line of every generated file names the run and
its commit and says that the file is generated. A missing, binary or garbled run or file stops the
command or the bench with one line.

The model samples the pulse at the lane's phase in mission, with 3 pre-cursors and 40
post-cursors as in the peak-distortion model. The CTLE offset is the pulse file's baseline, which
is below 1 nV in the schematic. The h1 threshold of a code lies on a straight line from 0 mV at
code 0 with the clocked step, and the offset step is the clocked one. Every latch input gets 1 mV
rms of Gaussian noise, seeded with the bench seed (1). The lanes below are from the sign-off run of
commit 8bd2343 (extracted DFE core) and were printed by the logic bench in the run of d54dafc
that made the results table.

=======  ========  ======  ======  ============  ============  ======================
Corner   Phase     Main    h1      h1 per code   Offset step   Worst-case eye, code
         (ps)      (mV)    (mV)    (mV)          (mV)          (mV)
=======  ========  ======  ======  ============  ============  ======================
tt       6199.5    245.6   54.2    4.87          1.23          197.3 at 31
ss       6238.4    299.8   65.3    5.59          1.31          214.3 at 31
ff       6168.8    192.1   46.9    4.44          1.16          132.8 at 31
ss_lowr  6178.2    193.2   65.4    5.63          1.32          103.1 at 31
=======  ========  ======  ======  ============  ============  ======================

The phase is counted from the bit boundary. The last column is the smallest peak-distortion eye
over the 32 h1 codes. It is far above the noise at every corner, so every code is error-free, the
search must return code 15 and the H1 register must give 0 and 31 as the first and last
error-free codes. The start-up runs at all four corners. PRBS15 runs at ss, whose pulse has the
longest tail, because its long runs reach further into it. The two calibration failures run at
ff. +80 mV is beyond the offset range at every corner. The other cases check sequencing, flags and
the checker, which the pulse hardly moves, and run at tt.

``retrain_outage`` uses constructed cursors instead of a pulse (main 150 mV, h1 100 mV, a 50 mV
pre-cursor and a 50 mV h2) on a DAC of 5.03 mV a code. They are error-free for thresholds of 50 to
150 mV, which is codes 11 to 29. Code 10 sits 0.3 mV inside the eye, so the noise makes it err.
After the fresh training the host goes quiet in mission. To save 0.67 s of simulated outage the
case sets the error count 4096 below saturation when the outage starts, and the outage saturates
it. The run bit is cleared and set again, and the retrain must give the same range and code with
the count still saturated when its search starts.

The reach cases put ``on`` 30.5 DAC steps (−36.6 mV at tt) and 31.5 steps (−37.8 mV) from zero,
half a step inside and beyond the reach. ``en`` gets −10 mV, because while ``on`` is held at +31
for the trim of ``ep`` it decides 1 only about three times in four, and each miss sends the even
mux to the untrimmed ``en``, which then decides 0 as ``ep`` below its trip would. Both cases stop
when the calibration ends.

The results below are from ``signoff sim signoff/rx.toml logic``, which runs ``python3 -m
benches.logic`` (model on the generated corner pulses and lane table, seed 1, commit 90ed707). It
took 145 CPU-seconds for the 20 cases (``cpu_s``). Before these cases were added, on the inputs of
the earlier runs, ``python3 -m benches.logic`` took 118.9 CPU-seconds for 19 cases. The
margin-scan cases are described in the Margin scan document. The ``retrain_outage``, ``restarts``
and ``cal_reach_inside`` cases fail on the logic of commit f3d0fb0 (count not cleared in the
search, ``h1_last`` 31 and ``h1_none`` shown in a new run's bias, ``noisy_on``).

=====================  ========  ====================================================  ========
Case                   Lane      What it shows                                         Result
=====================  ========  ====================================================  ========
startup_prbs7_tt       tt        start-up to mission, PRBS7: h1 15 (codes 0 to 31      pass
                                 error-free), offsets 0, 0 errors
startup_prbs7_ss       ss        the same at ss                                        pass
startup_prbs7_ff       ff        the same at ff                                        pass
startup_prbs7_ss_lowr  ss_lowr   the same at ss_lowr                                   pass
startup_prbs15         ss        the same with PRBS15                                  pass
retrain_outage         tt DAC    constructed cursors: error-free codes 11 to 29, h1    pass
                                 20, 0 errors; after an outage that saturates the
                                 count, the retrain gives 11 to 29 and 20 again
cal_out_of_range       ff        +80 mV on ep: ep flagged out of range and left at     pass
                                 −32, on flagged noisy, stopped
cal_live_data          ff        ±30 mV of PRBS7 through the short: all four latches   pass
                                 noisy
cal_reach_inside       tt        on at −36.6 mV: trimmed to +30, no flag               pass
cal_reach_beyond       tt        on at −37.8 mV: on alone flagged out of range, left   pass
                                 at +31
no_clock               none      no ``clk200``: watchdog flag and ``irq``              pass
divider_por            tt        ``clk200`` from a divide-by-8 under power-on reset:   pass
                                 mission, and the clock runs on through a logic reset
late_host              tt        host starts 20 us into ``host_wait``: mission, h1     pass
                                 15, 0 errors
restarts               tt        three runs: mission (0 to 31), then the host stuck    pass
                                 at zero (no lock in the search, ``h1_none`` alone),
                                 then the host never sending (``host_timeout``
                                 alone); each new run shows no flag and no H1 field
                                 in its bias state
loopback               tt        the generator locks the checker in PRBS7 and PRBS15,  pass
                                 the idle lane does not
margin_scan_tt         tt        margin scan in mission, deltas −40 to +40 by 4 (21    pass
                                 steps of 2048 bits): every step error-free, so
                                 "error-free over ±37.2 mV" (a bound), clamped codes
                                 named, codes restored, 0 mission errors after
margin_scan_stressed   tt, 100   the tt pulse scaled to a 100 mVppd driver with 6 mV   pass
                       mVppd     of CTLE offset, −30 to +30 by 2: upper edge +27.6
                                 mV (errors at +30.0) and lower edge −14.4 mV (errors
                                 at −16.8), against +30.7 and −17.3 mV noise-free for
                                 PRBS7
margin_scan_abort      tt        enable bit cleared after the fourth step: the scan    pass
                                 ends, codes restored, 0 mission errors after
replay_lane_words      none      words of a transistor lane run through the gearbox    pass
                                 and checker: 23 ``clk200`` cycles, 7 words checked
                                 in lock, 0 errors
reset_unknowns         none      outputs x or z in reset before any clock or after     0 of 12
                                 release
=====================  ========  ====================================================  ========

With the new inputs ``margin_scan_tt`` first failed its bound check (37.2 mV against 31 steps of
1.20101 mV), because the log keeps the step to four digits. The judge now compares the bound with
the reach in the log's own step. The bench prints ``failures``, ``cal_fail_flagged``, ``reset_unknown_outputs``
and its CPU time as ``cpu_s``. It exits with status 2, after the figures, when a case could not run,
such as the replay without its file, and before any case when an input is missing or garbled.

The replay reads ``tests/cases/lane_words_tt.txt``, one line per rising ``clk200`` edge with two
hex bytes ``ODD EVEN`` after ``#`` comment lines. The file holds the words of a 400-bit PRBS7 run
of the whole lane at tt (schematic), and its comment lines give the command and commit. The case
fails when the file is missing. A file made from the model also replays with lock and no error,
and the same file with the halves swapped fails (``tests/test_logic_bench.py``).

Training for the lane bench
---------------------------

``tb.train.find_codes(params, folder, seed)`` runs the same start-up as ``startup_prbs7_tt``
on a model built from ``params`` (the keyword names of ``model.link.Lane``) and returns the codes
on the lane ports, the flags, the mission errors and the final state. It prints a line per state
and takes about 7 CPU-seconds. On the tt lane of the bench with latch offsets of +10, −5, +3 and
−20 mV it returns −7, +4, −2 and +14, the offsets divided by −1.42 mV and rounded to within a
code (model, ``tests/test_train.py``).
