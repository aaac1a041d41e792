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
