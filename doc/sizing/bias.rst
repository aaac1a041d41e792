Bias
====

The ``bias`` block sets the current of every CML tail through one net, ``vbn``, and makes the
termination centre tap ``vcm`` and the latch clock bias ``vck``. All figures below come from
simulations of the schematic in ``cells/bias.sp`` with ``python3 -m sim.spice DECK --corner
CORNER``, at commit 757a773 with uncommitted changes (the reference tap at 0.325 ``vdd``).

Replica loop
------------

A replica tail of two unit devices (``nfet_01v8`` w=5 l=0.5, gate on ``vbn``) draws its current
through a 12.0 kOhm ``res_generic_po`` load from ``vdd``. A five-transistor OTA with a
``pfet_01v8_lvt`` input pair compares the replica drain with a poly divider tap at 0.325 vdd and
drives ``vbn``, so the replica drop is held at 0.675 vdd. Because the load and the divider are the
same poly at the same width, the unit current times any poly resistance is a fixed fraction of the
supply. At tt the replica drain sits at 0.585 V. A lane tail whose drain sits elsewhere carries a
slightly different current, which the operating-point table shows for 0.3, 0.5 and 0.8 V. The
lane's tails sit near 0.5 V, where a unit draws about 1 % less than the replica does per unit, so
the load is 1.3 % under 0.675 vdd over 100 uA and the replica carries 101 uA at tt.

The tap level is a compromise inside the OTA. The input pair's VDS - VDSAT is roughly its input
level plus its threshold less ``vbn``, so it is least at ff, 100 C and 1.71 V, where the lvt
threshold and the input level are both at their lowest. The pair's tail gives up what the pair
gains, and it is least at ss and -40 C. At 0.325 vdd the two are 60 and 74 mV there
(``doc/crossed_corners.rst``).

The 100 uA reference from ``iref`` runs into a diode of two tail units and is mirrored once to a
PMOS diode, which gives the OTA its 50 uA tail. The OTA output is the ``vbn`` net itself, so the
dominant pole is set by the 3.4 pF of lane tail gates and a 10 pF MIM decoupling cap.

``vcm`` and ``vck`` come from a second divider string (11, 5 and 20 kOhm) with 10 pF and 5 pF of
MIM decoupling. Neither carries DC load.

Devices
-------

====================  ==========================  ==========  ====================================
Instance              Device                      W/L (um)    Reason
====================  ==========================  ==========  ====================================
xrefdiode             nfet_01v8                   5/0.5, m=2  100 uA reference at unit density
xsink                 nfet_01v8                   5/0.5       50 uA to the PMOS diode
xpdiode, xtail        pfet_01v8_lvt               8/0.5       50 uA OTA tail, VSG about 0.74 V
xinrep, xinref        pfet_01v8_lvt, bulk on vdd  8/0.5       25 uA each at a 0.585 V input level
xloaddiode, xloadout  nfet_01v8                   2.5/0.5     unit density, so VGS matches ``vbn``
xrep                  nfet_01v8                   5/0.5, m=2  replica of two tail units
xrrep                 res_generic_po              1/234.8     12.0 kOhm, 1.215 V at 101 uA
xrtop                 res_generic_po              1/406.7     20.8 kOhm
xrbot                 res_generic_po              1/195.8     10 kOhm, tap at 0.325 vdd
xrcm                  res_generic_po              1/215.3     11 kOhm, 0.55 V at 50 uA
xrck                  res_generic_po              1/97.9      5 kOhm
xrgnd                 res_generic_po              1/391.4     20 kOhm
xcvbn, xcvcm          cap_mim_m3_1                50/50, m=2  10 pF each
xcvck                 cap_mim_m3_1                50/50       5 pF
====================  ==========================  ==========  ====================================

Operating point
---------------

``benches/sizing/bias_op.sp`` loads ``vbn`` with 250 unit tails (drains at 0.5 V) and 100 fF of
route. The unit current is read from a separate unit device at the drain levels shown, and the
reference resistor is a ``res_generic_po`` of w=1 l=10.

=====================================  =======  =======  =======  =======
Figure                                 tt       ss       ff       ss_lowr
=====================================  =======  =======  =======  =======
Iu at VDS 0.5 V (uA)                   50.08    37.90    64.87    49.93
Iu at VDS 0.3 V (uA)                   48.0     36.3     62.1     47.6
Iu at VDS 0.8 V (uA)                   51.9     39.2     67.4     51.6
Reference resistor (Ohm)               510.6    645.0    411.4    488.4
Iu times reference resistor (mV)       25.57    24.45    26.69    24.38
Same, per volt of supply (mV/V)        14.21    14.30    14.12    14.26
``vbn`` (V)                            0.8166   0.7864   0.8427   0.8190
``vcm`` (V)                            1.250    1.187    1.312    1.187
``vck`` (V)                            1.000    0.950    1.050    0.950
Lane tail gate load (pF)               3.40     3.29     3.52     3.35
Supply current with ``iref`` (uA)      408      355      473      405
=====================================  =======  =======  =======  =======

Note that I·R follows the supply. Per volt of supply it holds within 0.7 % of its mean over the
four corners, but the absolute I·R is 4.4 and 4.6 % low at ss and ss_lowr (1.71 V) and 4.4 % high
at ff (1.89 V). Lane benches that used a bench reference of 39.6, 62.1 and 52.3 uA at ss, ff and
ss_lowr will see 37.9, 64.9 and 49.9 uA with this block. The levels ``vcm`` and ``vck`` scale with
the supply in the same way.

With the tap at 0.278 vdd and a 13 kOhm load (the cell at commit 757a773, same deck) the unit
current was 50.02, 37.85, 64.84 and 49.86 uA and ``vbn`` 0.8165, 0.7863, 0.8426 and 0.8188 V at
tt, ss, ff and ss_lowr. Moving the tap to 0.325 vdd raised the lane's unit current by 0.05 to
0.14 % and left every CML swing where it was.

VDS − VDSAT of every device, in mV, from the same deck:

==============  =====  =====  =====  =======
Device          tt     ss     ff     ss_lowr
==============  =====  =====  =====  =======
xrefdiode       644    603    684    603
xsink           888    762    1018   762
xpdiode         443    392    485    392
xtail           189    105    278    103
xinrep          287    201    360    203
xinref          288    232    339    199
xloaddiode      648    608    689    608
xloadout        648    578    709    611
xrep            414    362    469    342
==============  =====  =====  =====  =======

Loop stability
--------------

``benches/sizing/bias_step.sp`` steps the supply by 20 mV in 100 ps with the full ``vbn`` load and
follows the unit current. The response is monotonic at every corner, with no overshoot. A
second-order loop with less than about 76 degrees of phase margin would overshoot, so we take the
loop as single-pole in practice. No open-loop phase margin was simulated, because the loop closes
inside the cell.

==================================  =====  =====  =====  =======
Figure                              tt     ss     ff     ss_lowr
==================================  =====  =====  =====  =======
Unit current step (nA)              513    409    631    540
Overshoot (%)                       0      0      0      0
Rise to 90 % (ns)                   16.5   22.2   11.5   21.7
Settling to 98 % (ns)               27.8   37.2   19.3   36.5
==================================  =====  =====  =====  =======

Output impedance and start-up
-----------------------------

``benches/sizing/bias_ac.sp`` drives a test current into each output in turn at 1.6 GHz with the
lane tails on ``vbn``.

==================================  =====  =====  =====  =======
Figure                              tt     ss     ff     ss_lowr
==================================  =====  =====  =====  =======
``vbn`` at 1.6 GHz (Ohm)            7.0    6.5    7.6    7.7
``vcm`` at 1.6 GHz (Ohm)            9.9    8.8    11.1   11.1
``vck`` at 1.6 GHz (Ohm)            19.7   17.6   22.2   22.2
==================================  =====  =====  =====  =======

``benches/sizing/bias_startup.sp`` ramps the supply from zero over 1 us with every node starting at
zero. The unit current reaches 98 % of its final value before the ramp ends at every corner
(0.984 to 0.988 us) and settles to the operating-point value. At ss and -40 C, outside the locked
corners, it takes until 1.084 us (``doc/crossed_corners.rst``).
