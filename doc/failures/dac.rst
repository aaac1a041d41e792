DAC failures
============

h1 clock pair too narrow for a 0.6 Vppd clock
---------------------------------------------

The first h1 clock pair was 2 um wide. With the clock held at the 0.6 Vppd minimum,
``benches/sizing/dac_current.sp`` at tt showed only 82 % of the h1 current reaching ``hp`` while
tracking and 7 % still flowing while holding, which is the fault of review finding R2 in a milder
form. We widened the pair to 24 um, and the hold-phase current is now 0.2 % at tt and 0.9 % at
ss_lowr.

Clock feedthrough put 6.8 mV on the code-0 threshold
----------------------------------------------------

Only ``hp`` carried the drain of the wide h1 clock pair, so the falling ``ckp`` edge kicked that
output alone. The clocked bench at tt found the latch threshold 6.8 mV high with the DAC present
and its tails off, and the offset ends came out at +31 and −25 mV instead of matching. A replica of
the pair now hangs on ``hn``. The offset ends are symmetric again, and the threshold moves by equal
and opposite amounts after a 1 and after a 0, so what is left is decision memory and not offset.

Tracking estimate overstated the DAC reach by 1.9 times
-------------------------------------------------------

``benches/sizing/dac_static.sp`` holds the latch tracking and predicted 297 mV at the top h1 code
at tt, where the clocked bench measured 156 mV. After the clock edge the latch's sample pair keeps
discharging its source node into the outputs for about 50 ps, while the DAC current stops within
10 ps, so the input gets an extra integration window that the DAC does not oppose. We size the
full scale from the clocked bench only and use the tracking deck as a first estimate.

h1 range shrinks with a larger clock
------------------------------------

With a 2.5 um h1 step, the clocked bench gave 138 mV at ff with a 0.6 Vppd clock but only 122 mV
with 1.0 Vppd, which is close to what ``ck_buf`` delivers. A faster, larger clock edge cuts the
DAC off earlier against the sample pair's tail. We widened the step device to 2.75 um, which now gives
135 mV at ff with 1.0 Vppd.

Clocked threshold moved with the input step
-------------------------------------------

The first bench ramped the input one level a clock cycle. The threshold at h1 code 16 came out
28.6 mV with 1 mV steps and 29.1 mV with 0.1 mV steps, and a second pass at a finer step missed the
first pass's bracket. The latch remembers its last decision (at tt the threshold differed by
1.5 mV between a previous 0 and a previous 1), so the history changed with the step. Every
measured level now follows a reset cycle 40 mV below the window, so each decision follows a 0.

Tracking-mode window estimate was too slow
------------------------------------------

Placing the input windows from DC sweeps of the tracking latch took over four minutes per corner,
because every sweep point went through gmin stepping with ``bias`` in the deck. The bench now
finds the threshold of the code ends from a wide clocked window first and places the other codes
on the line between them.

Late decisions at ss_lowr stalled the search
--------------------------------------------

At ss_lowr, decisions within about 0.5 mV of the threshold were still below 0.1 V when read, and
the first bench dropped them as unresolved. The bracket then never closed under 0.5 mV. The bench
now takes the sign of every decision and reports the held swing of decisions at least 10 mV from
the threshold separately.

Summing node floated up after its last bit was cleared
------------------------------------------------------

With no bit set, a summing node (``sh``, ``sp`` or ``sn``) had no tail and rose slowly through
its clock pair, taking a sub-microampere current from the output for well over 100 ns. In the
clocked bench at tt the code-0 threshold read 2.25 mV after a segment at h1 code 31, against
1.25 mV at the start of the run, and offset −32 moved by 1 mV with the segment before it. Each
summing node and the replica's source node now have a 2.7 uA bleed tail, equal on both outputs,
so no node floats and the threshold no longer depends on the code before it.

h1 range short at ff through ck_buf
-----------------------------------

The bench used to clock the latch with 0.6 Vppd from a bench source, but the lane clocks it
through ``ck_buf`` with 0.85 to 1.2 Vppd, which turns the DAC off sooner after the hold edge. With
the bench clocked through ``ck_buf`` and the lane's clock loads, the top code gives 122.3 mV at ff
against 120 mV required and 135 mV wanted (``python3 -m benches.dac --corner ff``).

Wider h1 step against the latch tail at ss
------------------------------------------

We could not widen the h1 step. Run through ``ck_buf`` (``clocked_thresholds`` on the DAC-off
reference and code 31), a 2.9 um step gave 133.8 mV at ff, and 3.1 um gave 157.5 mV at ff and
181.3 mV at tt. At ss the 2.9 um step left the top code with more than 40 mV of memory, since a
reset level 40 mV below the window decided 1 after a 1, and with 3.1 um code 31 decided 0 at every
level up to 320 mV. The top code draws about as much as the latch tail. With 2.75 um the h1 full
scale is 0.99 of the tail at ss (577 against 582 uA, ``dac_current.sp`` and ``latch_gain.sp``),
and 3.1 um makes it 1.13. A tracking latch cannot balance once the DAC takes more than its tail,
and the clocked latch can keep a threshold only through the sample pair's discharge after the
edge.
At ff the tail runs above its unit share (1023 uA from 16 units of 62.1 uA) while the full scale
compresses to 30.4 steps, so ff has the smallest ratio (0.87) and the smallest range. The step
stays at 2.75 um, and the 135 mV aim at ff stays open. A fix must raise the DAC's share at ff
without raising it at ss, for example by step tails that follow the latch tail's drain voltage.

Cascode charge after the hold edge
----------------------------------

The cascoded DAC of the third output RC attempt (``doc/failures/cml.rst``) made the clocked range
grow far more than its current. When the clock pair turns off, the cascode keeps drawing current
from ``hp`` until its source has charged up to about vdd less a threshold, so the DAC acts for a
while after the hold edge. That charge rises with the current and with the pair's drain
capacitance. With a 3.3 um step and 28 um pairs the top code reached 250 mV at ff and more than
320 mV at ss_lowr, and with the original sizes it gave 147 mV at ff, 179 mV at tt and 221 mV at
ss_lowr. The first step was 13 mV at tt, because at code 0 the cascode sat near cut-off. One step
of current kept flowing through each cascode brought code 1 to 6.5 mV. At ss, with a 3.0 um step,
code 31 came out near 300 mV and offset −32 near 80 mV. We dropped the cascodes.

Reset level inside a wide window
--------------------------------

Each measured level followed a reset cycle at the window mean less 40 mV, which lies inside any
window wider than 80 mV. At ss_lowr a reset at the bottom of an 82 mV window decided 1 after a
1, and the code-0 search took two more passes. We first moved the reset to 40 mV below the lowest
level, but through ``ck_buf`` at ss the threshold then changed with the window. Offset −32 gave
49 mV after a reset 40 mV under a wide window and less than 47 mV after one 40 mV under a narrow
window, and at code 31 a reset about 380 mV below gave 192 to 224 mV where one 40 mV below gave
168 mV. Two reset cycles in a row changed nothing, so it is not the decision two cycles back but
how far below the threshold the last input was. The reset is now 40 mV below the window's centre,
and at least 10 mV below its lowest level, so every fine pass has the same history. The lane at
ss may see the same memory as a post-cursor that follows the size of the previous bit.

On the extracted core that was not enough. Its latch outputs carry about 5 fF more than the
schematic's estimates, and at ss the top code's threshold came out at 208 mV in the coarse pass,
with its reset 168 mV below, but under 189 mV in the fine pass, with its reset 40 mV under the
window's centre. The search found no bracket and the lane's model stage stopped. Every level now
follows a reset exactly 40 mV under it, so a level has the same history in every pass. The top
code then resolved to 170.8 mV at ss in three passes, and code 16 to 70.1 mV.

Top h1 code short at −40 C with high R
--------------------------------------

Run once at the crossings that the supply and temperature ranges allow but the locked corners
miss, the top h1 code gave 107.2 mV at ss, 1.71 V and −40 C, and 105.3 mV at ff, 1.89 V, −40 C
with high R and C, against the specification's 120 mV (``dac`` bench on the schematic,
``doc/crossed_corners.rst``). At 100 C the same ss devices give 161 mV, so temperature is the
main cause: cold, the sample pair has more gm per microampere, so each microampere of DAC current
moves the threshold less. High R adds to it, because the replica then sets a lower unit current
(49 uA at ff with high R against 65 uA at ff). The DAC's full scale is 0.90 of the latch tail
there, against 0.99 at ss and 100 C, so more DAC current is no way out.

The first attempt narrowed the sample pair of every ``cml_latch`` from 10 to 7 um, which lifts
every threshold by about 1.2 and keeps the tracking gain at 1.14 at ss_lowr. At ss and −40 C
the top code then gave 140.0 mV on the extracted core (``dac_top``). At ss and 100 C, though,
the top code draws 0.99 of the tail, which with the narrower pair sits so close to full switching
that the latch has almost no gain left there. Its threshold then followed the previous input:
above 224 mV after a reset at 40 mV, below 221 mV after one at 200 mV, and the ``dac`` bench's
search could not bracket it. We went back to 10 um. A fix must make the DAC's share of the tail
the same at every corner, for example step tails whose drain follows the latch tail's, so that
the cold corners can take a larger share without the hot ones reaching the tail. On the extracted core,
with the reset 40 mV under each level, the 10 um pair gives 119.85 mV at ss and −40 C and
124.89 mV at ff with high R and C (``doc/crossed_corners.rst``). The top code at ss and −40 C is a
row of its own (``h1_range_cold``, bench ``dac_top``) and stays in ``signoff/pending``, and the ff
crossing with high R and C is run outside CI.

Clocked deck stops at its first step
------------------------------------

With the trapezoidal rule the ``dac`` bench's clocked deck stopped with "timestep too small"
within 2 ps of its start at ss and −40 C. With Gear alone it stopped the same way at 1.19 ps at
ss on the extracted core, on a code source's branch. The deck now uses Gear with the lane's
tolerance floors (``abstol=1e-10 vntol=1e-5 chgtol=1e-15``), as ``sim/decks.py`` does, and runs
at every corner and crossing.

Offset decode more than doubled the clocked deck's CPU time
-----------------------------------------------------------

The one's-complement decode (six inverters and ten NOR2 gates a DAC, with a second switch on
every offset cell) takes each ``latch_dac`` from 34 to 89 instances. A dac deck holds five DACs,
so one clocked deck of the bench (the eight DAC-on settings of the first pass, tt, extracted
core) went from 90.7 to 206.1 CPU-seconds at the same 22,600 time points, and the whole bench at
tt took 2790 CPU-seconds. Every bench that holds DACs (lane, model, offset, scan) pays in
proportion: the model bench's clocked DAC ends at tt took 198 CPU-seconds, against 104 to 108 on
the two's-complement cell (Lane cost document, section CPU time of the model stage). A first
full offset run on that cell spent 59 CPU-seconds a sample at tt and 76 at ss, over twice the
bench's 30-second aim.

Fixed by moving the inversion out of the cell. ``rx_ctrl`` now drives the pins as sign and
magnitude (a negative code's magnitude bits inverted), the five bit switches drain to one node,
and a single switch pair steers that node to ``sp`` or ``sn`` by the sign. The cell has 36
instances, two more than the two's-complement DAC, and the same mapping from code to steps.

Reference first window missed through the CTLE
----------------------------------------------

With the latch driven through ``ctle``, the first bench run put the DAC-off reference's first
levels (−6 to 14 mV asked) at 3 to 22 mV at the latch input. The CTLE's peaking puts a level
that follows its 40 mV reset about 9 mV over its settled value at the sampling instant, so every
decision was a 1 and the search fell back on the 480 mV window. The driver's first line now
includes that 9 mV, and each config asks for its later levels through the line it read.

Closing pass missed the threshold by its read offset
----------------------------------------------------

Levels read at the latch input landed up to 0.3 mV from where they were asked. A closing pass
that spanned its bracket exactly then read all 0s, stood on its own, and dropped the older
decisions, so the search widened to a 3 mV window and took four passes more. A closing pass
now spans 0.25 mV more on each side at 0.8 of the resolution, and a one-sided closing pass keeps
the older decisions for placing the next one.

Held swing with the DAC off not measured
----------------------------------------

The first run of the bench with tight first windows at tt ended without ``held_off_mv``. The
reference's window (−6 to 14 mV) left no decision 10 mV below its threshold, which the figure
needs. That window now reaches 10 mV further on each side.


Model stage's search stuck on one window at ss
----------------------------------------------

The first clean-clone sign-off with the CTLE drive (commit 4003e43) stopped the model and lane
benches at ss with "no threshold to 0.40 mV for offset_max". The model stage still had its own
search, whose closing pass spans the bracket exactly. Through the CTLE the read levels of that
pass lay 0.455 mV apart, so the bracket stayed above the resolution, and the next pass asked for
the same three levels and got the same decisions until the eight passes ran out. The model stage
now uses the bench's search, whose closing pass reaches 0.25 mV past the bracket at 0.8 of the
resolution. The same corner then closed offset_max in four passes at 0.33 mV.

Coarse windows missed at ss as thresholds moved with the deck
-------------------------------------------------------------

With the h1 codes between the ends bracketed to 1.2 mV in decks that no longer hold found codes,
five of the eight codes of the fourth round at ss saw one decision only in their first window,
and the fallback between their neighbours cost each of them two passes more. The threshold of a
code moved by up to 2.6 mV with the codes before it in the deck, more than the window's 1.6 mV
margin. A code whose first window misses now spans that window and 4 mV beyond the edge its
decisions point past (``dac.window_beside``). At ss that closed five of the seven codes that
missed in one pass and the other two in one more, and the codes between the ends took 739 cycles
in place of 950.

The h1 step lost current against the tail at −40 C
---------------------------------------------------

An outside run reported the top h1 code at 110.0 mV (ss, 1.71 V, −40 C, high R and C) and
111.4 mV (tt, 1.71 V, −40 C) for a settled input, against the 120 mV of the specification, and
showed that the ``dac`` bench's history (each level after a cycle 40 mV below it) is its most
favourable one. We made ``dac_top`` settled: each level is held for two cycles after a reset 40 mV
below it and, in a second search, 40 mV above it, and the threshold is the mean of the two, from
code 0 to code 31. On the landed cell it gave 122.44 mV at ss and −40 C and 124.01 mV at tt,
1.71 V and −40 C (``signoff sim signoff/rx.toml dac_top``, extracted core), so both rows were met
by 2 to 3 % and the outside figures were not reproduced. The same bench with one cycle after a
reset below gives 120.85 mV at ss and −40 C, where the outside run gave 117.0 mV for that
history, so the two set-ups differ in more than the history, and we did not find where. Holding a
level for three or four cycles was tried and dropped, because at code 0 all four latches on the
CTLE outputs then sit at their trip points and their kick-back moves the level by up to 1.7 mV
within a hold.

The cause of the thin margin is the step device. ``benches/sizing/dac_share.sp`` (top code over
the latch tail, latch tracking on a static 0.9 Vppd clock) gave 0.94 to 0.96 at −40 C and 0.99 to
1.01 at 100 C for the 2.75/0.5 step. At a fixed ``vbn`` and VDS the step carried 0.485 of the 5/0.5
tail unit at ss and −40 C and 0.513 at ss_lowr. The cold corners, where the sample pair has the
most gm per microampere, got the smallest share, and the hot ones already drew the whole tail.

Three steps were tried before the one kept. Figures are the settled top code from ``dac_top``
on the extracted core unless marked, and the full ``dac`` bench is the one that signs off.

- Three 8.5/0.5 devices in series. The share became 1.04 to 1.08 at −40 C and 0.98 to 0.99 at
  100 C, and the top code 143.6 mV at tt and −40 C, 162.1 mV at ss and −40 C and 137.3 mV at ff,
  1.71 V and −40 C. But the full ``dac`` bench at ss_lowr stopped on the top code (its decisions
  disagreed between passes, 195 to 191 mV), and at ss the top code reached 194.9 mV with a last
  step of 24.1 mV. With 8.0 um devices ss_lowr failed in the same way and ff fell to 123.7 mV.
  The stack puts three times the step's drain width on each bit node, and the clocked threshold
  then followed the deck around it. Two-device stacks (5.5/0.5 twice, and 7/0.5 over 7/1) gained
  less at −40 C (133.1 and 138.4 mV at tt and −40 C with the bench's old history).
- One 3.8/1.0 device gave 144.0 mV at tt and −40 C and 142.4 mV at ff, 1.71 V and −40 C, but
  the full bench at ss_lowr ended with the top code bracketed to 0.42 mV after eight passes.
- One 3.2/0.75 device gave 140.8 mV at tt and −40 C and 143.7 mV at ff, 1.71 V and −40 C, but the
  full bench at ss alternated 0000 and 1111 over the same window near 175 mV until its passes ran
  out.

The step kept is one 3.1/0.75 device. Its longer channel is less velocity-saturated than the
0.5 um tail, so its current follows the mobility, which rises at −40 C. The top code draws 0.97 to
1.01 of the tail at −40 C and 0.94 to 0.96 at 100 C (``doc/sizing/latch_dac.rst``). In the
clean-clone sign-off of be51d83 the ``dac`` bench gives 143.9, 160.2, 138.5 and 153.5 mV at the
top code at tt, ss, ff and ss_lowr, and the settled rows 136.2 mV at ss and −40 C and 131.8 mV
at tt, 1.71 V and −40 C. At 3.0 um the settled top code at tt, 1.71 V and −40 C fell to 124.6 mV,
since the top of the curve is steep, so the step is no smaller.

First level of a segment decided low at ss
------------------------------------------

The first clean-clone sign-off with the 3.1/0.75 step (commit 5010c94) stopped the model and lane
benches at ss. The model stage's search for the h1 code in use (15) read 1001 over 65.7 to
68.1 mV in six passes running, so its bracket stayed at 1.89 mV against the 1 mV it needs. The
first level of each pass decided 1 although it was the lowest. A segment opened with two resets
and then the first level's own reset, so that level came after three cycles 40 mV down, while
every later level came after a level near the threshold and one reset. The CTLE overshoot on the
first level was then larger, and the latch, which integrates the input before the clock edge
where the level is read, saw more of it. A segment now opens with its first level after a reset,
unmeasured, and every measured level has the same two cycles before it. The same search then
closed at 66.92 mV at ss, and the full ``dac`` bench at ss and ss_lowr needed 1039 and 996 cycles
where it had needed 1430 and 1066, with the top code within 0.5 mV of the earlier figures.
