DFE core bench
==============

``benches/core.sp`` runs one ``dfe_core`` alone and checks that it decides PRBS7 without error
when every decision it makes sees the input 25 mV above or below the threshold of the latch
that the select picks. That is a 50 mV speculative eye centred on the threshold in use, with h1
at mid-range (code 16 of 0..31). It holds the row ``core_decisions`` of
``signoff/dfe_core.toml``: ``core.errors`` at most 0, over at least 127 compared decisions.
The core is the only cell of that configuration, so sign-off runs the deck on the core's
extracted netlist. The blocks around it (``bias``, ``ck_buf``, the two ``latch_dac`` cells, the
converter and the second core's alignment latch) are the bench's fixtures, which the deck
includes from their schematics, as no other block is drawn yet.

Circuit around the core
-----------------------

The core under test is the even half. Everything that drives it is a bench source behind a real
source impedance, with real edges, and every output carries the stage that follows it in
``rx_lane``.

==============  =====================================  ==========================================
Core port       Driven by or loaded with               Level and reason
==============  =====================================  ==========================================
``inp inn``     PWL source through 170 Ohm per side    The CTLE's output impedance: its loads are
                                                       170 Ohm of poly per side
                                                       (``cells/ctle.sp``). Common mode
                                                       vdd − 0.34 V, where the CTLE output sits
                                                       (0.32 to 0.36 V below vdd).
``ckp ckn``     ``ck_buf`` even outputs                Bench clock of 800 mVppd into 100 Ohm,
                                                       50 Ohm per side through 100 nF, 30 ps
                                                       edges, as in ``benches/loop.sp``.
``selp seln``   PWL source through 515 Ohm per side    The other half's retiming latch: its loads
                                                       are 515 Ohm, it is high at vdd and low by
                                                       its swing, taken as 0.22 vdd (0.38 to
                                                       0.42 V, against 0.36 to 0.43 V in
                                                       ``doc/sizing/cml.rst``).
``l1p l1n``     ``latch_dac``, +h1                     h1 code 16 through 1 kOhm code resistors,
``l2p l2n``     ``latch_dac``, −h1 (h1 pins crossed)   offsets at code 0, the latch clock.
``dp dn``       ``cml2cmos`` and the other half's      The lane's next stages.
                select
``vbn``         ``bias`` on 100 uA                     The lane's tail bias.
==============  =====================================  ==========================================

The other half is a second ``dfe_core`` on the odd clock (``ck_buf``'s odd outputs, swapped),
with the same input and its select on the core's ``dp dn``, its own two DACs and the alignment
latch on its outputs. The clock ``cml2cmos`` hangs on the odd clock as well, so ``ck_buf`` carries
the load that it has in the lane. The routes have the lane's wire estimates (30 fF on each data
input, 20 fF on each latch clock, 10 fF on each select and decision wire).

Thresholds
----------

The deck first finds the clocked threshold of each speculative latch at code 16, in the same run
and with the same mismatch as the pattern that follows. Nine short transients (3.0 ns each)
bisect both latches at once. The input sits at the ``probe1`` level up to slot 5, so latch 1
decides on it in slot 4, and then at ``probe2``, on which latch 2 decides in slot 8. Each
decision is the sign of the latch output 40 ps before it leaves hold. The windows are −60 to
240 mV for latch 1 and −240 to 60 mV for latch 2, so nine passes resolve each threshold to
0.6 mV. The thresholds are source levels, seen through the same 170 Ohm and with the same
kickback as the pattern. The first pass also measures the delay from the bench clock to the
core clock, and the data and select sources are delayed by it, so the core samples the middle
of each bit at every corner.

The select picks the latch under test for each probe, as it picks the latch in use in the
pattern, because the mux's conducting pair loads the latch that it passes. With the select left
on latch 1 for both probes, latch 2 read −52.8 mV at tt instead of −56.3 mV.

Pattern
-------

The pattern has 12 probe slots followed by 264 bits of PRBS7 (x^7 + x^6 + 1, seeded with all
ones). The core decides the even bits. Each bit's level is set by the bit before, which is the
other half's decision and so the select: after a 1 the input is 25 mV above or below the
threshold of latch 1, and after a 0 it is 25 mV either side of that of latch 2. For example, with
the thresholds at +56 and −56 mV, the bits 1, 0, 0, 1 following a 1 are sent at +81, +31, −81
and −31 mV. The latch that is not selected sees whatever that gives. The same rule holds on the
odd bits, which the other half decides. This is a channel whose h1 is larger than its main
cursor, so only a speculative decision is right on every bit.

The select source is the other half's decision of each odd bit. It starts to move at the other
half's latch clock edge and ramps over 130 ps, which at tt gives the crossing time (about 70 ps
after that edge) and the slope (5.5 V/ns) of the other half's own retiming output. The deck
compares the two on every change of the select and prints the mean difference as
``select_skew_ps``. The select only has to settle within the UI before the core's mux is read,
so a skew of a few tens of picoseconds does not matter. The other half's retiming output holds
about 0.47 V differential at tt, more than the 0.40 V of the select source, so the bench drives
the mux's select pair a little less hard than the lane does.

``benches/core_pattern.py`` writes the sources and the expected bits between the marker lines of
the deck. The level of each bit is a parameter expression of ``thr1``, ``thr2`` and ``eye``, which
the control section sets with ``alterparam`` once the thresholds are known.

Decisions
---------

Bit n is decided at the core clock's rising crossing and read from the retiming latch 1.5 UI
later, as in the loop bench. The first 8 PRBS bits are skipped, and the core's next 128
decisions (the even bits 8 to 262) are compared with the bits sent. Because the PRBS7 period is
odd, 127 even bits in a row cover every bit of the period once. The deck prints ``errors``, ``compared``, ``threshold_l1_mv``,
``threshold_l2_mv``, ``clock_delay_ps`` and ``select_skew_ps``.

When fewer than 127 decisions are compared, or a search never moved one end of its window, the
deck gives ``errors`` to a measure that cannot succeed. Sign-off then reports the row as not
measured, so a short pattern or a lost threshold fails the row. A copy of the deck with 200
bits (96 decisions) does this at tt.

Results
-------

Each corner was run with ``signoff sim signoff/dfe_core.toml core --corner CORNER --schematic``,
on the schematic of every block.

=============================  =======  =======  =======  =======
Core bench (schematic)         tt       ss       ff       ss_lowr
=============================  =======  =======  =======  =======
Errors                         0        0        0        0
Compared decisions             128      128      128      128
Threshold, latch 1 (mV)        55.7     70.4     49.9     75.6
Threshold, latch 2 (mV)        −56.3    −69.2    −50.4    −75.1
Bench clock to core clock (ps) 105.9    129.2    84.6     109.1
Select skew (ps)               14.5     −30.3    38.0     −6.4
CPU time (s)                   137      134      133      135
=============================  =======  =======  =======  =======

The CPU time is that of the whole ``signoff sim`` run on one thread, the nine search runs
included. The transients of that table took at most 5 ps steps. At tt and ff, 2 ps steps moved a
threshold by at most one search step (0.6 mV) and left the errors at 0, for twice the time.

The deck now takes at most 10 ps steps, as the whole lane does. ``signoff sim
signoff/dfe_core.toml core --corner CORNER`` on the extracted core at commit 465fb49 gave, with
5 ps and with 10 ps steps:

==============================  =================  =================  =================  =================
Core bench (extracted)          tt                 ss                 ff                 ss_lowr
==============================  =================  =================  =================  =================
Errors in compared decisions    0 in 128, 0 in 128 0 in 128, 0 in 128 0 in 128, 0 in 128 0 in 128, 0 in 128
Threshold, latch 1 (mV)         62.75, 62.75       75.06, 75.06       59.82, 58.65       80.33, 80.33
Threshold, latch 2 (mV)         −63.93, −63.93     −76.23, −75.64     −61.00, −61.00     −81.50, −81.50
Bench clock to core clock (ps)  107.75, 107.95     130.92, 131.03     86.48, 86.67       110.75, 110.81
CPU time (s)                    133, 73            139, 60            163, 75            148, 76
==============================  =================  =================  =================  =================

The 10 ps deck moved two thresholds by one and two search steps (0.6 and 1.2 mV), within the
25 mV that the pattern keeps from the threshold it finds with the same steps, and halved the CPU
time. The machine was shared with other runs, so the CPU times are within about 15 %.

For comparison, the dac bench, which reads each level after a reset cycle below it, puts
latch 1 at 55, 66, 47 and 68 mV at code 16.

With the select pins swapped at tt, so that the core always picks the wrong latch, the deck
counts 64 errors in 128 decisions. The search then finds the unselected thresholds (52.8 and
−53.4 mV). Only the bits equal to the one before are still right, because both latches agree on
them.

``tests/test_core_deck.py`` reads the deck and checks that the expected bits are PRBS7 with at
least 127 compared decisions, that h1 is at code 16 with the offsets at zero, that the data and
select sources are behind 170 and 515 Ohm, that every level is 25 mV from the threshold in use
for either order of the thresholds, and that the deck is what the generator writes.
