CML latch, mux and DFE core
===========================

One half of the DFE is ``dfe_core``: two speculative ``cml_latch`` cells (``l1`` at +h1, ``l2``
at −h1), a ``cml_mux`` that picks one of them with the other half's decision, and a retiming
``cml_latch``. The same latch cell is also the odd-half alignment latch. Every figure below comes
from ngspice runs of the schematics in ``cells/cml_latch.sp``, ``cells/cml_mux.sp`` and
``cells/dfe_core.sp``, with ``vbn`` from ``cells/bias.sp`` on a 100 uA reference. Each table names
the deck that made it, and the decks are run from the project root with ``python3 -m sim.spice``.

Latch
-----

The latch is the usual three-pair CML latch. A ``nfet_01v8_lvt`` clock pair steers the tail either
into the sample pair, so the latch tracks ``dp``/``dn`` while ``ckp`` > ``ckn``, or into the
cross-coupled hold pair. Decision "1" is ``qp`` > ``qn``.

We followed the swing-first method of the SCL thesis (Chapter 4, Proposed Design Methodology,
steps 1 to 5), with one twist. The swing is fixed by the lane interface at 0.4 V single-ended, so
step 1 only checks that the lower pairs switch and the gates have gain at that swing. The tail is
16 units (780 uA at tt) with 515 Ohm poly loads. With the hold and clock widths below, 12 units
give an output RC of 80 ps, and 20 units drop the hold-loop gain under 2.2 and leave the tail less
than 50 mV above VDSAT at ss_lowr with a 0.6 Vppd clock.

At 0.4 V of swing the hold-loop gain is A = gm·R = 0.2·gm/Id, whatever the tail current, so
A ≥ 2.2 needs a gm/Id of about 11 in the hold pair. That puts it near 13 uA/um, which is why it is
three times wider than the sample pair. The ``lvt`` device gets there with less width than
``nfet_01v8``: in an early sweep at ss_lowr, 32 um of ``nfet_01v8`` reached A = 2.0 where the
``lvt`` pair reached 2.26. The sample pair is kept narrow, because its gm sets
how much DAC current each millivolt of h1 costs.

=========  ===================  ===========  ===================================================
Instance   Device               W/L (um)     Reason
=========  ===================  ===========  ===================================================
xrp, xrn   res_generic_po       2/20.8       515 Ohm at tt, 0.400 V swing at 780 uA
xsp, xsn   nfet_01v8_lvt        10/0.15      gain 1.42 at ss_lowr
xhp, xhn   nfet_01v8_lvt        30/0.15      A = 2.25 at ss_lowr
xcp, xcn   nfet_01v8_lvt        32/0.15      98.5 % switched, tail 72 mV above VDSAT at ss_lowr
xtail      nfet_01v8            5/0.5, m=16  16 tail units
=========  ===================  ===========  ===================================================

The sweeps below are from ``benches/sizing/latch_sweep.sp`` at ss_lowr. It carries a copy of the
latch with its sizes as parameters, loaded as in ``dfe_core`` by one ``cml_mux`` data input, a
``latch_dac`` and the core's 3 fF route, and
steps one size at a time from the chosen point. The gain is the small-signal tracking gain, A
comes from the differential output impedance at DC (2R tracking against 2R/(1 − A) holding), τ is
the regeneration time constant from the holding impedance, and RC is τ·(A − 1).

=====================  ======  =====  =======  ======  ======================
Point                  Gain    A      RC (ps)  τ (ps)  Note
=====================  ======  =====  =======  ======  ======================
12 units, 687 Ohm      1.64    2.42   80.0     56.1    573 uA
16 units, 515 Ohm      1.42    2.25   61.5     49.2    756 uA, chosen
20 units, 412 Ohm      1.25    2.10   50.4     46.0    tail margin 50 mV
sample 6 um            1.01    2.29   62.4     48.3
sample 8 um            1.24    2.27   61.7     48.8
sample 12 um           1.56    2.24   61.5     49.7
sample 16 um           1.78    2.22   61.7     50.7
hold 16 um             1.41    1.76   45.4     59.6
hold 20 um             1.41    1.94   50.0     53.0
hold 28 um             1.42    2.20   59.2     49.4
hold 32 um             1.42    2.29   63.8     49.3
hold 40 um             1.42    2.44   73.0     50.6
=====================  ======  =====  =======  ======  ======================

The clock pair was sized for switching and tail headroom with a static 0.6 Vppd clock on ``vck``.

=============  ===================  ==================  ========================
Clock pair     Switched, tracking   Switched, holding   Tail VDS − VDSAT (mV)
=============  ===================  ==================  ========================
16 um          97.0 %               98.2 %              6
24 um          98.1 %               98.9 %              47
32 um          98.5 %               99.1 %              72
40 um          98.8 %               99.3 %              90
=============  ===================  ==================  ========================

``benches/sizing/latch_gain.sp`` gives the figures of the cell itself at every corner. The
speculative latch has its input from 170 Ohm at 1.375 V and the lane's load (one mux data input,
a ``latch_dac`` and the core's 3 fF route). The retiming latch has its input from 500 Ohm at
vdd − 0.2 V and drives the other half's mux select, the alignment latch and 18 fF of core and lane
route. The swing is read with 0.4 V of static input.

=============================  =======  =======  =======  =======
Speculative latch              tt       ss       ff       ss_lowr
=============================  =======  =======  =======  =======
Tracking gain                  1.69     1.64     1.67     1.42
Hold-loop gain A               2.76     2.43     2.99     2.25
Output RC (ps)                 59.5     79.3     44.3     61.5
τ (ps)                         33.8     55.5     22.2     49.2
Switched, tracking             99.4 %   98.9 %   99.6 %   98.5 %
Switched, holding              99.8 %   99.3 %   99.95 %  99.1 %
Tail current (uA)              779      582      1023     756
Swing (V)                      0.400    0.371    0.429    0.361
=============================  =======  =======  =======  =======

=============================  ======  ======  ======  =======
Retiming latch                 tt      ss      ff      ss_lowr
=============================  ======  ======  ======  =======
Tracking gain                  1.67    1.62    1.64    1.40
Hold-loop gain A               2.73    2.41    2.95    2.23
Output RC (ps)                 63.5    84.2    47.6    64.9
τ (ps)                         36.7    59.8    24.4    53.0
=============================  ======  ======  ======  =======

The hold-loop gain meets 2.2 at ss_lowr, but the output RC does not meet 50 ps for either use
(``doc/failures/cml.rst`` has three attempts). ``benches/sizing/latch_rc_dac.sp`` shows what the
DAC costs: the speculative latch with the lane's load gives 50.2 ps at ss_lowr without a DAC and
61.5 ps with it. Note that ss, not ss_lowr, is the slowest corner for the latch: the
replica bias lowers the current in step with the higher poly resistance, so the same capacitance
sees 32 % more R. The loop timing below is therefore checked at both.

Mux
---

The mux has the select pair below two data pairs, and both data inputs drive one 12 um pair each,
so they see the same load (SCL thesis, Chapter 5, MUX). The select comes from the other half's
retiming latch at the data common mode. Fed there directly, the select pair sits in deep triode
and switches only 88 % of the tail. A level shift of one tail unit through a 7.2 kOhm poly resistor
moves the select down by I·R, which the replica bias holds near 0.37 V at every corner. A 200 fF
MIM cap across each resistor carries the edges, so the select path adds almost no delay.

=============  ===================  ===========  ============================================
Instance       Device               W/L (um)     Reason
=============  ===================  ===========  ============================================
xrp, xrn       res_generic_po       2/20.2       500 Ohm at tt, 0.400 V swing at 800 uA
xap .. xbn     nfet_01v8_lvt        12/0.15      gain 1.47 at ss_lowr
xshp, xshn     res_generic_po       0.5/64       0.37 V select shift at one unit
xcsp, xcsn     cap_mim_m3_1         10/10        200 fF, about ten times the select gate
xisp, xisn     nfet_01v8            5/0.5        one tail unit
xsa, xsb       nfet_01v8_lvt        16/0.15      99.3 % switched at ss_lowr
xtail          nfet_01v8            5/0.5, m=16  16 tail units
=============  ===================  ===========  ============================================

``benches/sizing/mux_sweep.sp`` at ss_lowr, stepping one parameter from the chosen point:

=====================  =========  ================  ===========  ======================
Point                  Gain       Select switched   Shift (V)    Tail VDS − VDSAT (mV)
=====================  =========  ================  ===========  ======================
no shift               1.39       88.1 %            0.00         364
shift resistor 32 um   1.47       97.7 %            0.18         296
shift resistor 48 um   1.48       98.9 %            0.28         254
shift resistor 64 um   1.47       99.3 %            0.37         199
shift resistor 96 um   1.45       99.4 %            0.54         66
select 8 um            1.43       96.5 %            0.37         90
select 12 um           1.46       98.7 %            0.37         158
select 24 um           1.48       99.6 %            0.37         246
data 8 um              1.15       99.0 %            0.37         186
data 16 um             1.70       99.3 %            0.37         205
=====================  =========  ================  ===========  ======================

``benches/sizing/mux_gain.sp`` runs the cell with 500 Ohm sources and a retiming latch as load.
The delay is from input to output zero crossing for a 0.8 Vppd step with 30 ps edges.

=============================  ======  ======  ======  =======
Mux                            tt      ss      ff      ss_lowr
=============================  ======  ======  ======  =======
Gain                           1.79    1.69    1.80    1.47
Delay (ps)                     19.5    22.6    17.2    20.1
Select switched                99.8 %  99.6 %  99.9 %  99.3 %
Select shift (V)               0.378   0.367   0.391   0.365
Tail current (uA)              802     599     1054    783
Swing (V)                      0.400   0.371   0.429   0.363
Data input (fF at 1.6 GHz)     19.0    18.4    19.2    18.0
Select input (fF at 1.6 GHz)   15.8    17.6    14.6    17.8
=============================  ======  ======  ======  =======

Headroom
--------

``benches/sizing/latch_op.sp`` prints VDS − VDSAT of every tail and pair, for the latch at input
common modes of 1.375 V (speculative) and 1.6 V (retiming and alignment), in both clock states,
and for the mux with its a input selected. The hold runs start from a decided latch. Devices
carrying less than 50 uA are off and are not judged, and the lower pairs (clock and select) may
run in triode. Every judged device has at least 50 mV to spare.

===================================  =========  =========
VDS − VDSAT (mV)                     ss         ss_lowr
===================================  =========  =========
Latch 1.375 V, tracking: tail        119        72
Latch 1.375 V, tracking: sample      757        768
Latch 1.375 V, tracking: clock       69         51
Latch 1.375 V, holding: tail         138        93
Latch 1.375 V, holding: hold         269        281
Latch 1.375 V, holding: clock        374        359
Latch 1.6 V, tracking: tail          132        86
Latch 1.6 V, tracking: sample        555        566
Latch 1.6 V, tracking: clock         258        238
Latch 1.6 V, holding: tail           138        93
Latch 1.6 V, holding: hold           270        282
Mux: tail                            272        212
Mux: shift current sinks             761        739
Mux: data pair                       303        327
Mux: select pair                     92         69
===================================  =========  =========

The smallest judged margin is 186 mV at tt, 119 mV at ss, 237 mV at ff and 72 mV at ss_lowr.

DFE core
--------

``dfe_core`` instances the speculative latches with ``ckp`` and ``ckn`` swapped, so they hold
while the core's ``ckp`` > ``ckn``, and the retiming latch with the clock as is, so it is
transparent in the same phase. The lane feeds the even core its clock as is and the odd core the
clock swapped. Each ``latch_dac`` takes the clock of its own latch, which is the core clock
swapped. The core's own wire estimates cover the routes between its cells.

The other blocks need these input capacitances, from ``benches/sizing/loop_cin.sp`` at 1.6 GHz
with a differential drive. The data input includes both speculative latches, and the clock figure
is for one latch clock pin.

====================================================  ======  ======  ======  =======
Input capacitance (fF)                                tt      ss      ff      ss_lowr
====================================================  ======  ======  ======  =======
Core data input, speculative latches holding          23.9    24.0    23.7    24.4
Core data input, speculative latches tracking         33.5    32.1    34.3    32.3
Latch clock pin, its device conducting                20.7    21.5    20.1    23.2
Latch clock pin, the other device conducting          45.4    45.4    44.2    47.1
====================================================  ======  ======  ======  =======

Loop timing
-----------

``benches/sizing/loop_timing.sp`` runs one core from a ±25 mV input in the pattern 1100, so that
every decision of the half flips and its latch tracks the new bit for only half a UI. The clock is
the slowest allowed, 0.6 Vppd on ``vck`` with 30 ps edges through 200 Ohm per side. Each stage is
timed where its differential output reaches 250 mV toward the new bit, and the set-up slack is
1 UI minus the time from the clock edge to the retiming output reaching 250 mV. The mux reaches
250 mV slightly before its input does because of its gain.

=============================  ======  ======  ======  =======
Loop from 25 mV (ps)           tt      ss      ff      ss_lowr
=============================  ======  ======  ======  =======
Speculative clock-to-output    99.9    179.1   59.6    148.9
Mux                            −6.8    −12.7   −4.9    −4.1
Retiming latch                 40.7    50.0    35.7    41.3
Loop                           133.7   216.4   90.4    186.0
Set-up slack                   178.8   96.1    222.1   126.5
=============================  ======  ======  ======  =======

The loop fits in 1 UI with more than 20 % to spare at every corner (250 ps is the limit). It
exceeds the 210 ps breakdown at ss, where the speculative latch alone takes 179 ps against its
100 ps share, because of the output RC.

Loop bench
----------

``benches/loop.sp`` closes the loop with both halves and crossed selects, with ``bias``,
``ck_buf``, four ``latch_dac`` cells, the alignment latch, the three ``cml2cmos`` converters and
the lane's route estimates. The bench clock is 800 mVppd into 100 Ohm from 50 Ohm per side through
100 nF, with 30 ps edges, and it starts at its crossing for the operating point. The data are
PRBS7 through 170 Ohm per side at 1.375 V, each bit being 100 mV·b[n] + 130 mV·b[n−1]
differential, so the levels are ±230 mV and ±30 mV, and a bit that differs from the one before
has the wrong sign at the latch input. The DAC offsets are at zero and h1 is at code 28, which the
dac bench puts at 117 mV (tt), 137 mV (ss), 104 mV (ff) and 140 mV (ss_lowr), so every level is at
least 73 mV from the threshold in use. A latch without h1, a wrong select or a wrong retiming phase
therefore gives errors. The code is taken from the clocked thresholds, because the tracking
estimate of ``benches/sizing/loop_h1.sp`` is about twice as large: it puts code 16 at 113, 116,
112 and 135 mV and code 31 at 302, 327, 273 and 357 mV, where the dac bench gives 55, 66, 47 and
68 mV and 139, 161, 122 and 164 mV. ``benches/loop_pattern.py`` writes the sources and the
expected bits into the deck.

The first ten decisions are skipped while the loop settles, and the deck prints ``errors`` only
when it has compared at least 127 bits. The loop delay is timed as in the loop timing deck, from
the speculative latch's clock edge to the retiming latch output reaching 250 mV toward the new
bit through the mux, and the worst over the run is printed as ``delay_ps``. The retiming latch
holds 1 UI after that edge, so a crossing inside 1 UI is its set-up, and the budget is 1 UI less
20 % (250 ps).

===============================  ======  ======  ======  =======
PRBS7 loop                       tt      ss      ff      ss_lowr
===============================  ======  ======  ======  =======
Errors                           0       0       0       0
Compared bits                    140     140     140     140
Latch clock from ck_buf (Vppd)   1.04    0.88    1.18    0.93
Clock-to-output (ps)             85.4    149.5   49.1    123.9
Mux (ps)                         −2      8       −2      23
Loop delay (ps)                  127.4   198.5   87.1    166.9
Set-up slack (ps)                185.1   114.0   225.4   145.6
CPU time (s)                     143     160     155     162
===============================  ======  ======  ======  =======

The deck runs with the KLU solver and a 5 ps maximum step, in place of the default solver and
2 ps. ``signoff sim signoff/rx.toml loop --corner C`` at commit 20cd6c2 (extracted core, the
other blocks schematics) then took 88 CPU-seconds a corner against 176 to 194, and every printed figure stayed within 0.1 ps and 1 mV of the old deck's at all four corners
(loop delay 140.15, 216.29, 95.87 and 181.75 ps against 140.23, 216.38, 95.96 and 181.83 ps).

Two known-answer runs at tt show that the bench catches the faults it is there for. With the
select pins of both cores swapped it counts 47 errors in 140 bits, and with every h1 pin on
ground it counts 70. The worst loop delay is 198.5 ps at ss, inside the 250 ps limit and the
210 ps breakdown (100 + 60 + 50 ps), although the speculative latch's clock-to-output alone is
149.5 ps there against its 100 ps share.

Current
-------

At tt a latch draws 779 uA and a mux 802 uA plus 104 uA for its select shift. The four speculative
latches take 3.12 mA of the 5.2 mA planned for them with their DACs, and the two muxes, two
retiming latches and the alignment latch take 4.15 mA of the 5.0 mA planned.
