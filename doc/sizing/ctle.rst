CTLE and calibration short
==========================

The CTLE is a single source-degenerated CML stage. Each input transistor has its own tail of
40 unit devices on ``vbn``, and the two sources are joined by a poly resistor and a MIM
capacitor. At low frequency the resistor degenerates the pair, and above the RC zero the
capacitor bypasses it, so the gain climbs from about 0.8 towards gm*R. The loads are three
parallel copies of the replica's poly unit (``res_generic_po`` w=1 l=10), so the replica bias
holds I*R, and with it the drop below ``vdd``, over every R corner.

``cal_short`` is a transmission gate across the CTLE outputs, on while ``cal`` is high. At the
CTLE output common mode the nmos has almost no gate drive, so the pmos carries the short.

Every figure below comes from the schematic (``cells/ctle.sp``, ``cells/cal_short.sp``),
simulated in ngspice at the corner named beside it. The benches load the CTLE with
``cal_short`` (off unless stated), four ``cml_latch`` cells from ``cells/cml_latch.sp`` (two
tracking and two holding, clocks held at 1.3 V and 0.7 V through 50 Ohm) and the wire estimates
in the cell. ``vbn`` comes from ``cells/bias.sp`` with a 100 uA reference, and the input is
driven through 50 Ohm per side around 1.25 V.

Ports
-----

======== ========= ==================================================
Port     Direction Description
======== ========= ==================================================
inp, inn in        Data from the termination, common mode 1.25 V
outp     out       To the four speculative latch inputs, high for a 1
outn     out       Complement of ``outp``
vbn      in        Tail bias from ``bias``
vdd, vss supply
======== ========= ==================================================

Sizing
------

We follow the SCL thesis, Chapter 4, Proposed Design Methodology, steps 1 to 3 (swing, tail
current, width), and then set the degeneration for boost.

Swing
   The output common mode sets the drop. At 1.71 V an output of 1.35 to 1.40 V needs 0.31 to
   0.36 V per side at balance, and we use about 0.33 V. The differential output can then reach
   0.66 V, which leaves room for the largest expected signal (200 mV at 1.6 GHz gives 0.44 V).

Tail current
   The budget is 4 mA, so each side gets 40 units (2 mA at tt). The load is 0.33 V / 2 mA, about
   170 Ohm, made as three 511 Ohm units in parallel.

Width
   With the sources tied (no degeneration) we sweep the pair width for gm*R at ss_lowr
   (``benches/sizing/ctle_width.sp``). We take 60 um, twice the 1.2 unity-gain target, because
   the degeneration later divides the DC gain by about three. Beyond that width gm*R grows
   slowly while the output pole drops.

   ===== ===== ======= ====== ============
   Width gm    Vov     gm*R   3 dB, tied
   um    mS    V              GHz
   ===== ===== ======= ====== ============
   20    7.7   0.41    1.13   5.9
   40    13.2  0.29    1.87   5.6
   60    17.0  0.24    2.35   5.2
   80    19.8  0.21    2.69   4.8
   100   21.9  0.18    2.94   4.4
   120   23.6  0.17    3.14   4.1
   ===== ===== ======= ====== ============

   The 60 um pair is an lvt device. A standard-VT pair put the sources at 0.28 V at ss_lowr and
   left the tails only 66 mV above saturation (see ``doc/failures/ctle.rst``).

Degeneration
   ``benches/sizing/ctle_degeneration.sp`` sweeps the resistor length (w=1, about 51 Ohm per um
   at tt) and the side of a square MIM capacitor at every corner. The table gives the boost at
   1.6 GHz at ss_lowr, the corner with the least boost.

   ============ ===== ===== ===== ===== =====
   R length um  C 20  C 28  C 32  C 36  C 40
   ============ ===== ===== ===== ===== =====
   4            3.4   5.5   6.2   6.7   7.0
   5            4.6   6.8   7.5   7.9   8.2
   6            5.6   7.9   8.6   9.0   9.3
   7            6.6   8.9   9.5   9.9   10.2
   ============ ===== ===== ===== ===== =====

   We chose l=5 (255 Ohm at tt) and 36 by 36 um (2.6 pF). That keeps the DC gain near 0.8 and
   the boost between 7.9 and 8.9 dB at every corner, with the peak between 1.4 and 2.7 GHz. A
   longer resistor adds boost at the cost of DC gain and a wider spread over corners.

Results
-------

The boost comes from ``benches/ctle.sp`` and the rest from ``benches/sizing/ctle_op.sp``, both
at the corner in the column heading. The 3 dB bandwidth is taken above the peak, 3 dB below the
peak gain, because the gain stays above its DC value to beyond 20 GHz.

============================== ====== ====== ====== =======
Figure                         tt     ss     ff     ss_lowr
============================== ====== ====== ====== =======
Boost at 1.6 GHz, dB           8.86   8.92   8.35   7.92
DC gain, dB                    -1.51  -1.55  -1.56  -1.89
Gain at 1.6 GHz, dB            7.35   7.37   6.78   6.02
Peak gain, dB                  7.43   7.39   7.27   6.10
Peak frequency, GHz            1.97   1.43   2.73   1.97
3 dB bandwidth, GHz            6.95   5.09   9.35   6.68
Output common mode, V          1.461  1.387  1.535  1.390
Supply current, mA             3.98   3.00   5.17   3.94
Input capacitance, fF per side 96     97     91     91
============================== ====== ====== ====== =======

The limit on boost is 6 dB at every corner. Note that the output common mode is within 1.35 to
1.40 V at the 1.71 V corners only. The replica keeps the drop below ``vdd`` between 0.32 and
0.36 V, so the output follows the supply to 1.46 V at tt and 1.54 V at ff, and the latch sample
pairs must accept that range.

Headroom
~~~~~~~~

VDS - VDSAT from ``benches/sizing/ctle_op.sp``. The bench reports an error if any value is
below 50 mV. The high-side and low-side rows hold 200 mV of DC differential input,
which gives the pair and the tail that lose most.

============================== ====== ====== ====== =======
Device                         tt     ss     ff     ss_lowr
============================== ====== ====== ====== =======
Input pair, balanced, V        0.84   0.75   0.93   0.77
Tails, balanced, V             0.29   0.26   0.34   0.21
Input pair, high side, V       0.69   0.59   0.77   0.61
Tail, low side, V              0.23   0.20   0.28   0.15
Source node, balanced, V       0.46   0.45   0.49   0.42
============================== ====== ====== ====== =======

Linearity
~~~~~~~~~

``benches/sizing/ctle_linearity.sp`` sweeps the DC differential input and then drives a
200 mV (peak, differential) sine at 1.6 GHz. The ratios compare the large-signal output with
the small-signal gain times the input.

================================ ====== ====== ====== =======
Figure                           tt     ss     ff     ss_lowr
================================ ====== ====== ====== =======
DC, output at +-200 mV           0.997  0.996  0.998  0.997
DC, slope at 200 mV              0.992  0.989  0.994  0.990
1.6 GHz, 200 mV sine             0.942  0.917  0.966  0.948
================================ ====== ====== ====== =======

The DC transfer is linear to within 1 % over +-200 mV. At 1.6 GHz a full 200 mV input is
amplified to 0.43 V and compresses by up to 8 % (ss), but after 14 dB of channel loss the
signal at that frequency is several times smaller.

Calibration short
-----------------

The pmos is 28 fingers of 5 um at minimum length, and the nmos is two fingers of 5 um.
``benches/sizing/cal_short_width.sp`` sets the pmos width at ss with 10 mV across the gate
around 1.38 V.

=========== ===== ===== ===== ===== =====
pmos, um    80    100   120   140   160
On, Ohm     73.4  58.7  48.9  41.9  36.7
=========== ===== ===== ===== ===== =====

We took 140 um so that the short holds 50 Ohm with some margin. ``benches/sizing/cal_short_ron.sp``
then measures the gate in place on the CTLE outputs, with 40 mV of DC input and ``cal`` high,
and its off capacitance with ``cal`` low (current into one side over that side's voltage at
1.6 GHz, so the coupling between sides counts twice).

============================== ====== ====== ====== =======
Figure                         tt     ss     ff     ss_lowr
============================== ====== ====== ====== =======
On resistance, Ohm             34.5   41.4   28.2   41.3
Output common mode, V          1.461  1.387  1.535  1.390
Residual of 40 mV input, mV    3.3    3.1    3.3    3.8
Off capacitance, fF per side   86     93     78     93
============================== ====== ====== ====== =======

The limit is 50 Ohm at every corner, and ss is the worst. The junctions are modelled with each
finger's own diffusion, so the off capacitance is an upper estimate. The short leaves about
a tenth of the CTLE's output signal across the outputs, so calibration still needs a quiet
input.
