Latch DAC
=========

Every speculative latch carries one ``latch_dac``. It pulls current out of the latch outputs
while the latch tracks, which moves the latch threshold by a 6-bit signed offset (for trim) and
a 5-bit h1 of fixed sign (for the loop-unrolled DFE). All figures below come from simulations of
the schematic in ``cells/latch_dac.sp`` with ``cells/cml_latch.sp`` (515 Ohm loads, 16 tail
units). Each table names the deck or command that made it. Decks are run from the project root
with ``python3 -m sim.spice DECK --corner CORNER``.

Ports
-----

=================  =========  =========================================================
Port               Level      Use
=================  =========  =========================================================
``qp``, ``qn``     CML        Latch outputs. Offset current is sunk here
``hp``, ``hn``     CML        h1 current is sunk from ``hp``. ``hn`` carries a balance load
``ckp``, ``ckn``   clock      Same connection as the latch, current flows while ckp > ckn
``off_0..off_5``   CMOS       Offset code, two's complement, ``off_5`` is the sign
``h1_0..h1_4``     CMOS       h1 code, magnitude
``vbn``            bias       Tail bias from ``bias``
=================  =========  =========================================================

On the +h1 latch the lane wires ``hp``/``hn`` to ``qp``/``qn``, so the h1 current raises the
threshold. On the −h1 latch it crosses them (``hp`` to ``qn``), which lowers the threshold by the
same amount. A higher offset code favours a 1 on both latches.

Operation
---------

Each bit is a group of identical step cells, 2^k cells for bit k. A cell is one tail device on
``vbn`` and one NMOS switch driven by the code pin. The codes are static, so a cleared bit simply
turns its tails off. Nothing is dumped, and the DAC draws only the current it uses. The switched
currents are summed on a common source node and steered by an ``nfet_01v8_lvt`` clock pair. The
``ckp`` side goes to the output and the ``ckn`` side goes to ``vdd``, so no DAC current reaches
the latch while it holds (review finding R2).

There are three summing nodes:

* ``sh`` collects the h1 bits and feeds ``hp``.
* ``sp`` feeds ``qn``, which favours a 1.
* ``sn`` feeds ``qp``, which favours a 0.

The offset DAC is one's complement. Offset bit k has 2^k step cells whose switches all drain to
one node, ``so``, and a wide switch pair steers ``so`` to ``sp`` when ``off_5`` is low and to
``sn`` when it is high. The pins carry sign and magnitude: ``rx_ctrl`` inverts the magnitude bits
of a negative code before they leave the logic (``dac_pins`` in ``rtl/rx_ctrl.sv``, and
``offset_pins`` in ``model/link.py`` for the benches). The two's-complement code c of the logic
then gives c steps toward a 1 for c ≥ 0 and −c − 1 steps toward a 0 for c < 0:

====  ============  ================  =====
Code  Logic code    ``off_5..off_0``  Steps
====  ============  ================  =====
+31   011111        011111            +31
+2    000010        000010            +2
+1    000001        000001            +1
0     000000        000000            0
−1    111111        100000            0
−2    111110        100001            −1
−32   100000        111111            −31
====  ============  ================  =====

Codes 0 and −1 both sink nothing, so their step is zero by design, and the range is ±31 steps.
The summed current follows the magnitude and never exceeds 31 steps, and ``sp`` and ``sn`` carry
the same switch load. The search logic is unchanged, since the threshold still never rises with
the code.

A first version (commit 06e323c) kept the pins two's complement and decoded them in the cell with
six inverters and ten NOR2 gates, and a switch to each side on every cell. It worked, but the 55
extra devices a DAC doubled the CPU time of every deck that holds DACs (``doc/failures/dac.rst``),
so the inversion moved into the logic, where it costs five XOR gates a latch. The cell now has
two devices more than the two's-complement DAC had.

Before commit 06e323c the DAC was two's complement without a decode: bits 0 to 4 sank from
``sp`` alone and a 32-cell sign group from ``sn``. Code −1 then sank 63 steps (491 uA at tt, a
0.13 V drop of the output common mode), and under mismatch the two large groups made the
threshold jump by up to 17 mV between codes 0 and −1 (``doc/failures/offset.rst``).

The h1 clock pair is 24 um wide and its drain hangs on ``hp`` alone. A copy of the pair hangs on
``hn`` so both outputs get the same clock feedthrough and junction load. The two offset pairs are
equal and already balance each other. Each summing node, and the replica's source node, has a
2.7 uA bleed tail that is always on. Without it a node whose last bit is cleared floats up slowly
through its clock pair and leaks current from one output for over 100 ns. The bleeds on ``hp`` and
``hn`` are equal, as are those on ``qp`` and ``qn``, so they add no threshold.

Sizing
------

The DAC is not a logic gate, so the swing-first steps of the SCL thesis (Chapter 4, Proposed
Design Methodology) do not size it directly. Its currents follow from the latch, whose load
resistance and tracking gain turn a DAC current into an input threshold. We first estimated the
threshold per microampere with the latch held tracking (``dac_static.sp``), then sized the full
scale from clocked decisions (``benches.dac``), because the clocked threshold is only about half
the tracking estimate (``doc/failures/dac.rst`` has the reason).

The offset step devices use the unit tail's 0.5 um length so that they follow the replica bias.
The h1 step does not. A step drawn like the tail (2.75/0.5, 0.48 of a unit) lost current against
the tail at −40 C, where the sample pair needs the most current for a given threshold, so the top
code fell to about 122 mV there while it reached 171 to 175 mV at 100 C
(``doc/failures/dac.rst``). The step is now 3.1/0.75. The longer channel is less
velocity-saturated, so its current follows the mobility, which rises at −40 C, more closely than
the 0.5 um tail does. The top code then draws 0.97 to 1.01 of the latch tail at −40 C and 0.94 to
0.96 at 100 C (table below), where the shorter step drew 0.94 to 0.96 and 0.99 to 1.01. The step is
0.47 of a unit at tt. Its share of the tail and the top code's settled threshold at the crossings are
given at the end of the next section.
The offset step was set at ss_lowr
to about 1.5 mV with a 0.6 Vppd clock. Through ``ck_buf`` it is 1.14 to 1.26 mV, which leaves the
trim residual near 0.6 mV and a range of at least ±35 mV.

=================  ================  ==========  ================================================
Instance           Device            W/L (um)    Reason
=================  ================  ==========  ================================================
xh0t..xh4t         nfet_01v8         3.1/0.75    h1 step, 23.7 uA at tt, m = 1 to 16
xh0s..xh4s         nfet_01v8         0.84/0.15   switch, 0.05 V drop at full scale
xhcp, xhcn         nfet_01v8_lvt     24/0.15     up to 890 uA at ff, 99 % switched at 0.6 Vppd
xhbp, xhbn         nfet_01v8_lvt     24/0.15     replica of xhcp/xhcn on ``hn``, bleed only
xo0t..xo4t         nfet_01v8         1/0.5       offset step, 7.8 uA at tt, m = 1 to 16
xo0s..xo4s         nfet_01v8         0.42/0.15   bit switch to ``so``, m = 1 to 16
xsgp, xsgn         nfet_01v8         1/0.15      sign pair, m = 16, 15 uA/um at 31 steps
xsgi, xsgj         n/pfet_01v8       0.42, 0.84  sign inverter, minimum, p twice n
xpcp..xncn         nfet_01v8_lvt     8/0.15      up to 320 uA at ff
xsh_bleed..        nfet_01v8         0.42/1      2.7 uA at tt on sh, sb, sp and sn
=================  ================  ==========  ================================================

The sign inverter is left at the minimum size, because the codes are static between votes.

Currents and headroom
---------------------

``benches/sizing/dac_current.sp`` holds the outputs at 1.5 V and the clock at the 0.6 Vppd
minimum, with ``vbn`` from a bench replica of the unit current. The h1 figures have the bleed
taken off. The margins are VDS − VDSAT at full scale, the smaller of ``hp`` at 1.5 V and at 1.2 V
(about the lowest it reaches at the threshold of the top code), with the clock at 0.6 Vppd or at
0.9 Vppd, close to the least that ``ck_buf`` delivers (0.85 Vppd at ss on the dac bench). The
clock pairs are lower pairs and may run in triode, so only the tails are held to 50 mV.

=============================  =======  =======  =======  =======
Figure                         tt       ss       ff       ss_lowr
=============================  =======  =======  =======  =======
Unit current (uA)              50.0     39.6     62.1     52.3
Bleed on hp and hn (uA)        2.69     2.01     3.64     2.57
h1 step (uA)                   23.7     18.6     29.9     23.9
h1 full scale (uA)             714      555      908      704
Full scale in steps            30.1     29.8     30.4     29.4
h1 tail VDS (V)                0.37     0.34     0.42     0.31
h1 switch drop (V)             0.035    0.042    0.029    0.051
h1 tail margin, 0.6 Vppd (mV)  165      119      233      65
h1 tail margin, 0.9 Vppd (mV)  224      177      293      120
h1 pair margin, 0.6 Vppd (mV)  654      641      649      647
h1 current in hold (uA)        1.2      3.6      0.2      5.8
Offset step (uA)               7.8      5.7      10.4     7.6
Offset +31 (uA)                232      168      313      222
Offset −32, 31 steps (uA)      −232     −168     −313     −222
Offset −1 (uA)                 0.00     0.00     0.00     0.00
Offset tail VDS, +31 (V)       0.36     0.34     0.41     0.30
Offset switch drop, bit 4 (V)  0.025    0.031    0.022    0.039
Offset sign pair drop (V)      0.018    0.020    0.016    0.026
Offset tail margin, ±31 (mV)   200      158      268      97
=============================  =======  =======  =======  =======

The offset rows were run again on the sign-and-magnitude cell (``dac_current.sp``, this
commit's deck). Code −32 is now 31 steps, so the two ends are equal and opposite, and code −1
sinks nothing. Before, −32 drew 32 steps (−241 uA at tt) and −1 drew 63. The sign pair adds
18 to 26 mV in series with the bit switches, and the tail of bit 4 keeps 97 mV over VDSAT at
ss_lowr.

The full scale is 29.4 to 30.4 steps instead of 31, because the tails lose a little current as the
summing node drops at high codes. Every step cell of a bit sees the same drain node, so this
compresses the curve but cannot reverse a step. The h1 rows are those of the 3.1/0.75 step. The
h1 tail keeps 65 mV over VDSAT at ss_lowr with the 0.6 Vppd minimum clock, against 77 mV with the
shorter step.

``benches/sizing/dac_share.sp`` compares the top code with the latch tail while the latch tracks
on a static 0.9 Vppd clock, with its inputs at 1.375 V and ``vbn`` from ``bias``. Above 1 the
tracking latch could not balance, and the clocked latch keeps its threshold only through the
sample pair's integration after the edge. Below, the share of the 3.1/0.75 step is set beside that
of the 2.75/0.5 step it replaced. The crossings are ss at −40 C (ss_cold, 1.71 V, high R and C),
tt at −40 C and 1.71 V (tt_cold), ff at −40 C and 1.71 V with low R and C (ff_cold_lowv), ff at
−40 C with high R and C (ff_highrc), ff and tt at 100 C and 1.71 V (ff_hot_lowv, tt_hot) and ss
at 100 C and 1.89 V (ss_hot_highv), run from a scratch header like the sign-off's.

===============  ============  ============
Corner           3.1/0.75      2.75/0.5
===============  ============  ============
tt               0.961         0.982
ss               0.953         0.988
ff               0.975         0.964
ss_lowr          0.937         0.996
ss_cold          1.009         0.943
tt_cold          0.992         0.950
ff_cold_lowv     0.975         0.954
ff_highrc        0.995         0.955
ff_hot_lowv      0.936         1.011
tt_hot           0.945         1.001
ss_hot_highv     0.956         1.000
===============  ============  ============

The settled top code (``dac_top``: code 31 over code 0, each the mean of its thresholds after a 0
and after a 1 with the level held two cycles, extracted core) is below. The ss_cold and tt_cold
figures are the sign-off rows of the clean-clone run of be51d83, and the others come from the
same bench on the code of be51d83, run once outside the sign-off from a scratch header. The
2.75/0.5 step was measured at the two rows only, with ``signoff sim`` on the code before the step
changed.

===============  ============  ============
Crossing         3.1/0.75      2.75/0.5
===============  ============  ============
ss_cold          136.2 mV      122.4 mV
tt_cold          131.8 mV      124.0 mV
ff_cold_lowv     134.7 mV      not run
ff_highrc        136.1 mV      not run
ff_hot_lowv      158.2 mV      not run
tt_hot           156.8 mV      not run
ss_hot_highv     165.2 mV      not run
===============  ============  ============

Tracking estimate
-----------------

``benches/sizing/dac_static.sp`` holds the latch and DAC tracking at 0.6 Vppd, with the same
bench ``vbn`` as above, and sweeps the input to find where ``qp`` = ``qn``.

=========================  =======  =======  =======  =======
Figure                     tt       ss       ff       ss_lowr
=========================  =======  =======  =======  =======
Tracking gain              1.67     1.66     1.63     1.44
h1 code 1 (mV)             6.74     7.13     6.41     8.43
h1 code 31 (mV)            297      332      259      369
Offset code +1 (mV)        −2.17    −2.09    −2.28    −2.50
=========================  =======  =======  =======  =======

Clocked thresholds
------------------

The tables of this section were measured on the 2.75/0.5 h1 step that the 3.1/0.75 step
replaced, and they show how the bench and the cell came to be. The present figures are in the
README and the datasheet.

``python3 -m benches.dac --corner CORNER`` is the sign-off ``dac`` bench run locally. It clocks
the latches as the lane does: the bench clock (1.6 GHz, 800 mVppd into 100 Ohm from 50 Ohm per
side, 30 ps edges, through 100 nF, starting at its crossing) drives ``ck_buf``, whose even pair
clocks a ``dfe_core`` with the +h1 and −h1 ``latch_dac`` cells and the alignment latch, and whose
odd pair clocks a second core with its two DACs and the clock ``cml2cmos``, with the lane's
20 fF of spine on each clock net. ``vbn`` and ``vck`` come from ``bias`` on a 100 uA reference.
The measured latch is the even +h1 latch, its input is driven through 50 Ohm per side at
1.375 V, and its mux input is selected. The odd core sits at a static 0. Thresholds are found
from clocked decisions, each one following a reset 40 mV below the window's centre, and are
given relative to the same latch with its DAC tails off. The table below is from the schematic
with the two's-complement DAC, before commit 06e323c. Its offset step spans 63 steps, and its
smallest step at code 0 is the smaller of −1 to 0 and 0 to +1.

=============================  =======  =======  =======  =======
Figure                         tt       ss       ff       ss_lowr
=============================  =======  =======  =======  =======
h1 at code 31 (mV)             138.9    160.9    122.3    164.3
h1 at code 0 (mV)              0.0      0.0      0.4      0.0
Codes with both decisions      32       32       32       32
Non-rising steps               0        0        0        0
Smallest h1 step (mV)          2.61     3.03     2.04     3.45
Largest h1 step (mV)           8.47     8.41     6.95     8.94
Offset −32 (mV)                36.6     38.6     36.6     40.5
Offset +31 (mV)                −35.3    −38.6    −35.7    −39.2
Offset step (mV)               1.14     1.23     1.15     1.26
Smallest step at code 0 (mV)   1.21     1.14     0.96     1.14
Held swing at code 31, 1 (mV)  358      284      370      335
Held swing at code 31, 0 (mV)  372      260      391      349
Held swing, DAC off (mV)       375      335      396      347
Memory added by the DAC (mV)   0.76     3.49     0.44     1.52
Latch clock, least (Vppd)      0.99     0.85     1.11     0.89
CPU time (s)                   1137     1308     1203     1252
=============================  =======  =======  =======  =======

The search stops at a 0.4 mV bracket, so 0.0 at code 0 means below that. The held swing is the
smallest differential read 20 ps before the clock leaves hold, over decisions at least 10 mV from
the threshold. At ss the top code takes 50 to 75 mV off it, and more than 250 mV is left. The h1
curve is not uniform: the steps grow toward the top as the sample pair runs out of linear range
and the DAC current nears the latch tail. On the two's-complement DAC the smallest step either
side of code 0 showed that the sign change, where the summed current jumped from 0 to 63 steps,
kept the threshold falling.
With the 0.6 Vppd bench clock used before, the same cell gave 156.0, 159.9, 152.3 and
170.5 mV at the top code and offset steps of 1.32 to 1.55 mV. The faster, larger clock from
``ck_buf`` cuts the DAC off sooner, most of all at ff (``doc/failures/dac.rst``).

The bench runs two ngspice jobs at a time by default (``--jobs``), so a corner took about 10
minutes of wall time on the schematic.

The sign-and-magnitude DAC was measured by the ``dac`` bench in the sign-off of ``.ci/run`` on a
clean clone of commit 08e5018, on the extracted DFE core with the schematic ``latch_dac``,
``cml_latch``, ``bias``, ``ck_buf`` and ``cml2cmos``. The bench measures codes −2, −1, +1 and +2
besides the ends (code 0 is h1 code 0), takes the offset step over the 62 steps between the ends,
and reports the smallest step from −2 to −1, 0 to +1 and +1 to +2 apart from the step from −1 to
0, which is zero by design.

==========================================  ===========  ===========  ===========  ===========
Figure                                      tt           ss           ff           ss_lowr
==========================================  ===========  ===========  ===========  ===========
Offset −32, 31 steps toward a 0 (mV)        37.40        39.74        35.69        40.12
Offset −2 (mV)                              1.52         1.59         1.41         1.52
Offset −1 (mV)                              0.00         0.38         0.00         0.00
Offset 0 (mV)                               0.38         0.00         0.00         0.00
Offset +1 (mV)                              −1.41        −1.14        −1.52        −1.34
Offset +2 (mV)                              −2.55        −2.73        −2.67        −2.93
Offset +31 (mV)                             −37.66       −39.18       −37.01       −40.71
Offset step over 62 steps (mV)              1.211        1.273        1.173        1.304
Smallest single step near zero (mV)         1.14         1.14         1.14         1.34
h1 at code 31 (mV)                          150.09       172.44       137.15       173.58
h1 at code 0 (mV)                           0.38         0.00         0.00         0.00
Codes with both decisions, non-rising       32, 0        32, 0        32, 0        32, 0
Smallest and largest h1 step (mV)           2.82, 9.13   3.62, 10.96  2.28, 8.07   3.33, 9.83
Held swing at code 31, 1 and 0 (mV)         355, 374     319, 306     372, 399     312, 335
Held swing, DAC off (mV)                    376          333          402          343
Memory added by the DAC (mV)                1.03         3.49         0.38         1.79
Latch clock, least (Vppd)                   0.97         0.83         1.09         0.88
==========================================  ===========  ===========  ===========  ===========

The figures are offsets from the DAC-off reference, found to 0.4 mV, so codes −1 and 0, which
draw the same current, read within that of each other. A run of the bench at tt outside CI
(``signoff sim signoff/rx.toml dac --corner tt`` at commit 0b02365, same cells) took 1339
CPU-seconds (``/usr/bin/time -v``, user) and 15.7 minutes of wall time with two ngspice jobs on a
shared machine. The first one's-complement cell, with its decode in the cell, took 2790
CPU-seconds for the same run at commit 06e323c (``doc/failures/dac.rst``).

Training on the model with the sign-and-magnitude pins ran in the same sign-off: the logic in
Icarus trained to offset codes 0 at every corner and h1 code 15 with no flag, and the model eye is
391.1 mV at tt (README, Results).

Drive through the front end
---------------------------

The ``dac`` bench now feeds the measured latch as the lane does. A driver of 50 Ohm per side
goes onto the pads, ``pad_esd`` and ``term``, and ``ctle`` drives ``cp`` and ``cn`` with
``cal_short`` open on them. Both ``dfe_core`` instances sit on ``cp``/``cn``, with the lane's
wire estimates on the pads and the CTLE outputs. The latch therefore sees the CTLE's 170 Ohm
loads and its output common mode (about 1.46 V at tt) instead of a 1.375 V source.
The driver is referred to the termination's centre tap ``vcm`` and is DC coupled. Through the
lane's 100 nF and the 100 Ohm around it, a level would droop by about 1 % in 100 ns, which is
0.3 mV over one segment at the top code and close to the 0.4 mV resolution.

Every level is read from ``v(cp) - v(cn)`` at the clock crossing that starts its hold, and the
thresholds are given in those units. The CTLE's peaking puts a level that follows its 40 mV
reset about 9 mV over its settled value at the sampling instant (at tt), and its tail after
a segment moves the next segment's levels by up to 9 mV. Because each level is read where the
latch samples it, none of that enters a threshold. It only places the levels, so each config
keeps a line from the levels it asked for to those read in its last pass, and the next pass
asks through it. A record whose read levels do not rise with those asked, at a slope within a
factor of 2, fails the run.

The search works at the latch input as follows.

* The code ends, the DAC-off reference, the bare latch and the four offset codes around zero
  start from the expected windows of the model stage's search (``dac.expected_window``). The
  reference's window reaches 10 mV further on each side for the held swing with the DAC off.
* The other h1 codes follow in five rounds (16, then 8 and 24, then 4, 12, 20 and 28, then the
  other even codes, then the odd ones). A code starts between the chord over its nearest found
  neighbours, which bounds it from above because the steps grow with the code, and the
  neighbouring chords extended, which bound it from below, with 1.6 mV more on each side
  (``dac.window_between``). A window that a closing pass can cover is one at once.
* Each pass puts four levels inside a bracket, and a pass that can close it spans the bracket
  and 0.25 mV more on each side at 0.8 of the resolution. A threshold is taken only from a pass
  that brackets it to the resolution on its own, so both ends are measured in the last pass. The
  resolution is 0.4 mV for the ends and 1.2 mV for the h1 codes between them (next section).
* Every level still follows a reset cycle 40 mV under it. The decks of the ends keep their
  configs in place until all of them are found, and those of the codes between the ends do not.
  The decks run with the options of the model stage's search (``QUICK_OPTIONS``), which now
  include the KLU solver. KLU had stopped the older deck, driven at the latch inputs, at its
  first step, and it runs through the front end.

``signoff sim signoff/rx.toml dac --corner C`` on the extracted core gave the figures below at
commit 05380fb (CTLE drive, before KLU), beside the sign-off of 08e5018 at tt. With KLU
(the code of commit 3118469) tt and ss were run again, and every printed figure was the same to
its last digit, in 471 against 669 CPU-seconds at tt and 815 against 1225 at ss.

==========================================  ===========  ===========  ===========  ===========  ===========
Figure                                      tt, 08e5018  tt           ss           ff           ss_lowr
==========================================  ===========  ===========  ===========  ===========  ===========
h1 at code 31 (mV)                          150.09       150.97       173.65       137.68       174.74
h1 at code 0 (mV)                           0.38         0.32         0.51         0.09         0.23
Codes with both decisions, non-rising       32, 0        32, 0        32, 0        32, 0        32, 0
Smallest and largest h1 step (mV)           2.82, 9.13   2.72, 8.95   3.77, 10.67  2.25, 8.76   3.44, 9.45
Offset −32 and +31 (mV)                     37.40,       37.31,       40.45,       35.14,       40.35,
                                            −37.66       −39.17       −41.06       −37.18       −41.66
Offset step over 62 steps (mV)              1.211        1.234        1.315        1.166        1.323
Memory added by the DAC (mV)                1.03         1.16         3.19         0.63         1.60
Latch clock, least (Vppd)                   0.97         1.01         0.84         1.15         0.90
Simulated cycles                            about 2600   1476         2674         1429         1259
CPU time without KLU (s)                    1339         669          1225         698          572
CPU time with KLU (s)                                    471          815
==========================================  ===========  ===========  ===========  ===========  ===========

At ss the latch's memory (3.2 mV) makes decisions near a threshold disagree between passes, so
brackets close later. There the first window of many h1 codes between the ends also missed, and
each of them fell back on the wide window, a 16-level pass and two more. A code whose first
window misses now looks between the thresholds of its nearest found neighbours
(``dac.window_around``, eight levels), where a monotonic DAC must put it. With that change
(commit 11edf47) the four corners took 1376, 1881, 1370 and 1259 cycles at tt, ss, ff and
ss_lowr against 1476, 2674, 1429 and 1259, with every figure of the code ends unchanged, 32 codes
and none non-rising at each corner, and the smallest and largest h1 steps at ss 3.94 and
10.36 mV against 3.77 and 10.67 mV.
``signoff sim signoff/rx.toml dac_top`` (ss, −40 C, extracted core) gave 120.85 mV at the top
code against 120.44 mV in the sign-off of 08e5018, in 95 cycles and 57 CPU-seconds (39 with
KLU, the same figure), so the h1 DAC was left as it is. The CPU time of 08e5018 is from a run
outside CI, as stated above.

The bench prints ``cycles`` and ``cpu_s`` (user and system time of the bench and its ngspice
runs) and a progress line a pass on stderr with that pass's cycles and CPU seconds. At tt the
ends took 460 of the 1476 cycles.

Coarse brackets between the code ends
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows on the h1 codes between the ends only ask whether every step rises, and the smallest
step at any corner is 2.25 mV (ff). Those 30 codes are therefore bracketed to 1.2 mV, not
0.4 mV, with their closing pass at 0.96 mV. The code ends, the DAC-off reference, the bare latch
and the offset codes keep 0.4 mV. A step with a coarsely bracketed end is decided from the two
brackets (``dac.step_verdict``). It rises when the lower code's bracket lies wholly below the
upper code's by at least 0.4 mV, and it falls when the reverse holds. Otherwise both codes are
searched again to 0.4 mV over their bracket and 0.5 mV more on each side
(``dac.window_refine``), and the step is decided by its two thresholds as before. A refined code
can leave its other step undecided, so this repeats until every step is decided, and a step
still open after that fails the run. Brackets 0.4 mV apart mean that thresholds found to
0.4 mV would rise too, so ``h1_nonmonotonic``, ``h1_codes``, ``h1_top_mv`` and ``h1_zero_mv``
are decided exactly as before. A code whose search fails still counts as a step that does not
rise.

``h1_step_min_mv`` and ``h1_step_max_mv`` are now bounds. Every step is at least
``h1_step_min_mv``, the smallest gap from the top of one code's bracket to the bottom of the
next, and at most ``h1_step_max_mv``, the largest span from the bottom of one to the top of the
next. Each bound lies up to two brackets (2.4 mV) beyond the step itself.

The decks of these codes no longer hold found codes in place, so a code that needs another pass
costs its own cycles only. At ss a code's threshold moved by up to 2.6 mV with the codes around
it in the deck, past the edge of its first window. Such a code next spans that window and 4 mV
more beyond the edge that its decisions point past, at the closing spacing
(``dac.window_beside``). At ss that closed five of the seven codes that missed in one pass. A
first window too wide to close at once still falls back on the window between the neighbours.

``signoff sim signoff/rx.toml dac --corner C`` on the extracted core gave the figures below,
before at commit 76302ac and after with the code of commit fe796e2, one run at a time with two
ngspice jobs on the shared machine. ff and ss_lowr were not run. Every figure of the ends, the offset codes and
the held swings came out the same to its last printed digit, no step needed a refinement, and
the bounds hold the steps found before.

=================================  =========  =========  =========  =========
Figure                             tt before  tt after   ss before  ss after
=================================  =========  =========  =========  =========
h1 at code 31, at code 0 (mV)      150.97,    150.97,    173.65,    173.65,
                                   0.315      0.315      0.505      0.505
Codes, non-rising steps            32, 0      32, 0      32, 0      32, 0
Smallest h1 step (mV)              2.717      ≥ 1.479    3.944      ≥ 2.280
Largest h1 step (mV)               8.954      ≤ 10.092   10.357     ≤ 11.181
Codes between the ends at 0.4 mV   30         0          30         0
Latch clock, least (Vppd)          1.009      1.011      0.842      0.842
Cycles, ends                       467        467        669        669
Cycles, codes between the ends     909        512        1212       739
Passes, codes between the ends     15         8          19         14
CPU seconds, ends                  175        135        213        210
CPU seconds, codes between         269        139        350        243
CPU seconds, bench (``cpu_s``)     445        274        562        455
=================================  =========  =========  =========  =========

The CPU seconds of the two phases are the sums of the progress lines. The load of the machine
moved them by up to a factor of 2.2 for the same decks, so only runs close in time are compared.
The ss columns are two runs back to back. The tt after column is a run of commit fac4daa, whose
decks at tt are those of fe796e2 because no code missed its first window there, close in time to
a before run that took 450 CPU-seconds. A run of fe796e2 at tt on the fully loaded machine gave
the same figures and cycles in 610 CPU-seconds. The least latch clock at tt moved by 2 mV,
because it is read over decks that now hold other codes.

The codes between the ends took 52 % of their CPU time at tt and 69 % at ss, and the bench 62 %
and 81 %, short of half. The ends, which keep 0.4 mV and were left alone, are now about half of
the bench. At ss seven codes between the ends still needed a second window, as their thresholds
moved with the deck around them (``doc/failures/dac.rst``).

Thresholds for other benches
----------------------------

``benches.dac.clocked_thresholds(netlist_path, netlist_text, header_text, vdd, folder, configs)``
gives the clocked threshold of any list of DAC settings through exactly this clock path, in
differential volts at the latch input, each bracketed to 0.4 mV or else an error. A setting is a
``Config`` (or a tuple of name, h1 code and offset code), and ``latch="minus"`` measures the −h1
latch. The thresholds are absolute, so the DAC's share is the difference from
``Config("reference", dac="off")``. For the DAC-off reference, h1 codes 0 and 31 and the two
offset ends, one call took 188 CPU-seconds at tt and gave 0.0, 138.9, 36.6 and −34.9 mV.
The model stage calls it through ``dac.model_thresholds`` with a 1 mV resolution, for the
reasons given in ``doc/lane_cost.rst`` (section Resolution of the clocked thresholds).

Side effects on the latch
-------------------------

The DAC's output load slows the latch outputs while tracking, so the latch remembers its last
decision a little more. The last row of the clocked table is the extra threshold shift after a 0
(the bare latch against the latch with the DAC off). We also ran the bench code once at ss with
the reset cycle above the window, so that each decision followed a 1. The shifts were ±4.1 mV with
the DAC and ±1.9 mV without it, equal and opposite for the two histories, so this is memory and not
offset. In the lane it acts like a small post-cursor two bits back. Through ``ck_buf`` at ss the
threshold also moves with how far below it the previous input was, by tens of millivolts at the
top code (``doc/failures/dac.rst``, reset level), which is why the bench fixes that distance.

``benches/sizing/dac_clock_load.sp`` gives the clock input capacitance of one DAC at h1 code 31
and offset code +31, from an AC run at 1.6 GHz, beside one latch. No offset code draws on both
offset clock pairs any more. With the two's-complement DAC at code −1, where both did, the DAC
gave 55.8, 54.8, 57.6 and 55.1 fF at the crossing and 42.4, 43.6, 41.5 and 43.7 fF while
tracking.

=========================  =======  =======  =======  =======
Figure (fF on ``ckp``)     tt       ss       ff       ss_lowr
=========================  =======  =======  =======  =======
DAC at the clock crossing  56.2     55.2     57.9     55.5
DAC while tracking         45.4     46.3     44.2     46.4
Latch at the crossing      33.1     32.4     34.4     32.9
Latch while tracking       21.4     24.2     19.8     26.2
=========================  =======  =======  =======  =======

The h1 current at a code k is k steps (23.7 uA each at tt), and the offset current at a code c is
c steps for c ≥ 0 and −c − 1 steps for c < 0. At mid-scale h1 and a small positive offset a DAC draws about 0.4 mA at tt.
